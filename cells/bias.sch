v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: beta multiplier, vcm divider, power-down} 0 -260 0 0 0.4 0.4 {}
T {Written by tools/schematics/bias.py; change it there, not here} 0 -220 0 0 0.25 0.25 {}
T {The start-up latch holds no current once z is low; pd sets it again} 0 -195 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=ib1}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=ib2}
C {devices/opin.sym} -200 -10 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} -200 20 0 0 {name=p7 lab=pd}
C {devices/opin.sym} -200 50 0 0 {name=p8 lab=pd_b}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MA1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l1 lab=pdi}
C {devices/lab_pin.sym} 80 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 120 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l4 lab=vss}
T {MA1: local pd} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MA2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 640 230 0 1 {name=l7 lab=pdi}
C {devices/lab_pin.sym} 640 200 0 1 {name=l8 lab=vdd}
T {MA2: twice MA1} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MB1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l9 lab=pdbi}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l10 lab=pdi}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l12 lab=vss}
T {MB1: local pd_b} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=MB2
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l14 lab=pdi}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l15 lab=pdbi}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l16 lab=vdd}
T {MB2: L 0.5: off in pd, where a short pfet leaks 37 nA/um at ff_hot} 1620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MC1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 470 0 1 {name=l17 lab=pd}
C {devices/lab_pin.sym} 80 500 0 0 {name=l18 lab=pdbi}
C {devices/lab_pin.sym} 120 530 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l20 lab=vss}
T {MC1: pd buffer for the OTA switch gates} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=MC2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 470 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 600 500 0 0 {name=l22 lab=pdbi}
C {devices/lab_pin.sym} 640 530 0 1 {name=l23 lab=pd}
C {devices/lab_pin.sym} 640 500 0 1 {name=l24 lab=vdd}
T {MC2: twice MC1} 580 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 500 0 0 {name=MD1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l25 lab=pd_b}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l26 lab=pdi}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l28 lab=vss}
T {MD1: pd_b buffer for the OTA switch gates} 1100 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 500 0 0 {name=MD2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l30 lab=pdi}
C {devices/lab_pin.sym} 1680 530 0 1 {name=l31 lab=pd_b}
C {devices/lab_pin.sym} 1680 500 0 1 {name=l32 lab=vdd}
T {MD2: L 0.5: off in pd, where a short pfet leaks} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MP1
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 770 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 80 800 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 120 830 0 1 {name=l35 lab=ng}
C {devices/lab_pin.sym} 120 800 0 1 {name=l36 lab=vdd}
T {MP1: long mirror, 2.5 uA per branch} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MP2
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 770 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 600 800 0 0 {name=l38 lab=pg}
C {devices/lab_pin.sym} 640 830 0 1 {name=l39 lab=pg}
C {devices/lab_pin.sym} 640 800 0 1 {name=l40 lab=vdd}
T {MP2: diode matched to MP1} 580 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 800 0 0 {name=MN1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l41 lab=ng}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l42 lab=ng}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1160 800 0 1 {name=l44 lab=vss}
T {MN1: unit device, L 4 for square law and output match} 1100 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 800 0 0 {name=MN2
W=8
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l45 lab=pg}
C {devices/lab_pin.sym} 1640 800 0 0 {name=l46 lab=ng}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l47 lab=ns}
C {devices/lab_pin.sym} 1680 800 0 1 {name=l48 lab=vss}
T {MN2: four units of MN1 (K = 4)} 1620 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2180 800 0 0 {name=RS
W=1
L=108
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2180 770 0 1 {name=l49 lab=ns}
C {devices/lab_pin.sym} 2180 830 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2160 800 0 0 {name=l51 lab=vss}
T {RS: L 108, 35 kOhm: 2.49 uA per branch at tt} 2140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MQ1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l53 lab=pdbi}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l54 lab=pg}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l55 lab=vdd}
T {MQ1: holds the mirror off in pd; L 0.5 keeps its run-mode leak off pg} 60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=MQ2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l56 lab=ng}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l57 lab=pdi}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l59 lab=vss}
T {MQ2: holds the sinks off in pd} 580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MS1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l60 lab=pg}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l61 lab=x}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l63 lab=vss}
T {MS1: kick current into the mirror while x is high} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MS2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l64 lab=z}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l65 lab=ng}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l67 lab=vss}
T {MS2: copy of MN1: z falls only once the core carries current} 580 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1400 0 0 {name=MS3
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1370 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l69 lab=xb}
C {devices/lab_pin.sym} 1160 1430 0 1 {name=l70 lab=z}
C {devices/lab_pin.sym} 1160 1400 0 1 {name=l71 lab=vdd}
T {MS3: weak keeper, releases at about a fifth of the core current} 1100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1400 0 0 {name=MS4
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1370 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1640 1400 0 0 {name=l73 lab=pdbi}
C {devices/lab_pin.sym} 1680 1430 0 1 {name=l74 lab=z}
C {devices/lab_pin.sym} 1680 1400 0 1 {name=l75 lab=vdd}
T {MS4: sets z high in pd; L 0.5 against leakage} 1620 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1400 0 0 {name=CS model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1370 0 1 {name=l76 lab=z}
C {devices/lab_pin.sym} 2180 1430 0 1 {name=l77 lab=vdd}
T {CS: z follows a supply ramp up, so power-up starts in the kick state; bottom plate on vdd} 2140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MS5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l79 lab=z}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l80 lab=xb}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l81 lab=vdd}
T {MS5: NAND of z and pd_b} 60 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1700 0 0 {name=MS6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1670 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 600 1700 0 0 {name=l83 lab=pdbi}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l84 lab=xb}
C {devices/lab_pin.sym} 640 1700 0 1 {name=l85 lab=vdd}
T {MS6: NAND of z and pd_b} 580 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1700 0 0 {name=MS7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1670 0 1 {name=l86 lab=xb}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l87 lab=z}
C {devices/lab_pin.sym} 1160 1730 0 1 {name=l88 lab=xm}
C {devices/lab_pin.sym} 1160 1700 0 1 {name=l89 lab=vss}
T {MS7: NAND of z and pd_b} 1100 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1700 0 0 {name=MS8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1670 0 1 {name=l90 lab=xm}
C {devices/lab_pin.sym} 1640 1700 0 0 {name=l91 lab=pdbi}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1680 1700 0 1 {name=l93 lab=vss}
T {MS8: NAND of z and pd_b} 1620 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1700 0 0 {name=MS9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 1670 0 1 {name=l94 lab=x}
C {devices/lab_pin.sym} 2160 1700 0 0 {name=l95 lab=xb}
C {devices/lab_pin.sym} 2200 1730 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2200 1700 0 1 {name=l97 lab=vss}
T {MS9: kick gate} 2140 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1700 0 0 {name=MS10
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 1670 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 2680 1700 0 0 {name=l99 lab=xb}
C {devices/lab_pin.sym} 2720 1730 0 1 {name=l100 lab=x}
C {devices/lab_pin.sym} 2720 1700 0 1 {name=l101 lab=vdd}
T {MS10: kick gate, L 0.5 against leakage in pd} 2660 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2000 0 0 {name=MO1
W=8
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l102 lab=ib1}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l103 lab=ng}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l105 lab=vss}
T {MO1: four units of MN1: 9.94 uA at tt} 60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2000 0 0 {name=MO2
W=8
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1970 0 1 {name=l106 lab=ib2}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l107 lab=ng}
C {devices/lab_pin.sym} 640 2030 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 640 2000 0 1 {name=l109 lab=vss}
T {MO2: four units of MN1: 9.94 uA at tt} 580 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2300 0 0 {name=MV
W=16
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2270 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l111 lab=pdi}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l112 lab=vt}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l113 lab=vdd}
T {MV: L 0.5 for pA leakage in pd, W 16 for a small drop} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2300 0 0 {name=RV0
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l114 lab=vt}
C {devices/lab_pin.sym} 620 2330 0 1 {name=l115 lab=v1}
C {devices/lab_pin.sym} 600 2300 0 0 {name=l116 lab=vss}
T {RV0: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 580 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 2300 0 0 {name=RV1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1140 2270 0 1 {name=l117 lab=v1}
C {devices/lab_pin.sym} 1140 2330 0 1 {name=l118 lab=v2}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l119 lab=vss}
T {RV1: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 1100 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 2300 0 0 {name=RV2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1660 2270 0 1 {name=l120 lab=v2}
C {devices/lab_pin.sym} 1660 2330 0 1 {name=l121 lab=v3}
C {devices/lab_pin.sym} 1640 2300 0 0 {name=l122 lab=vss}
T {RV2: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 1620 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2180 2300 0 0 {name=RV3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2180 2270 0 1 {name=l123 lab=v3}
C {devices/lab_pin.sym} 2180 2330 0 1 {name=l124 lab=v4}
C {devices/lab_pin.sym} 2160 2300 0 0 {name=l125 lab=vss}
T {RV3: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 2140 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 2300 0 0 {name=RV4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2700 2270 0 1 {name=l126 lab=v4}
C {devices/lab_pin.sym} 2700 2330 0 1 {name=l127 lab=v5}
C {devices/lab_pin.sym} 2680 2300 0 0 {name=l128 lab=vss}
T {RV4: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 2660 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2600 0 0 {name=RV5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 100 2570 0 1 {name=l129 lab=v5}
C {devices/lab_pin.sym} 100 2630 0 1 {name=l130 lab=v6}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l131 lab=vss}
T {RV5: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 60 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2600 0 0 {name=RV6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l132 lab=v6}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 600 2600 0 0 {name=l134 lab=vss}
T {RV6: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 580 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 2600 0 0 {name=RV7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1140 2570 0 1 {name=l135 lab=vcm}
C {devices/lab_pin.sym} 1140 2630 0 1 {name=l136 lab=v8}
C {devices/lab_pin.sym} 1120 2600 0 0 {name=l137 lab=vss}
T {RV7: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 1100 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 2600 0 0 {name=RV8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1660 2570 0 1 {name=l138 lab=v8}
C {devices/lab_pin.sym} 1660 2630 0 1 {name=l139 lab=v9}
C {devices/lab_pin.sym} 1640 2600 0 0 {name=l140 lab=vss}
T {RV8: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 1620 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2180 2600 0 0 {name=RV9
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2180 2570 0 1 {name=l141 lab=v9}
C {devices/lab_pin.sym} 2180 2630 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2160 2600 0 0 {name=l143 lab=vss}
T {RV9: 15 kOhm unit of the 3/10 ratio, 12 uA in all} 2140 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2900 0 0 {name=CV model=cap_mim_m3_1 W=4.95 L=4.95 MF=102 spiceprefix=X}
C {devices/lab_pin.sym} 100 2870 0 1 {name=l144 lab=vcm}
C {devices/lab_pin.sym} 100 2930 0 1 {name=l145 lab=vss}
T {CV: 102 units, 5 pF: 1.90 us to 1 mV at tt with 5 pF outside} 60 2950 0 0 0.2 0.2 {}
