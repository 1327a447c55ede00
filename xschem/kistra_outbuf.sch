v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
kistra_outbuf.sch: push-pull output stage
---------------------------------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -620 0 0 {name=p3 lab=hp}
C {ipin.sym} -160 -580 0 0 {name=p4 lab=hn}
C {opin.sym} -160 -540 0 0 {name=p5 lab=out}
T {Pull-up from hp, pull-down from hn} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -500 0 0 {name=MPD1 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -470 0 1 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 40 -500 0 0 {name=l3 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {folds the hp copy to the pull-up;
small, so that the up node swings fast} 0 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -500 0 0 {name=MPO1 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -470 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 -500 0 0 {name=l7 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {pull-up, 1:1 with MPD} 260 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -180 0 0 {name=MNU W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -210 0 1 {name=l9 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 -150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -180 0 0 {name=l11 sig_type=std_logic lab=hp}
C {lab_pin.sym} 80 -180 0 1 {name=l12 sig_type=std_logic lab=vss}
T {copy of one latch diode unit,
a seventh of the hp current} 0 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 0 {name=MNO W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -210 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -180 0 0 {name=l15 sig_type=std_logic lab=hn}
C {lab_pin.sym} 340 -180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pull-down, as MNU from hn} 260 -135 0 0 0.25 0.25 {}
T {Further units, as drawn} 580 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -500 0 0 {name=MPD2 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -470 0 1 {name=l18 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 -500 0 0 {name=l19 sig_type=std_logic lab=up}
C {lab_pin.sym} 660 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {as MPD1} 580 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=MPO2 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -470 0 1 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 -500 0 0 {name=l23 sig_type=std_logic lab=up}
C {lab_pin.sym} 920 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {as MPO1} 840 -455 0 0 0.25 0.25 {}
