v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
kistra_hyst.sch: hysteresis stage, typed out by scripts/core_sch.py
---------------------------------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -620 0 0 {name=p3 lab=outp}
C {ipin.sym} -160 -580 0 0 {name=p4 lab=outn}
C {opin.sym} -160 -540 0 0 {name=p5 lab=hp}
C {opin.sym} -160 -500 0 0 {name=p6 lab=hn}
T {Diodes 8 units, cross-coupled 9 units} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -500 0 0 {name=MDP1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -470 0 1 {name=l15 sig_type=std_logic lab=hp}
C {lab_pin.sym} 80 -530 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -500 0 0 {name=l17 sig_type=std_logic lab=hp}
C {lab_pin.sym} 80 -500 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {unit W=2 L=4, eight make the diode;
L=4 keeps DIBL from eating the
ratio at ff 70 C} 0 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -500 0 0 {name=MDP2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -470 0 1 {name=l21 sig_type=std_logic lab=hp}
C {lab_pin.sym} 280 -530 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -500 0 0 {name=l23 sig_type=std_logic lab=hp}
C {lab_pin.sym} 280 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {diode unit} 200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 0 {name=MDP3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -470 0 1 {name=l27 sig_type=std_logic lab=hp}
C {lab_pin.sym} 480 -530 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -500 0 0 {name=l29 sig_type=std_logic lab=hp}
C {lab_pin.sym} 480 -500 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {diode unit} 400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -500 0 0 {name=MDP4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -470 0 1 {name=l33 sig_type=std_logic lab=hp}
C {lab_pin.sym} 680 -530 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -500 0 0 {name=l35 sig_type=std_logic lab=hp}
C {lab_pin.sym} 680 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {diode unit} 600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -500 0 0 {name=MDP5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -470 0 1 {name=l39 sig_type=std_logic lab=hp}
C {lab_pin.sym} 880 -530 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -500 0 0 {name=l41 sig_type=std_logic lab=hp}
C {lab_pin.sym} 880 -500 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {diode unit} 800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -500 0 0 {name=MDP6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -470 0 1 {name=l45 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1080 -530 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -500 0 0 {name=l47 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1080 -500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {diode unit} 1000 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -500 0 0 {name=MDP7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -470 0 1 {name=l51 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1280 -530 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -500 0 0 {name=l53 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1280 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {diode unit} 1200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -500 0 0 {name=MDP8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -470 0 1 {name=l57 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1480 -530 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -500 0 0 {name=l59 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1480 -500 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {diode unit} 1400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -500 0 0 {name=MXP1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -470 0 1 {name=l63 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1680 -530 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -500 0 0 {name=l65 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1680 -500 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {nine units against eight,
alpha 1.125, about 11 mV
of hysteresis at tt} 1600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -500 0 0 {name=MXP2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 -470 0 1 {name=l69 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1880 -530 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -500 0 0 {name=l71 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1880 -500 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {cross unit} 1800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -500 0 0 {name=MXP3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 -470 0 1 {name=l75 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2080 -530 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 -500 0 0 {name=l77 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2080 -500 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {cross unit} 2000 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -500 0 0 {name=MXP4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 -470 0 1 {name=l81 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2280 -530 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -500 0 0 {name=l83 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2280 -500 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {cross unit} 2200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -500 0 0 {name=MXP5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 -470 0 1 {name=l87 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2480 -530 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 -500 0 0 {name=l89 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2480 -500 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {cross unit} 2400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -500 0 0 {name=MXP6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 -470 0 1 {name=l93 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2680 -530 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 -500 0 0 {name=l95 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2680 -500 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {cross unit} 2600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 -500 0 0 {name=MXP7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -470 0 1 {name=l99 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2880 -530 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 -500 0 0 {name=l101 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2880 -500 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {cross unit} 2800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -500 0 0 {name=MXP8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 -470 0 1 {name=l105 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3080 -530 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 -500 0 0 {name=l107 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3080 -500 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {cross unit} 3000 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 -500 0 0 {name=MXP9 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 -470 0 1 {name=l111 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3280 -530 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 -500 0 0 {name=l113 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3280 -500 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {cross unit} 3200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 -500 0 0 {name=MDN1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3480 -470 0 1 {name=l117 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3480 -530 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -500 0 0 {name=l119 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3480 -500 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {diode unit} 3400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 -500 0 0 {name=MDN2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3680 -470 0 1 {name=l123 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3680 -530 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3640 -500 0 0 {name=l125 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3680 -500 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {diode unit} 3600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 -500 0 0 {name=MDN3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3880 -470 0 1 {name=l129 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3880 -530 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3840 -500 0 0 {name=l131 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3880 -500 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {diode unit} 3800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4060 -500 0 0 {name=MDN4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4080 -470 0 1 {name=l135 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4080 -530 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4040 -500 0 0 {name=l137 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4080 -500 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {diode unit} 4000 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 -500 0 0 {name=MDN5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4280 -470 0 1 {name=l141 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4280 -530 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4240 -500 0 0 {name=l143 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4280 -500 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {diode unit} 4200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4460 -500 0 0 {name=MDN6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4480 -470 0 1 {name=l147 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4480 -530 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 -500 0 0 {name=l149 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4480 -500 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {diode unit} 4400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4660 -500 0 0 {name=MDN7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4680 -470 0 1 {name=l153 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4680 -530 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 -500 0 0 {name=l155 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4680 -500 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {diode unit} 4600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4860 -500 0 0 {name=MDN8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4880 -470 0 1 {name=l159 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4880 -530 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4840 -500 0 0 {name=l161 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4880 -500 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {diode unit} 4800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 -500 0 0 {name=MXN1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5080 -470 0 1 {name=l165 sig_type=std_logic lab=hn}
C {lab_pin.sym} 5080 -530 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5040 -500 0 0 {name=l167 sig_type=std_logic lab=hp}
C {lab_pin.sym} 5080 -500 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {cross unit} 5000 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5260 -500 0 0 {name=MXN2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5280 -470 0 1 {name=l171 sig_type=std_logic lab=hn}
C {lab_pin.sym} 5280 -530 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5240 -500 0 0 {name=l173 sig_type=std_logic lab=hp}
C {lab_pin.sym} 5280 -500 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {cross unit} 5200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 -500 0 0 {name=MXN3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 -470 0 1 {name=l177 sig_type=std_logic lab=hn}
C {lab_pin.sym} 5480 -530 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5440 -500 0 0 {name=l179 sig_type=std_logic lab=hp}
C {lab_pin.sym} 5480 -500 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {cross unit} 5400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5660 -500 0 0 {name=MXN4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5680 -470 0 1 {name=l183 sig_type=std_logic lab=hn}
C {lab_pin.sym} 5680 -530 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5640 -500 0 0 {name=l185 sig_type=std_logic lab=hp}
C {lab_pin.sym} 5680 -500 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {cross unit} 5600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5860 -500 0 0 {name=MXN5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5880 -470 0 1 {name=l189 sig_type=std_logic lab=hn}
C {lab_pin.sym} 5880 -530 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5840 -500 0 0 {name=l191 sig_type=std_logic lab=hp}
C {lab_pin.sym} 5880 -500 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {cross unit} 5800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6060 -500 0 0 {name=MXN6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6080 -470 0 1 {name=l195 sig_type=std_logic lab=hn}
C {lab_pin.sym} 6080 -530 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6040 -500 0 0 {name=l197 sig_type=std_logic lab=hp}
C {lab_pin.sym} 6080 -500 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {cross unit} 6000 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6260 -500 0 0 {name=MXN7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6280 -470 0 1 {name=l201 sig_type=std_logic lab=hn}
C {lab_pin.sym} 6280 -530 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6240 -500 0 0 {name=l203 sig_type=std_logic lab=hp}
C {lab_pin.sym} 6280 -500 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {cross unit} 6200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6460 -500 0 0 {name=MXN8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6480 -470 0 1 {name=l207 sig_type=std_logic lab=hn}
C {lab_pin.sym} 6480 -530 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6440 -500 0 0 {name=l209 sig_type=std_logic lab=hp}
C {lab_pin.sym} 6480 -500 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {cross unit} 6400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6660 -500 0 0 {name=MXN9 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6680 -470 0 1 {name=l213 sig_type=std_logic lab=hn}
C {lab_pin.sym} 6680 -530 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6640 -500 0 0 {name=l215 sig_type=std_logic lab=hp}
C {lab_pin.sym} 6680 -500 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {cross unit} 6600 -455 0 0 0.25 0.25 {}
T {Mirrors of the preamp loads, 1:2} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -180 0 0 {name=MMP1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -210 0 1 {name=l220 sig_type=std_logic lab=hp}
C {lab_pin.sym} 80 -150 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -180 0 0 {name=l222 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -180 0 1 {name=l223 sig_type=std_logic lab=vss}
T {copies of the load, so the stage
runs at twice the pair current
for speed} 0 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -180 0 0 {name=MMN1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -210 0 1 {name=l226 sig_type=std_logic lab=hn}
C {lab_pin.sym} 480 -150 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -180 0 0 {name=l228 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 -180 0 1 {name=l229 sig_type=std_logic lab=vss}
T {as MMP1} 400 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -180 0 0 {name=MMP2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -210 0 1 {name=l232 sig_type=std_logic lab=hp}
C {lab_pin.sym} 280 -150 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -180 0 0 {name=l234 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 -180 0 1 {name=l235 sig_type=std_logic lab=vss}
T {as MMP1} 200 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -180 0 0 {name=MMN2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l238 sig_type=std_logic lab=hn}
C {lab_pin.sym} 680 -150 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -180 0 0 {name=l240 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 -180 0 1 {name=l241 sig_type=std_logic lab=vss}
T {as MMP1} 600 -135 0 0 0.25 0.25 {}
T {Wire estimates} 1000 -300 0 0 0.4 0.4 {}
C {capa.sym} 1060 -180 0 0 {name=Cwire_hp m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1060 -210 0 1 {name=l245 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1060 -150 0 1 {name=l246 sig_type=std_logic lab=vss}
T {wire estimate} 1020 -135 0 0 0.25 0.25 {}
C {capa.sym} 1200 -180 0 0 {name=Cwire_hn m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 -210 0 1 {name=l249 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1200 -150 0 1 {name=l250 sig_type=std_logic lab=vss}
T {wire estimate} 1160 -135 0 0 0.25 0.25 {}
