v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
kistra_ready.sch: enable switch, ready detector and output gate
---------------------------------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -620 0 0 {name=p3 lab=en}
C {iopin.sym} -160 -580 0 0 {name=p4 lab=vbn}
C {ipin.sym} -160 -540 0 0 {name=p5 lab=vbp}
C {iopin.sym} -160 -500 0 0 {name=p6 lab=vdda}
C {opin.sym} -160 -460 0 0 {name=p7 lab=hold}
C {iopin.sym} -160 -420 0 0 {name=p8 lab=out}
C {opin.sym} -160 -380 0 0 {name=p9 lab=ready}
T {Enable switch} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 -500 0 0 {name=MEN W=640 L=0.15 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -470 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 -500 0 0 {name=l3 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 80 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {64 fingers of 10/0.15, about 260 Ohm
at ss_cold, so under 0.5 mV at the
core and reference current; hvt for
about 0.5 nA off at ff_hot} 0 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -500 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -470 0 1 {name=l6 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 300 -500 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {turns the switch off within
0.1 us on the switch's 1 pF gate;
hvt, pA off} 260 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 0 {name=MEM W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -210 0 1 {name=l9 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 340 -150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -180 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 -180 0 1 {name=l12 sig_type=std_logic lab=vss}
T {turns the switch on within 0.1 us,
as the kit's standard cells} 260 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -180 0 0 {name=MEC W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -210 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -180 0 0 {name=l15 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 600 -180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clamps vbn, a gate input of the
detector, to vss while en is low;
standard Vt and L=1, pA when off} 520 -135 0 0 0.25 0.25 {}
T {Detector} 1000 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -500 0 0 {name=MXU1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -470 0 1 {name=l18 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1040 -500 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {threshold source, sixteen of the
longest bin in series, 3.5 to 18 nA;
its current comes from vdd and not
from the reference} 1000 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -500 0 0 {name=MXU2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l21 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1340 -470 0 1 {name=l22 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1300 -500 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {as MXU1} 1260 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -500 0 0 {name=MXU3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -530 0 1 {name=l25 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1600 -470 0 1 {name=l26 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1560 -500 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as MXU1} 1520 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -500 0 0 {name=MXU4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 -530 0 1 {name=l29 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1860 -470 0 1 {name=l30 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1820 -500 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {as MXU1} 1780 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -500 0 0 {name=MXU5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l33 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 2120 -470 0 1 {name=l34 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 2080 -500 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as MXU1} 2040 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -500 0 0 {name=MXU6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -530 0 1 {name=l37 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 2380 -470 0 1 {name=l38 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 2340 -500 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -500 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {as MXU1} 2300 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -500 0 0 {name=MXU7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 -530 0 1 {name=l41 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 2640 -470 0 1 {name=l42 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 2600 -500 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 -500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as MXU1} 2560 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -500 0 0 {name=MXU8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 -530 0 1 {name=l45 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 2900 -470 0 1 {name=l46 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 2860 -500 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {as MXU1} 2820 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 -500 0 0 {name=MXU9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3160 -530 0 1 {name=l181 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 3160 -470 0 1 {name=l182 sig_type=std_logic lab=stack9}
C {lab_pin.sym} 3120 -500 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 -500 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {as MXU1} 3080 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -500 0 0 {name=MXU10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 1 {name=l185 sig_type=std_logic lab=stack9}
C {lab_pin.sym} 3420 -470 0 1 {name=l186 sig_type=std_logic lab=stack10}
C {lab_pin.sym} 3380 -500 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -500 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {as MXU1} 3340 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 -500 0 0 {name=MXU11 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3680 -530 0 1 {name=l189 sig_type=std_logic lab=stack10}
C {lab_pin.sym} 3680 -470 0 1 {name=l190 sig_type=std_logic lab=stack11}
C {lab_pin.sym} 3640 -500 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 -500 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {as MXU1} 3600 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 -500 0 0 {name=MXU12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 -530 0 1 {name=l193 sig_type=std_logic lab=stack11}
C {lab_pin.sym} 3940 -470 0 1 {name=l194 sig_type=std_logic lab=stack12}
C {lab_pin.sym} 3900 -500 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3940 -500 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {as MXU1} 3860 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 -500 0 0 {name=MXU13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4200 -530 0 1 {name=l197 sig_type=std_logic lab=stack12}
C {lab_pin.sym} 4200 -470 0 1 {name=l198 sig_type=std_logic lab=stack13}
C {lab_pin.sym} 4160 -500 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 -500 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {as MXU1} 4120 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 -500 0 0 {name=MXU14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4460 -530 0 1 {name=l201 sig_type=std_logic lab=stack13}
C {lab_pin.sym} 4460 -470 0 1 {name=l202 sig_type=std_logic lab=stack14}
C {lab_pin.sym} 4420 -500 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4460 -500 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {as MXU1} 4380 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 -500 0 0 {name=MXU15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4720 -530 0 1 {name=l205 sig_type=std_logic lab=stack14}
C {lab_pin.sym} 4720 -470 0 1 {name=l206 sig_type=std_logic lab=stack15}
C {lab_pin.sym} 4680 -500 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 -500 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {as MXU1} 4640 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 -500 0 0 {name=MXU16 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4980 -530 0 1 {name=l209 sig_type=std_logic lab=stack15}
C {lab_pin.sym} 4980 -470 0 1 {name=l210 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4940 -500 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 -500 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {as MXU1} 4900 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -180 0 0 {name=MXD W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -210 0 1 {name=l49 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1080 -150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -180 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080 -180 0 1 {name=l52 sig_type=std_logic lab=vss}
T {copy of the reference's unit
diode, pulls sense low through
MGS1 to MGS8 once the reference
current passes the source} 1000 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -180 0 0 {name=MXS W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -210 0 1 {name=l53 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1340 -150 0 1 {name=l54 sig_type=std_logic lab=extra}
C {lab_pin.sym} 1300 -180 0 0 {name=l55 sig_type=std_logic lab=running}
C {lab_pin.sym} 1340 -180 0 1 {name=l56 sig_type=std_logic lab=vss}
T {adds MXH once sense has fallen;
smallest lvt size, a few mV in series} 1260 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -180 0 0 {name=MXH W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -210 0 1 {name=l57 sig_type=std_logic lab=extra}
C {lab_pin.sym} 1600 -150 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -180 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1600 -180 0 1 {name=l60 sig_type=std_logic lab=vss}
T {half a unit, so sense rises again
only below two thirds of the
current at which it fell} 1520 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -180 0 0 {name=MGS1 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l245 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2120 -150 0 1 {name=l246 sig_type=std_logic lab=check_series1}
C {lab_pin.sym} 2080 -180 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -180 0 1 {name=l248 sig_type=std_logic lab=vss}
T {eight in series from sense to the
copies, gates at vdd: below 0.5 to
0.7 V they pass less than the source,
so sense stays high until the core can
decide. Standard Vt, as the nfet
threshold sets the core's lowest
supply; L=20 fails the op at ss} 2040 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -180 0 0 {name=MGS2 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -210 0 1 {name=l249 sig_type=std_logic lab=check_series1}
C {lab_pin.sym} 2380 -150 0 1 {name=l250 sig_type=std_logic lab=check_series2}
C {lab_pin.sym} 2340 -180 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -180 0 1 {name=l252 sig_type=std_logic lab=vss}
T {as MGS1} 2300 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -180 0 0 {name=MGS3 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -210 0 1 {name=l253 sig_type=std_logic lab=check_series2}
C {lab_pin.sym} 2640 -150 0 1 {name=l254 sig_type=std_logic lab=check_series3}
C {lab_pin.sym} 2600 -180 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 -180 0 1 {name=l256 sig_type=std_logic lab=vss}
T {as MGS1} 2560 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -180 0 0 {name=MGS4 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -210 0 1 {name=l257 sig_type=std_logic lab=check_series3}
C {lab_pin.sym} 2900 -150 0 1 {name=l258 sig_type=std_logic lab=check_series4}
C {lab_pin.sym} 2860 -180 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 -180 0 1 {name=l260 sig_type=std_logic lab=vss}
T {as MGS1} 2820 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -180 0 0 {name=MGS5 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 -210 0 1 {name=l269 sig_type=std_logic lab=check_series4}
C {lab_pin.sym} 3680 -150 0 1 {name=l270 sig_type=std_logic lab=check_series5}
C {lab_pin.sym} 3640 -180 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -180 0 1 {name=l272 sig_type=std_logic lab=vss}
T {as MGS1} 3600 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -180 0 0 {name=MGS6 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 -210 0 1 {name=l273 sig_type=std_logic lab=check_series5}
C {lab_pin.sym} 3940 -150 0 1 {name=l274 sig_type=std_logic lab=check_series6}
C {lab_pin.sym} 3900 -180 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -180 0 1 {name=l276 sig_type=std_logic lab=vss}
T {as MGS1} 3860 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 -180 0 0 {name=MGS7 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 -210 0 1 {name=l277 sig_type=std_logic lab=check_series6}
C {lab_pin.sym} 4200 -150 0 1 {name=l278 sig_type=std_logic lab=check_series7}
C {lab_pin.sym} 4160 -180 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 -180 0 1 {name=l280 sig_type=std_logic lab=vss}
T {as MGS1} 4120 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -180 0 0 {name=MGS8 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 -210 0 1 {name=l281 sig_type=std_logic lab=check_series7}
C {lab_pin.sym} 4460 -150 0 1 {name=l282 sig_type=std_logic lab=sink}
C {lab_pin.sym} 4420 -180 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 -180 0 1 {name=l284 sig_type=std_logic lab=vss}
T {as MGS1} 4380 -135 0 0 0.25 0.25 {}
T {Delay} 5400 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 -500 0 0 {name=MDC W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 -530 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5480 -470 0 1 {name=l62 sig_type=std_logic lab=charge}
C {lab_pin.sym} 5440 -500 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5480 -500 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {one mirror unit of vbp, so the
delay scales as 1/I like the
core's decision} 5400 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5460 -180 0 0 {name=MDR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 -210 0 1 {name=l65 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 5480 -150 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5440 -180 0 0 {name=l67 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5480 -180 0 1 {name=l68 sig_type=std_logic lab=vss}
T {resets ramp while hold is high,
so it is held at vss with en low;
a few mV against MDC's current} 5400 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5780 -180 0 0 {name=CD model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 5780 -210 0 1 {name=l69 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 5780 -150 0 1 {name=l70 sig_type=std_logic lab=vss}
T {1.15 pF, so that ready also waits
for the string, which settles from
vdd after en rises (about 7 us with
high passives); bottom plate (c1)
on vss} 5720 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5720 -500 0 0 {name=MDL W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5740 -530 0 1 {name=l201 sig_type=std_logic lab=charge}
C {lab_pin.sym} 5740 -470 0 1 {name=l202 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 5700 -500 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5740 -500 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {clips the charge at 1.7 to 5.4 times
MDC's current, so the reference's
start-up kick, some tens of times its
current, does not cut the delay short} 5660 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -180 0 0 {name=MED W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -210 0 1 {name=l207 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 -150 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -180 0 0 {name=l209 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 860 -180 0 1 {name=l210 sig_type=std_logic lab=vss}
T {discharges vdda while en is low,
which the switch leaves charged
after a supply ramp} 780 -135 0 0 0.25 0.25 {}
T {Logic} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 220 0 0 {name=MIP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 190 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 250 0 1 {name=l72 sig_type=std_logic lab=running}
C {lab_pin.sym} 40 220 0 0 {name=l73 sig_type=std_logic lab=sense}
C {lab_pin.sym} 80 220 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {every logic device is lvt, small W
and long L, so the gates work from
0.4 V and leak little} 0 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 540 0 0 {name=MIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 510 0 1 {name=l75 sig_type=std_logic lab=running}
C {lab_pin.sym} 80 570 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 540 0 0 {name=l77 sig_type=std_logic lab=sense}
C {lab_pin.sym} 80 540 0 1 {name=l78 sig_type=std_logic lab=vss}
T {inverter of sense, as MIP} 0 585 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 220 0 0 {name=MHP1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 250 0 1 {name=l80 sig_type=std_logic lab=hold}
C {lab_pin.sym} 300 220 0 0 {name=l81 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 220 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {hold is high while en is low
or the detector is not running} 260 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 220 0 0 {name=MHP2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 250 0 1 {name=l84 sig_type=std_logic lab=hold}
C {lab_pin.sym} 560 220 0 0 {name=l85 sig_type=std_logic lab=running}
C {lab_pin.sym} 600 220 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {as MHP1} 520 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 540 0 0 {name=MHN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 510 0 1 {name=l87 sig_type=std_logic lab=hold}
C {lab_pin.sym} 340 570 0 1 {name=l88 sig_type=std_logic lab=hold_series}
C {lab_pin.sym} 300 540 0 0 {name=l89 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 540 0 1 {name=l90 sig_type=std_logic lab=vss}
T {as MIN} 260 585 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 540 0 0 {name=MHN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 510 0 1 {name=l91 sig_type=std_logic lab=hold_series}
C {lab_pin.sym} 600 570 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 540 0 0 {name=l93 sig_type=std_logic lab=running}
C {lab_pin.sym} 600 540 0 1 {name=l94 sig_type=std_logic lab=vss}
T {as MIN} 520 585 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 220 0 0 {name=MBP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 250 0 1 {name=l96 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 820 220 0 0 {name=l97 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 860 220 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {weak pfet, strong nfet: waiting
falls first, as ramp passes about
a third of the supply} 780 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 540 0 0 {name=MBN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l99 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 860 570 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 540 0 0 {name=l101 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 860 540 0 1 {name=l102 sig_type=std_logic lab=vss}
T {as MBP} 780 585 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 220 0 0 {name=MTP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 250 0 1 {name=l104 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1080 220 0 0 {name=l105 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1120 220 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {strong pfet, weak nfet: pending
falls as ramp passes about two
thirds, some us after out opens,
so out has settled before ready} 1040 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 540 0 0 {name=MTN W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 510 0 1 {name=l107 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1120 570 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 540 0 0 {name=l109 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1120 540 0 1 {name=l110 sig_type=std_logic lab=vss}
T {as MTP} 1040 585 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 220 0 0 {name=MYP1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 190 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 250 0 1 {name=l120 sig_type=std_logic lab=ready_series}
C {lab_pin.sym} 1600 220 0 0 {name=l121 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1640 220 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {ready is low while hold or
pending is high} 1560 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 220 0 0 {name=MYP2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 190 0 1 {name=l123 sig_type=std_logic lab=ready_series}
C {lab_pin.sym} 1900 250 0 1 {name=l124 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1860 220 0 0 {name=l125 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1900 220 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {as MYP1} 1820 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 540 0 0 {name=MYN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 510 0 1 {name=l127 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1640 570 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 540 0 0 {name=l129 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1640 540 0 1 {name=l130 sig_type=std_logic lab=vss}
T {as MIN} 1560 585 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 540 0 0 {name=MYN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l131 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1900 570 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 540 0 0 {name=l133 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1900 540 0 1 {name=l134 sig_type=std_logic lab=vss}
T {as MIN} 1820 585 0 0 0.25 0.25 {}
T {Output gate} 2200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 540 0 0 {name=MOH W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 510 0 1 {name=l135 sig_type=std_logic lab=out}
C {lab_pin.sym} 2280 570 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 540 0 0 {name=l137 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2280 540 0 1 {name=l138 sig_type=std_logic lab=vss}
T {holds out low while hold is high;
lvt, so it sinks the core's pull-up
from a supply of 0.4 V} 2200 585 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 540 0 0 {name=MOW W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 510 0 1 {name=l139 sig_type=std_logic lab=out}
C {lab_pin.sym} 2540 570 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 540 0 0 {name=l141 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 2540 540 0 1 {name=l142 sig_type=std_logic lab=vss}
T {as MOH, while the delay runs} 2460 585 0 0 0.25 0.25 {}
T {Power-up coupling} 3400 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 220 0 0 {name=CSU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3460 190 0 1 {name=l227 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3460 250 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {50 fF to vdd each, so sense, hold and
waiting follow a supply ramp of 10 us
where subthreshold logic at 0.4 V is too
slow; bottom plate (c1) on vdd} 3400 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 220 0 0 {name=CHU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 190 0 1 {name=l229 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3660 250 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {as CSU} 3620 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 220 0 0 {name=CWU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3860 190 0 1 {name=l231 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 3860 250 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {as CSU} 3820 265 0 0 0.25 0.25 {}
T {Wire estimates} 2800 100 0 0 0.4 0.4 {}
C {capa.sym} 2860 220 0 0 {name=Cwire_enable_n m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2860 190 0 1 {name=l143 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 2860 250 0 1 {name=l144 sig_type=std_logic lab=vss}
T {wire estimate, across the switch} 2820 265 0 0 0.25 0.25 {}
C {capa.sym} 3060 220 0 0 {name=Cwire_sense m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3060 190 0 1 {name=l145 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3060 250 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire estimate} 3020 265 0 0 0.25 0.25 {}
C {capa.sym} 3260 220 0 0 {name=Cwire_waiting m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3260 190 0 1 {name=l147 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 3260 250 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wire estimate} 3220 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -180 0 0 {name=MEV W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -210 0 1 {name=l233 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 6320 -150 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6280 -180 0 0 {name=l235 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 6320 -180 0 1 {name=l236 sig_type=std_logic lab=vss}
T {holds vbp at vss while en is low, so
that the 3.2 pF from vbp to vdda cannot
drag it below ground as vdda discharges
and a quick re-enable starts from zero} 6240 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -500 0 0 {name=MES W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6320 -530 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6320 -470 0 1 {name=l238 sig_type=std_logic lab=sense}
C {lab_pin.sym} 6280 -500 0 0 {name=l239 sig_type=std_logic lab=en}
C {lab_pin.sym} 6320 -500 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {sets sense high while en is low, so
that the detector restarts from not
running; size as the logic pull-ups} 6240 -455 0 0 0.25 0.25 {}
