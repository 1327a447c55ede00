v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
kistra_bias.sch: beta-multiplier current reference
---------------------------------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}
C {opin.sym} -160 -620 0 0 {name=p3 lab=vbp}
C {opin.sym} -160 -580 0 0 {name=p4 lab=vbn}
T {PMOS mirror} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -500 0 0 {name=MP1a W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -470 0 1 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -500 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -500 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {vbn side, a third of the branch;
unit W=4 L=2 as the consumers} 0 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -500 0 0 {name=MP2a W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -470 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 -530 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -500 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 -500 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {vbp diode, a third of the branch;
8 um2 units keep the copies within
about 4 %; larger ones coupled the
supply step into vbn} 700 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -500 0 0 {name=MP1b W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -470 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -500 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -500 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {as MP1a} 200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -500 0 0 {name=MP2b W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -470 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -530 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -500 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -500 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {as MP2a} 900 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 0 {name=MP1c W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -470 0 1 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 -530 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -500 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -500 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {as MP1a} 400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -500 0 0 {name=MP2c W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -470 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -530 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -500 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -500 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {as MP2a} 1100 -455 0 0 0.25 0.25 {}
T {NMOS core, 1:4} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -180 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -210 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -180 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -180 0 1 {name=l52 sig_type=std_logic lab=vss}
T {unit side, 16 um2 for
about 3 % current sigma} 0 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -180 0 0 {name=MN2a W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -210 0 1 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -150 0 1 {name=l56 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 440 -180 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 -180 0 1 {name=l58 sig_type=std_logic lab=vss}
T {K = 4 as four copies of the
unit side, n Ut ln4 = 50 mV} 400 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -180 0 0 {name=MN2b W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -150 0 1 {name=l62 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 640 -180 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 -180 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as MN2a} 600 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -180 0 0 {name=MN2c W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -210 0 1 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 -150 0 1 {name=l68 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 840 -180 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 -180 0 1 {name=l70 sig_type=std_logic lab=vss}
T {as MN2a} 800 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -180 0 0 {name=MN2d W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -210 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 -150 0 1 {name=l74 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 1040 -180 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080 -180 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as MN2a} 1000 -135 0 0 0.25 0.25 {}
T {Degeneration, 8 x 46 um} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 140 0 0 {name=R1 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 110 0 1 {name=l80 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 60 170 0 1 {name=l81 sig_type=std_logic lab=res1}
C {lab_pin.sym} 40 140 0 0 {name=l82 sig_type=std_logic lab=vss}
T {8 x 46 um, about 375 kOhm, sets
44 nA in each mirror unit at tt} 0 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 140 0 0 {name=R2 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 110 0 1 {name=l85 sig_type=std_logic lab=res1}
C {lab_pin.sym} 220 170 0 1 {name=l86 sig_type=std_logic lab=res2}
C {lab_pin.sym} 200 140 0 0 {name=l87 sig_type=std_logic lab=vss}
T {as R1} 160 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 380 140 0 0 {name=R3 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 110 0 1 {name=l90 sig_type=std_logic lab=res2}
C {lab_pin.sym} 380 170 0 1 {name=l91 sig_type=std_logic lab=res3}
C {lab_pin.sym} 360 140 0 0 {name=l92 sig_type=std_logic lab=vss}
T {as R1} 320 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 540 140 0 0 {name=R4 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 110 0 1 {name=l95 sig_type=std_logic lab=res3}
C {lab_pin.sym} 540 170 0 1 {name=l96 sig_type=std_logic lab=res4}
C {lab_pin.sym} 520 140 0 0 {name=l97 sig_type=std_logic lab=vss}
T {as R1} 480 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 140 0 0 {name=R5 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 110 0 1 {name=l100 sig_type=std_logic lab=res4}
C {lab_pin.sym} 700 170 0 1 {name=l101 sig_type=std_logic lab=res5}
C {lab_pin.sym} 680 140 0 0 {name=l102 sig_type=std_logic lab=vss}
T {as R1} 640 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 860 140 0 0 {name=R6 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 110 0 1 {name=l105 sig_type=std_logic lab=res5}
C {lab_pin.sym} 860 170 0 1 {name=l106 sig_type=std_logic lab=res6}
C {lab_pin.sym} 840 140 0 0 {name=l107 sig_type=std_logic lab=vss}
T {as R1} 800 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1020 140 0 0 {name=R7 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 110 0 1 {name=l110 sig_type=std_logic lab=res6}
C {lab_pin.sym} 1020 170 0 1 {name=l111 sig_type=std_logic lab=res7}
C {lab_pin.sym} 1000 140 0 0 {name=l112 sig_type=std_logic lab=vss}
T {as R1} 960 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1180 140 0 0 {name=R8 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 110 0 1 {name=l115 sig_type=std_logic lab=res7}
C {lab_pin.sym} 1180 170 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 140 0 0 {name=l117 sig_type=std_logic lab=vss}
T {as R1} 1120 185 0 0 0.25 0.25 {}
T {Start-up} 1400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -500 0 0 {name=MS2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -470 0 1 {name=l121 sig_type=std_logic lab=start}
C {lab_pin.sym} 1480 -530 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -500 0 0 {name=l123 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 -500 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {weak pull-up, standard Vt and L=8;
1.4 nA left at ff_hot once running} 1400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -180 0 0 {name=MS3 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -210 0 1 {name=l127 sig_type=std_logic lab=start}
C {lab_pin.sym} 1480 -150 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -180 0 0 {name=l129 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 -180 0 1 {name=l130 sig_type=std_logic lab=vss}
T {mirrors vbn, about 15 nA once running,
ten times the pull-up; L=4 keeps it weak
while vbn floats in the zero state} 1400 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -180 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -210 0 1 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 -150 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -180 0 0 {name=l135 sig_type=std_logic lab=start}
C {lab_pin.sym} 1780 -180 0 1 {name=l136 sig_type=std_logic lab=vss}
T {pulls vbp down while start is high;
lvt so a low start level already kicks} 1700 -135 0 0 0.25 0.25 {}
T {Wire estimates} 1400 20 0 0 0.4 0.4 {}
C {capa.sym} 1460 140 0 0 {name=Cwire_vbn m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1460 110 0 1 {name=l140 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 170 0 1 {name=l141 sig_type=std_logic lab=vss}
T {wire estimate} 1420 185 0 0 0.25 0.25 {}
C {capa.sym} 1600 140 0 0 {name=Cwire_vbp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 110 0 1 {name=l144 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1600 170 0 1 {name=l145 sig_type=std_logic lab=vss}
T {wire estimate} 1560 185 0 0 0.25 0.25 {}
C {capa.sym} 1740 140 0 0 {name=Cwire_res_top m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1740 110 0 1 {name=l148 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 1740 170 0 1 {name=l149 sig_type=std_logic lab=vss}
T {wire estimate} 1700 185 0 0 0.25 0.25 {}
C {capa.sym} 1880 140 0 0 {name=Cwire_start m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1880 110 0 1 {name=l152 sig_type=std_logic lab=start}
C {lab_pin.sym} 1880 170 0 1 {name=l153 sig_type=std_logic lab=vss}
T {wire estimate} 1840 185 0 0 0.25 0.25 {}
T {Decoupling} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 420 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 390 0 1 {name=l155 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 450 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {3.2 pF from vbp to vdd holds the mirror
Vsg through a supply step; bottom plate
(c1) on vdd. Larger leaves more of the
slow line shift after a step, smaller lets
the ground load on vbp pull Vsg} 0 465 0 0 0.25 0.25 {}
