v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
kistra_bias.sch: threshold-referenced current reference
---------------------------------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}
C {opin.sym} -160 -620 0 0 {name=p3 lab=vbp}
C {opin.sym} -160 -580 0 0 {name=p4 lab=vbn}
T {PMOS mirror} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -500 0 0 {name=MP1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -470 0 1 {name=l1 sig_type=std_logic lab=drive}
C {lab_pin.sym} 80 -530 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -500 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {one unit into the sense device;
unit W=4 L=2 as the consumers} 0 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -500 0 0 {name=MP3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -470 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -530 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -500 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {one unit into the vbn diode} 200 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -500 0 0 {name=MP2a W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -470 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 -530 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -500 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -500 0 0 {name=MP2b W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -470 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -530 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -500 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -500 0 0 {name=MP2c W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -470 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -530 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -500 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {vbp diode, three units that carry
the resistor current; 8 um2 units keep
the copies within about 4 %} 700 -455 0 0 0.25 0.25 {}
T {as MP2a} 900 -455 0 0 0.25 0.25 {}
T {as MP2a} 1100 -455 0 0 0.25 0.25 {}
T {NMOS core} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -180 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -210 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -180 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {vbn diode for the ready detector,
one unit, 16 um2 as its copy} 0 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -180 0 0 {name=MN3a W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -210 0 1 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 -150 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -180 0 0 {name=l27 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 280 -180 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -180 0 0 {name=MN3b W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -210 0 1 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 480 -150 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -180 0 0 {name=l31 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 480 -180 0 1 {name=l32 sig_type=std_logic lab=vss}
T {sense device, W/L=4 in two units;
its Vgs over the resistor sets the
current. W/L=16 let the current fall
12 % at ff_hot and the far step take
5.25 us there; W/L=1 cut it 2 % at
ss_cold and left no Vds on MN2} 200 -135 0 0 0.25 0.25 {}
T {as MN3a} 400 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -180 0 0 {name=MN2a W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -210 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 -150 0 1 {name=l34 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 1040 -180 0 0 {name=l35 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1080 -180 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -180 0 0 {name=MN2b W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -210 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -150 0 1 {name=l38 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 1240 -180 0 0 {name=l39 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1280 -180 0 1 {name=l40 sig_type=std_logic lab=vss}
T {follower, two units; one left MP1
75 mV at ss_cold and a line shift of
3.2 %, four put more drain junction
on vbp and more step ripple} 1000 -135 0 0 0.25 0.25 {}
T {as MN2a} 1200 -40 0 0 0.25 0.25 {}
T {Resistor, 26 x 92 um} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 140 0 0 {name=R1 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 110 0 1 {name=l41 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 60 170 0 1 {name=l42 sig_type=std_logic lab=res1}
C {lab_pin.sym} 40 140 0 0 {name=l43 sig_type=std_logic lab=vss}
T {26 x 92 um, about 2.4 MOhm, takes the
sense Vgs and sets 47 nA a unit at tt} 0 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 140 0 0 {name=R2 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 110 0 1 {name=l44 sig_type=std_logic lab=res1}
C {lab_pin.sym} 220 170 0 1 {name=l45 sig_type=std_logic lab=res2}
C {lab_pin.sym} 200 140 0 0 {name=l46 sig_type=std_logic lab=vss}
T {as R1} 160 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 380 140 0 0 {name=R3 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 110 0 1 {name=l47 sig_type=std_logic lab=res2}
C {lab_pin.sym} 380 170 0 1 {name=l48 sig_type=std_logic lab=res3}
C {lab_pin.sym} 360 140 0 0 {name=l49 sig_type=std_logic lab=vss}
T {as R1} 320 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 540 140 0 0 {name=R4 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 110 0 1 {name=l50 sig_type=std_logic lab=res3}
C {lab_pin.sym} 540 170 0 1 {name=l51 sig_type=std_logic lab=res4}
C {lab_pin.sym} 520 140 0 0 {name=l52 sig_type=std_logic lab=vss}
T {as R1} 480 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 140 0 0 {name=R5 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 110 0 1 {name=l53 sig_type=std_logic lab=res4}
C {lab_pin.sym} 700 170 0 1 {name=l54 sig_type=std_logic lab=res5}
C {lab_pin.sym} 680 140 0 0 {name=l55 sig_type=std_logic lab=vss}
T {as R1} 640 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 860 140 0 0 {name=R6 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 110 0 1 {name=l56 sig_type=std_logic lab=res5}
C {lab_pin.sym} 860 170 0 1 {name=l57 sig_type=std_logic lab=res6}
C {lab_pin.sym} 840 140 0 0 {name=l58 sig_type=std_logic lab=vss}
T {as R1} 800 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1020 140 0 0 {name=R7 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 110 0 1 {name=l59 sig_type=std_logic lab=res6}
C {lab_pin.sym} 1020 170 0 1 {name=l60 sig_type=std_logic lab=res7}
C {lab_pin.sym} 1000 140 0 0 {name=l61 sig_type=std_logic lab=vss}
T {as R1} 960 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1180 140 0 0 {name=R8 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 110 0 1 {name=l62 sig_type=std_logic lab=res7}
C {lab_pin.sym} 1180 170 0 1 {name=l63 sig_type=std_logic lab=res8}
C {lab_pin.sym} 1160 140 0 0 {name=l64 sig_type=std_logic lab=vss}
T {as R1} 1120 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1340 140 0 0 {name=R9 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 110 0 1 {name=l65 sig_type=std_logic lab=res8}
C {lab_pin.sym} 1340 170 0 1 {name=l66 sig_type=std_logic lab=res9}
C {lab_pin.sym} 1320 140 0 0 {name=l67 sig_type=std_logic lab=vss}
T {as R1} 1280 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1500 140 0 0 {name=R10 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 110 0 1 {name=l68 sig_type=std_logic lab=res9}
C {lab_pin.sym} 1500 170 0 1 {name=l69 sig_type=std_logic lab=res10}
C {lab_pin.sym} 1480 140 0 0 {name=l70 sig_type=std_logic lab=vss}
T {as R1} 1440 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1660 140 0 0 {name=R11 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 110 0 1 {name=l71 sig_type=std_logic lab=res10}
C {lab_pin.sym} 1660 170 0 1 {name=l72 sig_type=std_logic lab=res11}
C {lab_pin.sym} 1640 140 0 0 {name=l73 sig_type=std_logic lab=vss}
T {as R1} 1600 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1820 140 0 0 {name=R12 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 110 0 1 {name=l74 sig_type=std_logic lab=res11}
C {lab_pin.sym} 1820 170 0 1 {name=l75 sig_type=std_logic lab=res12}
C {lab_pin.sym} 1800 140 0 0 {name=l76 sig_type=std_logic lab=vss}
T {as R1} 1760 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1980 140 0 0 {name=R13 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 110 0 1 {name=l77 sig_type=std_logic lab=res12}
C {lab_pin.sym} 1980 170 0 1 {name=l78 sig_type=std_logic lab=res13}
C {lab_pin.sym} 1960 140 0 0 {name=l79 sig_type=std_logic lab=vss}
T {as R1} 1920 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 60 280 0 0 {name=R14 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 250 0 1 {name=l80 sig_type=std_logic lab=res13}
C {lab_pin.sym} 60 310 0 1 {name=l81 sig_type=std_logic lab=res14}
C {lab_pin.sym} 40 280 0 0 {name=l82 sig_type=std_logic lab=vss}
T {as R1} 0 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 280 0 0 {name=R15 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 250 0 1 {name=l83 sig_type=std_logic lab=res14}
C {lab_pin.sym} 220 310 0 1 {name=l84 sig_type=std_logic lab=res15}
C {lab_pin.sym} 200 280 0 0 {name=l85 sig_type=std_logic lab=vss}
T {as R1} 160 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 380 280 0 0 {name=R16 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 250 0 1 {name=l86 sig_type=std_logic lab=res15}
C {lab_pin.sym} 380 310 0 1 {name=l87 sig_type=std_logic lab=res16}
C {lab_pin.sym} 360 280 0 0 {name=l88 sig_type=std_logic lab=vss}
T {as R1} 320 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 540 280 0 0 {name=R17 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 250 0 1 {name=l89 sig_type=std_logic lab=res16}
C {lab_pin.sym} 540 310 0 1 {name=l90 sig_type=std_logic lab=res17}
C {lab_pin.sym} 520 280 0 0 {name=l91 sig_type=std_logic lab=vss}
T {as R1} 480 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 280 0 0 {name=R18 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 250 0 1 {name=l92 sig_type=std_logic lab=res17}
C {lab_pin.sym} 700 310 0 1 {name=l93 sig_type=std_logic lab=res18}
C {lab_pin.sym} 680 280 0 0 {name=l94 sig_type=std_logic lab=vss}
T {as R1} 640 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 860 280 0 0 {name=R19 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 250 0 1 {name=l95 sig_type=std_logic lab=res18}
C {lab_pin.sym} 860 310 0 1 {name=l96 sig_type=std_logic lab=res19}
C {lab_pin.sym} 840 280 0 0 {name=l97 sig_type=std_logic lab=vss}
T {as R1} 800 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1020 280 0 0 {name=R20 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 250 0 1 {name=l98 sig_type=std_logic lab=res19}
C {lab_pin.sym} 1020 310 0 1 {name=l99 sig_type=std_logic lab=res20}
C {lab_pin.sym} 1000 280 0 0 {name=l100 sig_type=std_logic lab=vss}
T {as R1} 960 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1180 280 0 0 {name=R21 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 250 0 1 {name=l101 sig_type=std_logic lab=res20}
C {lab_pin.sym} 1180 310 0 1 {name=l102 sig_type=std_logic lab=res21}
C {lab_pin.sym} 1160 280 0 0 {name=l103 sig_type=std_logic lab=vss}
T {as R1} 1120 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1340 280 0 0 {name=R22 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 250 0 1 {name=l104 sig_type=std_logic lab=res21}
C {lab_pin.sym} 1340 310 0 1 {name=l105 sig_type=std_logic lab=res22}
C {lab_pin.sym} 1320 280 0 0 {name=l106 sig_type=std_logic lab=vss}
T {as R1} 1280 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1500 280 0 0 {name=R23 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 250 0 1 {name=l107 sig_type=std_logic lab=res22}
C {lab_pin.sym} 1500 310 0 1 {name=l108 sig_type=std_logic lab=res23}
C {lab_pin.sym} 1480 280 0 0 {name=l109 sig_type=std_logic lab=vss}
T {as R1} 1440 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1660 280 0 0 {name=R24 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 250 0 1 {name=l110 sig_type=std_logic lab=res23}
C {lab_pin.sym} 1660 310 0 1 {name=l111 sig_type=std_logic lab=res24}
C {lab_pin.sym} 1640 280 0 0 {name=l112 sig_type=std_logic lab=vss}
T {as R1} 1600 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1820 280 0 0 {name=R25 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 250 0 1 {name=l113 sig_type=std_logic lab=res24}
C {lab_pin.sym} 1820 310 0 1 {name=l114 sig_type=std_logic lab=res25}
C {lab_pin.sym} 1800 280 0 0 {name=l115 sig_type=std_logic lab=vss}
T {as R1} 1760 325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1980 280 0 0 {name=R26 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 250 0 1 {name=l116 sig_type=std_logic lab=res25}
C {lab_pin.sym} 1980 310 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 280 0 0 {name=l118 sig_type=std_logic lab=vss}
T {as R1} 1920 325 0 0 0.25 0.25 {}
T {Start-up} 2240 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -500 0 0 {name=MS2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2320 -470 0 1 {name=l119 sig_type=std_logic lab=start}
C {lab_pin.sym} 2320 -530 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -500 0 0 {name=l121 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 -500 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {weak pull-up, hvt and L=4; 2.6 nA left
at ff_hot once running. Standard Vt
at L=8 left 4.5 nA and coupled the
supply step into vbn, hvt at L=8
started in 160 us at ss_cold} 2240 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -180 0 0 {name=MS3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -210 0 1 {name=l123 sig_type=std_logic lab=start}
C {lab_pin.sym} 2320 -150 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -180 0 0 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 -180 0 1 {name=l126 sig_type=std_logic lab=vss}
T {mirrors vbn at twice the unit, so it
holds start low against the pull-up
at ff_hot, where vbn is lowest} 2240 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -180 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -210 0 1 {name=l127 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2620 -150 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -180 0 0 {name=l129 sig_type=std_logic lab=start}
C {lab_pin.sym} 2620 -180 0 1 {name=l130 sig_type=std_logic lab=vss}
T {pulls vbp down while start is high;
lvt so a low start level already kicks} 2540 -135 0 0 0.25 0.25 {}
T {Wire estimates} 2240 20 0 0 0.4 0.4 {}
C {capa.sym} 2300 140 0 0 {name=Cwire_vbn m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2300 110 0 1 {name=l131 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2300 170 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire estimate} 2260 185 0 0 0.25 0.25 {}
C {capa.sym} 2440 140 0 0 {name=Cwire_vbp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2440 110 0 1 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2440 170 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire estimate} 2400 185 0 0 0.25 0.25 {}
C {capa.sym} 2580 140 0 0 {name=Cwire_res_top m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2580 110 0 1 {name=l135 sig_type=std_logic lab=res_top}
C {lab_pin.sym} 2580 170 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire estimate} 2540 185 0 0 0.25 0.25 {}
C {capa.sym} 2720 140 0 0 {name=Cwire_drive m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2720 110 0 1 {name=l137 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2720 170 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire estimate} 2680 185 0 0 0.25 0.25 {}
C {capa.sym} 2860 140 0 0 {name=Cwire_start m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2860 110 0 1 {name=l139 sig_type=std_logic lab=start}
C {lab_pin.sym} 2860 170 0 1 {name=l140 sig_type=std_logic lab=vss}
T {wire estimate} 2820 185 0 0 0.25 0.25 {}
T {Decoupling} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 840 0 0 {name=C1 model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 810 0 1 {name=l141 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 870 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {6.3 pF from vbp to vdd holds the mirror
Vsg through a supply step; bottom plate
(c1) on vdd. With 3.2 pF the wire load
lagged vbp by 0.5 mV at the end of the
step and the copies jumped 3 %} 0 885 0 0 0.25 0.25 {}
