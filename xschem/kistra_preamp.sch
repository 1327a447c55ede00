v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
kistra_preamp.sch: DTMOS preamplifier with shifted loads
---------------------------------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -620 0 0 {name=p3 lab=vbp}
C {ipin.sym} -160 -580 0 0 {name=p4 lab=inp}
C {ipin.sym} -160 -540 0 0 {name=p5 lab=inn}
C {opin.sym} -160 -500 0 0 {name=p6 lab=outp}
C {opin.sym} -160 -460 0 0 {name=p7 lab=outn}
T {Tail, six reference units} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -500 0 0 {name=MT1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -470 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 -500 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {reference unit, 45 nA at tt;
six make the 270 nA tail} 0 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -500 0 0 {name=MT2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -470 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 -500 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {as MT1} 200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 0 {name=MT3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -470 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -500 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {as MT1} 400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -500 0 0 {name=MT4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -470 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 -500 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {as MT1} 600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -500 0 0 {name=MT5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -470 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 -500 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {as MT1} 800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -500 0 0 {name=MT6 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -470 0 1 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1040 -500 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {as MT1} 1000 -455 0 0 0.25 0.25 {}
T {DTMOS pair, each half in its own well} 0 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -200 0 0 {name=MIP1 W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -170 0 1 {name=l26 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 40 -200 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 -200 0 1 {name=l28 sig_type=std_logic lab=inp}
T {well on gate; L=0.15 so the channel
carries far more than the junction;
2 x 40 um keeps Vsg near 0.38 V at ss 0 C} 0 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=MIP2 W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 -170 0 1 {name=l30 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 300 -200 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 -200 0 1 {name=l32 sig_type=std_logic lab=inp}
T {half of inp} 260 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 0 {name=MIN1 W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -170 0 1 {name=l34 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 560 -200 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 -200 0 1 {name=l36 sig_type=std_logic lab=inn}
T {half of inn} 520 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=MIN2 W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 -170 0 1 {name=l38 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 820 -200 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 -200 0 1 {name=l40 sig_type=std_logic lab=inn}
T {half of inn} 780 -155 0 0 0.25 0.25 {}
T {Loads with shifted gates} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 140 0 0 {name=MLN1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 110 0 1 {name=l41 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 80 170 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {32 um2 in two units for 1 mV sigma;
copied 1:1 by the hysteresis stage} 0 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 140 0 0 {name=MSN1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 170 0 1 {name=l46 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 300 140 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 140 0 1 {name=l48 sig_type=std_logic lab=vss}
T {gate shift; at 18 nA it holds the
pair drain near 2.5 Ut, so the pair
stays out of deep triode at 0 V} 260 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -50 0 0 {name=MBN1 W=4 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -20 0 1 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 -50 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 -50 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {about 18 nA from vbp for the shift;
L=6 keeps it small beside the pair} 520 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 140 0 0 {name=MLP1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l53 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 860 170 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 140 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 140 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as MLN} 780 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 140 0 0 {name=MSP1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 170 0 1 {name=l58 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1080 140 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as MSN} 1040 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -50 0 0 {name=MBP1 W=4 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -20 0 1 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 -50 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 -50 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {as MBN} 1300 -5 0 0 0.25 0.25 {}
T {Further units, as drawn} 1620 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 140 0 0 {name=MLN2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=l65 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1700 170 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 140 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 140 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as MLN1} 1620 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 140 0 0 {name=MSN2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1960 110 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1960 170 0 1 {name=l70 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1920 140 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1960 140 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as MSN1} 1880 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -50 0 0 {name=MBN2 W=4 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -80 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -20 0 1 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 -50 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 -50 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {as MBN1} 1620 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 140 0 0 {name=MLP2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l77 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 2220 170 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 140 0 0 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 140 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as MLP1} 2140 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 140 0 0 {name=MSP2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 110 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2480 170 0 1 {name=l82 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 2440 140 0 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2480 140 0 1 {name=l84 sig_type=std_logic lab=vss}
T {as MSP1} 2400 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -50 0 0 {name=MBP2 W=4 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1960 -80 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 -20 0 1 {name=l86 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1920 -50 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1960 -50 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {as MBP1} 1880 -5 0 0 0.25 0.25 {}
