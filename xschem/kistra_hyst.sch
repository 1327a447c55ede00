v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
kistra_hyst.sch: fold and nfet_01v8 latch for the hysteresis
---------------------------------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -620 0 0 {name=p3 lab=vbp}
C {ipin.sym} -160 -580 0 0 {name=p4 lab=outp}
C {ipin.sym} -160 -540 0 0 {name=p5 lab=outn}
C {ipin.sym} -160 -420 0 0 {name=p8 lab=hold}
C {opin.sym} -160 -500 0 0 {name=p6 lab=hp}
C {opin.sym} -160 -460 0 0 {name=p7 lab=hn}
T {Fold of the outp side} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -200 0 0 {name=MMP1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l1 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 80 -170 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -200 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {copy of the load, same total width in
four units, so it carries the pair current and the
shift current that the load adds} 0 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -500 0 0 {name=MKP1 W=8 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -470 0 1 {name=l6 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 300 -500 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {two of MBP add back the shift
current, twice MBP as the triode
load passes it to the copy} 260 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -500 0 0 {name=MKP2 W=8 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -470 0 1 {name=l10 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 500 -500 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {as MKP1} 460 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -500 0 0 {name=MFP1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -470 0 1 {name=l14 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 740 -500 0 0 {name=l15 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 780 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {fold diode unit; L=8 for matching,
Vsg near 0.65 V at ss 0 C leaves
the copy 0.27 V} 700 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -500 0 0 {name=MFP2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -470 0 1 {name=l18 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 940 -500 0 0 {name=l19 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 980 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {as MFP1} 900 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=MQP1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -470 0 1 {name=l22 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1180 -500 0 0 {name=l23 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1220 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {eight units copy four times the
fold into the latch, which sets
its speed} 1140 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=MQP2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -470 0 1 {name=l26 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1380 -500 0 0 {name=l27 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1420 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as MQP1} 1340 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -500 0 0 {name=MQP3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -470 0 1 {name=l30 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1580 -500 0 0 {name=l31 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1620 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {as MQP1} 1540 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=MQP4 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -470 0 1 {name=l34 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1780 -500 0 0 {name=l35 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1820 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as MQP1} 1740 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=MQP5 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -470 0 1 {name=l38 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1980 -500 0 0 {name=l39 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2020 -500 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {as MQP1} 1940 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -500 0 0 {name=MQP6 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -470 0 1 {name=l42 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2180 -500 0 0 {name=l43 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2220 -500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as MQP1} 2140 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=MQP7 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -470 0 1 {name=l46 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2380 -500 0 0 {name=l47 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2420 -500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {as MQP1} 2340 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -500 0 0 {name=MQP8 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -470 0 1 {name=l50 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2580 -500 0 0 {name=l51 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2620 -500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as MQP1} 2540 -455 0 0 0.25 0.25 {}
T {Latch, hp side} 600 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=MDP1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -230 0 1 {name=l53 sig_type=std_logic lab=hp}
C {lab_pin.sym} 680 -170 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -200 0 0 {name=l55 sig_type=std_logic lab=hp}
C {lab_pin.sym} 680 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {diode unit; standard Vt keeps the
off side off at 70 C; L=8 holds
the ratio sigma near 2 %} 600 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -200 0 0 {name=MDP2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -230 0 1 {name=l57 sig_type=std_logic lab=hp}
C {lab_pin.sym} 880 -170 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -200 0 0 {name=l59 sig_type=std_logic lab=hp}
C {lab_pin.sym} 880 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as MDP1} 800 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=MDP3 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -230 0 1 {name=l61 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1080 -170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -200 0 0 {name=l63 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1080 -200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as MDP1} 1000 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=MDP4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 1 {name=l65 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1280 -170 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -200 0 0 {name=l67 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1280 -200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as MDP1} 1200 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -200 0 0 {name=MDP5 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -230 0 1 {name=l69 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1480 -170 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -200 0 0 {name=l71 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1480 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as MDP1} 1400 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -200 0 0 {name=MDP6 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -230 0 1 {name=l73 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1680 -170 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -200 0 0 {name=l75 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1680 -200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as MDP1} 1600 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -200 0 0 {name=MDP7 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -230 0 1 {name=l77 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1880 -170 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -200 0 0 {name=l79 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1880 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as MDP1} 1800 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MXP1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l81 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2120 -170 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -200 0 0 {name=l83 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2120 -200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cross-coupled unit; eight against
seven diode units set the ratio
8/7 and the hysteresis} 2040 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=MXP2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l85 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2320 -170 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -200 0 0 {name=l87 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2320 -200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as MXP1} 2240 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MXP3 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l89 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2520 -170 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -200 0 0 {name=l91 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2520 -200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {as MXP1} 2440 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=MXP4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l93 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2720 -170 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -200 0 0 {name=l95 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2720 -200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as MXP1} 2640 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=MXP5 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=l97 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2920 -170 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -200 0 0 {name=l99 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2920 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {as MXP1} 2840 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -200 0 0 {name=MXP6 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 1 {name=l101 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3120 -170 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -200 0 0 {name=l103 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3120 -200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as MXP1} 3040 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=MXP7 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l105 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3320 -170 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 -200 0 0 {name=l107 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3320 -200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {as MXP1} 3240 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=MXP8 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l109 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3520 -170 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 -200 0 0 {name=l111 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3520 -200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as MXP1} 3440 -155 0 0 0.25 0.25 {}
T {Fold of the outn side} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 800 0 0 {name=MMN1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 770 0 1 {name=l113 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 80 830 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 800 0 0 {name=l115 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 800 0 1 {name=l116 sig_type=std_logic lab=vss}
T {as MMP} 0 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 500 0 0 {name=MKN1 W=8 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 530 0 1 {name=l118 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 300 500 0 0 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 500 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {as MKN1} 260 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 500 0 0 {name=MKN2 W=8 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 530 0 1 {name=l122 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 500 500 0 0 {name=l123 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 500 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {as MKN1} 460 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 500 0 0 {name=MFN1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 470 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 530 0 1 {name=l126 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 740 500 0 0 {name=l127 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 780 500 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {as MFN1} 700 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 500 0 0 {name=MFN2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 530 0 1 {name=l130 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 940 500 0 0 {name=l131 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 980 500 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as MFN1} 900 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MQN1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 530 0 1 {name=l134 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1180 500 0 0 {name=l135 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1220 500 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {as MQN1} 1140 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=MQN2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 530 0 1 {name=l138 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1380 500 0 0 {name=l139 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1420 500 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {as MQN1} 1340 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MQN3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 530 0 1 {name=l142 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1580 500 0 0 {name=l143 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1620 500 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {as MQN1} 1540 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MQN4 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 530 0 1 {name=l146 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1780 500 0 0 {name=l147 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1820 500 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {as MQN1} 1740 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MQN5 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 530 0 1 {name=l150 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1980 500 0 0 {name=l151 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2020 500 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {as MQN1} 1940 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 500 0 0 {name=MQN6 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 530 0 1 {name=l154 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2180 500 0 0 {name=l155 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2220 500 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {as MQN1} 2140 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 500 0 0 {name=MQN7 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 530 0 1 {name=l158 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2380 500 0 0 {name=l159 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2420 500 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {as MQN1} 2340 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 500 0 0 {name=MQN8 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 530 0 1 {name=l162 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2580 500 0 0 {name=l163 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2620 500 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {as MQN1} 2540 545 0 0 0.25 0.25 {}
T {Latch, hn side} 600 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=MDN1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 770 0 1 {name=l165 sig_type=std_logic lab=hn}
C {lab_pin.sym} 680 830 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 800 0 0 {name=l167 sig_type=std_logic lab=hn}
C {lab_pin.sym} 680 800 0 1 {name=l168 sig_type=std_logic lab=vss}
T {as MDN1} 600 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 800 0 0 {name=MDN2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 770 0 1 {name=l169 sig_type=std_logic lab=hn}
C {lab_pin.sym} 880 830 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 800 0 0 {name=l171 sig_type=std_logic lab=hn}
C {lab_pin.sym} 880 800 0 1 {name=l172 sig_type=std_logic lab=vss}
T {as MDN1} 800 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 800 0 0 {name=MDN3 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 770 0 1 {name=l173 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1080 830 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 800 0 0 {name=l175 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1080 800 0 1 {name=l176 sig_type=std_logic lab=vss}
T {as MDN1} 1000 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MDN4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l177 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1280 830 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 800 0 0 {name=l179 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1280 800 0 1 {name=l180 sig_type=std_logic lab=vss}
T {as MDN1} 1200 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MDN5 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l181 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1480 830 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 800 0 0 {name=l183 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1480 800 0 1 {name=l184 sig_type=std_logic lab=vss}
T {as MDN1} 1400 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 800 0 0 {name=MDN6 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l185 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1680 830 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 800 0 0 {name=l187 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1680 800 0 1 {name=l188 sig_type=std_logic lab=vss}
T {as MDN1} 1600 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 800 0 0 {name=MDN7 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l189 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1880 830 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l191 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1880 800 0 1 {name=l192 sig_type=std_logic lab=vss}
T {as MDN1} 1800 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MXN1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l193 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2120 830 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l195 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2120 800 0 1 {name=l196 sig_type=std_logic lab=vss}
T {as MXN1} 2040 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=MXN2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l197 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2320 830 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 800 0 0 {name=l199 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2320 800 0 1 {name=l200 sig_type=std_logic lab=vss}
T {as MXN1} 2240 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MXN3 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l201 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2520 830 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 800 0 0 {name=l203 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2520 800 0 1 {name=l204 sig_type=std_logic lab=vss}
T {as MXN1} 2440 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=MXN4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l205 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2720 830 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 800 0 0 {name=l207 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2720 800 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as MXN1} 2640 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=MXN5 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l209 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2920 830 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 800 0 0 {name=l211 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2920 800 0 1 {name=l212 sig_type=std_logic lab=vss}
T {as MXN1} 2840 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 800 0 0 {name=MXN6 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 770 0 1 {name=l213 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3120 830 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 800 0 0 {name=l215 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3120 800 0 1 {name=l216 sig_type=std_logic lab=vss}
T {as MXN1} 3040 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 800 0 0 {name=MXN7 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 770 0 1 {name=l217 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3320 830 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 800 0 0 {name=l219 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3320 800 0 1 {name=l220 sig_type=std_logic lab=vss}
T {as MXN1} 3240 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MXN8 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l221 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3520 830 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 800 0 0 {name=l223 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3520 800 0 1 {name=l224 sig_type=std_logic lab=vss}
T {as MXN1} 3440 845 0 0 0.25 0.25 {}
T {Further units, as drawn} 3760 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 -200 0 0 {name=MMP2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3840 -230 0 1 {name=l225 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 3840 -170 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 -200 0 0 {name=l227 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3840 -200 0 1 {name=l228 sig_type=std_logic lab=vss}
T {as MMP1} 3760 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 -200 0 0 {name=MMP3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4100 -230 0 1 {name=l229 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 4100 -170 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4060 -200 0 0 {name=l231 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4100 -200 0 1 {name=l232 sig_type=std_logic lab=vss}
T {as MMP1} 4020 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4340 -200 0 0 {name=MMP4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4360 -230 0 1 {name=l233 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 4360 -170 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 -200 0 0 {name=l235 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4360 -200 0 1 {name=l236 sig_type=std_logic lab=vss}
T {as MMP1} 4280 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 800 0 0 {name=MMN2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3840 770 0 1 {name=l237 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 3840 830 0 1 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 800 0 0 {name=l239 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3840 800 0 1 {name=l240 sig_type=std_logic lab=vss}
T {as MMN1} 3760 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 800 0 0 {name=MMN3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4100 770 0 1 {name=l241 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 4100 830 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4060 800 0 0 {name=l243 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4100 800 0 1 {name=l244 sig_type=std_logic lab=vss}
T {as MMN1} 4020 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4340 800 0 0 {name=MMN4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4360 770 0 1 {name=l245 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 4360 830 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 800 0 0 {name=l247 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4360 800 0 1 {name=l248 sig_type=std_logic lab=vss}
T {as MMN1} 4280 845 0 0 0.25 0.25 {}
T {Reset} 600 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1120 0 0 {name=MRP W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1090 0 1 {name=l301 sig_type=std_logic lab=hp}
C {lab_pin.sym} 680 1150 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1120 0 0 {name=l303 sig_type=std_logic lab=hold}
C {lab_pin.sym} 680 1120 0 1 {name=l304 sig_type=std_logic lab=vss}
T {holds hp low, so the latch rests in
its low state until the IP is ready;
sinks ten times the latch current
at ff_hot, leaks pA when off} 600 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1120 0 0 {name=MRN W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1090 0 1 {name=l305 sig_type=std_logic lab=hn}
C {lab_pin.sym} 980 1150 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1120 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1120 0 1 {name=l308 sig_type=std_logic lab=vss}
T {off twin of MRP, so that hn
carries the same drain load as hp} 900 1165 0 0 0.25 0.25 {}
