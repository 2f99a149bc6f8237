v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch driver} 0 -260 0 0 0.4 0.4 {}
T {Written by tools/schematics/driver.py; change it there, not here} 0 -220 0 0 0.25 0.25 {}
T {Early pair off at the input fall; both pairs on after the 3 ns tap} 0 -195 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -130 0 0 {name=p2 lab=e}
C {devices/opin.sym} -200 -100 0 0 {name=p3 lab=e_b}
C {devices/opin.sym} -200 -70 0 0 {name=p4 lab=l}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=l_b}
C {devices/iopin.sym} -200 -10 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 170 0 1 {name=l1 lab=inb}
C {devices/lab_pin.sym} 80 200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l4 lab=vss}
T {M1: small load on the sequencer output} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=M2
W=1.26
L=0.25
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
C {devices/lab_pin.sym} 600 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 640 230 0 1 {name=l7 lab=inb}
C {devices/lab_pin.sym} 640 200 0 1 {name=l8 lab=vdd}
T {M2: L 0.25 on every off-state pfet: 44 nA/um leak at L 0.15, ff_hot} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MW1n
W=0.9
L=0.25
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
C {devices/lab_pin.sym} 120 470 0 1 {name=l9 lab=w1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l10 lab=inb}
C {devices/lab_pin.sym} 120 530 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l12 lab=vss}
T {MW1n: W 0.9 with its MIM: l falls 1.52 ns after in at tt} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=MW1p
W=2.7
L=0.25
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
C {devices/lab_pin.sym} 640 470 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 500 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 640 530 0 1 {name=l15 lab=w1}
C {devices/lab_pin.sym} 640 500 0 1 {name=l16 lab=vdd}
T {MW1p: three times the nfet for equal edges} 580 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 500 0 0 {name=CW1 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l17 lab=w1}
C {devices/lab_pin.sym} 1140 530 0 1 {name=l18 lab=vss}
T {CW1: one 49 fF unit per stage} 1100 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 500 0 0 {name=MW2n
W=0.9
L=0.25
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
C {devices/lab_pin.sym} 1680 470 0 1 {name=l19 lab=w2}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l20 lab=w1}
C {devices/lab_pin.sym} 1680 530 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1680 500 0 1 {name=l22 lab=vss}
T {MW2n: W 0.9 with its MIM: l falls 1.52 ns after in at tt} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 500 0 0 {name=MW2p
W=2.7
L=0.25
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
C {devices/lab_pin.sym} 2200 470 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2160 500 0 0 {name=l24 lab=w1}
C {devices/lab_pin.sym} 2200 530 0 1 {name=l25 lab=w2}
C {devices/lab_pin.sym} 2200 500 0 1 {name=l26 lab=vdd}
T {MW2p: three times the nfet for equal edges} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 500 0 0 {name=CW2 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 470 0 1 {name=l27 lab=w2}
C {devices/lab_pin.sym} 2700 530 0 1 {name=l28 lab=vss}
T {CW2: one 49 fF unit per stage} 2660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MW3n
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 120 770 0 1 {name=l29 lab=w3}
C {devices/lab_pin.sym} 80 800 0 0 {name=l30 lab=w2}
C {devices/lab_pin.sym} 120 830 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 800 0 1 {name=l32 lab=vss}
T {MW3n: W 0.42 with its MIM: both pairs rise 2.91 ns after in at tt} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MW3p
W=1.26
L=0.25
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
C {devices/lab_pin.sym} 640 770 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 600 800 0 0 {name=l34 lab=w2}
C {devices/lab_pin.sym} 640 830 0 1 {name=l35 lab=w3}
C {devices/lab_pin.sym} 640 800 0 1 {name=l36 lab=vdd}
T {MW3p: three times the nfet for equal edges} 580 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 800 0 0 {name=CW3 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 770 0 1 {name=l37 lab=w3}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l38 lab=vss}
T {CW3: one 49 fF unit per stage} 1100 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 800 0 0 {name=MW4n
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 1680 770 0 1 {name=l39 lab=w4}
C {devices/lab_pin.sym} 1640 800 0 0 {name=l40 lab=w3}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1680 800 0 1 {name=l42 lab=vss}
T {MW4n: W 0.42 with its MIM: both pairs rise 2.91 ns after in at tt} 1620 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 800 0 0 {name=MW4p
W=1.26
L=0.25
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
C {devices/lab_pin.sym} 2200 770 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2160 800 0 0 {name=l44 lab=w3}
C {devices/lab_pin.sym} 2200 830 0 1 {name=l45 lab=w4}
C {devices/lab_pin.sym} 2200 800 0 1 {name=l46 lab=vdd}
T {MW4p: three times the nfet for equal edges} 2140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 800 0 0 {name=CW4 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 770 0 1 {name=l47 lab=w4}
C {devices/lab_pin.sym} 2700 830 0 1 {name=l48 lab=vss}
T {CW4: one 49 fF unit per stage} 2660 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MT1n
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
C {devices/lab_pin.sym} 120 1070 0 1 {name=l49 lab=d1}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l50 lab=w2}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l52 lab=vss}
T {MT1n: restores the 1.5 ns tap} 60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1100 0 0 {name=MT1p
W=1.26
L=0.25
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
C {devices/lab_pin.sym} 640 1070 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l54 lab=w2}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l55 lab=d1}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l56 lab=vdd}
T {MT1p: three times MT1n at L 0.25} 580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1100 0 0 {name=MT3n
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
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l57 lab=d3}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l58 lab=w4}
C {devices/lab_pin.sym} 1160 1130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=l60 lab=vss}
T {MT3n: restores the 3 ns tap} 1100 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1100 0 0 {name=MT3p
W=1.26
L=0.25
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
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1640 1100 0 0 {name=l62 lab=w4}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l63 lab=d3}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l64 lab=vdd}
T {MT3p: three times MT3n at L 0.25} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MEa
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l65 lab=Ex}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l66 lab=in}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l67 lab=Em}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l68 lab=vss}
T {MEa: series pair twice the inverter nfet} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MEb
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l69 lab=Em}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l70 lab=d3}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l72 lab=vss}
T {MEb: series pair twice the inverter nfet} 580 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1400 0 0 {name=MEc
W=2
L=0.25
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
C {devices/lab_pin.sym} 1160 1370 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l74 lab=in}
C {devices/lab_pin.sym} 1160 1430 0 1 {name=l75 lab=Ex}
C {devices/lab_pin.sym} 1160 1400 0 1 {name=l76 lab=vdd}
T {MEc: parallel pullups} 1100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1400 0 0 {name=MEd
W=2
L=0.25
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
C {devices/lab_pin.sym} 1680 1370 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1640 1400 0 0 {name=l78 lab=d3}
C {devices/lab_pin.sym} 1680 1430 0 1 {name=l79 lab=Ex}
C {devices/lab_pin.sym} 1680 1400 0 1 {name=l80 lab=vdd}
T {MEd: parallel pullups} 1620 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1700 0 0 {name=MEe
W=0.7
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
C {devices/lab_pin.sym} 120 1670 0 1 {name=l81 lab=Eq}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l82 lab=Ex}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l84 lab=vss}
T {MEe: predriver, a third of the output stage} 60 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1700 0 0 {name=MEf
W=2.1
L=0.25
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
C {devices/lab_pin.sym} 640 1670 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 600 1700 0 0 {name=l86 lab=Ex}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l87 lab=Eq}
C {devices/lab_pin.sym} 640 1700 0 1 {name=l88 lab=vdd}
T {MEf: predriver, a third of the output stage} 580 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1700 0 0 {name=MEg
W=0.7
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
C {devices/lab_pin.sym} 1160 1670 0 1 {name=l89 lab=Ex}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1160 1730 0 1 {name=l91 lab=Er}
C {devices/lab_pin.sym} 1160 1700 0 1 {name=l92 lab=vss}
T {MEg: always-on gate matches the predriver delay} 1100 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1700 0 0 {name=MEh
W=1.4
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
C {devices/lab_pin.sym} 1680 1670 0 1 {name=l93 lab=Ex}
C {devices/lab_pin.sym} 1640 1700 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l95 lab=Er}
C {devices/lab_pin.sym} 1680 1700 0 1 {name=l96 lab=vdd}
T {MEh: always-on gate matches the predriver delay} 1620 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2000 0 0 {name=MEi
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l97 lab=e_b}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l98 lab=Eq}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l100 lab=vss}
T {MEi: 0.47 ns edges into 10 gates and 50 fF at ss_cold} 60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2000 0 0 {name=MEj
W=6
L=0.25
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
C {devices/lab_pin.sym} 640 1970 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l102 lab=Eq}
C {devices/lab_pin.sym} 640 2030 0 1 {name=l103 lab=e_b}
C {devices/lab_pin.sym} 640 2000 0 1 {name=l104 lab=vdd}
T {MEj: 0.47 ns edges into 10 gates and 50 fF at ss_cold} 580 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2000 0 0 {name=MEk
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1970 0 1 {name=l105 lab=e}
C {devices/lab_pin.sym} 1120 2000 0 0 {name=l106 lab=Er}
C {devices/lab_pin.sym} 1160 2030 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1160 2000 0 1 {name=l108 lab=vss}
T {MEk: same as the complement output} 1100 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2000 0 0 {name=MEl
W=6
L=0.25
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
C {devices/lab_pin.sym} 1680 1970 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1640 2000 0 0 {name=l110 lab=Er}
C {devices/lab_pin.sym} 1680 2030 0 1 {name=l111 lab=e}
C {devices/lab_pin.sym} 1680 2000 0 1 {name=l112 lab=vdd}
T {MEl: same as the complement output} 1620 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2300 0 0 {name=MLa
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2270 0 1 {name=l113 lab=Lx}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l114 lab=d1}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l115 lab=Lm}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l116 lab=vss}
T {MLa: series pair twice the inverter nfet} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2300 0 0 {name=MLb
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2270 0 1 {name=l117 lab=Lm}
C {devices/lab_pin.sym} 600 2300 0 0 {name=l118 lab=d3}
C {devices/lab_pin.sym} 640 2330 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 640 2300 0 1 {name=l120 lab=vss}
T {MLb: series pair twice the inverter nfet} 580 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2300 0 0 {name=MLc
W=2
L=0.25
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
C {devices/lab_pin.sym} 1160 2270 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l122 lab=d1}
C {devices/lab_pin.sym} 1160 2330 0 1 {name=l123 lab=Lx}
C {devices/lab_pin.sym} 1160 2300 0 1 {name=l124 lab=vdd}
T {MLc: parallel pullups} 1100 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2300 0 0 {name=MLd
W=2
L=0.25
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
C {devices/lab_pin.sym} 1680 2270 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1640 2300 0 0 {name=l126 lab=d3}
C {devices/lab_pin.sym} 1680 2330 0 1 {name=l127 lab=Lx}
C {devices/lab_pin.sym} 1680 2300 0 1 {name=l128 lab=vdd}
T {MLd: parallel pullups} 1620 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2600 0 0 {name=MLe
W=0.7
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
C {devices/lab_pin.sym} 120 2570 0 1 {name=l129 lab=Lq}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l130 lab=Lx}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l132 lab=vss}
T {MLe: predriver, a third of the output stage} 60 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2600 0 0 {name=MLf
W=2.1
L=0.25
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
C {devices/lab_pin.sym} 640 2570 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 600 2600 0 0 {name=l134 lab=Lx}
C {devices/lab_pin.sym} 640 2630 0 1 {name=l135 lab=Lq}
C {devices/lab_pin.sym} 640 2600 0 1 {name=l136 lab=vdd}
T {MLf: predriver, a third of the output stage} 580 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2600 0 0 {name=MLg
W=0.7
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
C {devices/lab_pin.sym} 1160 2570 0 1 {name=l137 lab=Lx}
C {devices/lab_pin.sym} 1120 2600 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1160 2630 0 1 {name=l139 lab=Lr}
C {devices/lab_pin.sym} 1160 2600 0 1 {name=l140 lab=vss}
T {MLg: always-on gate matches the predriver delay} 1100 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2600 0 0 {name=MLh
W=1.4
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
C {devices/lab_pin.sym} 1680 2570 0 1 {name=l141 lab=Lx}
C {devices/lab_pin.sym} 1640 2600 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1680 2630 0 1 {name=l143 lab=Lr}
C {devices/lab_pin.sym} 1680 2600 0 1 {name=l144 lab=vdd}
T {MLh: always-on gate matches the predriver delay} 1620 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2900 0 0 {name=MLi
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2870 0 1 {name=l145 lab=l_b}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l146 lab=Lq}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 120 2900 0 1 {name=l148 lab=vss}
T {MLi: 0.47 ns edges into 10 gates and 50 fF at ss_cold} 60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2900 0 0 {name=MLj
W=6
L=0.25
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
C {devices/lab_pin.sym} 640 2870 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 600 2900 0 0 {name=l150 lab=Lq}
C {devices/lab_pin.sym} 640 2930 0 1 {name=l151 lab=l_b}
C {devices/lab_pin.sym} 640 2900 0 1 {name=l152 lab=vdd}
T {MLj: 0.47 ns edges into 10 gates and 50 fF at ss_cold} 580 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2900 0 0 {name=MLk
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2870 0 1 {name=l153 lab=l}
C {devices/lab_pin.sym} 1120 2900 0 0 {name=l154 lab=Lr}
C {devices/lab_pin.sym} 1160 2930 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1160 2900 0 1 {name=l156 lab=vss}
T {MLk: same as the complement output} 1100 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2900 0 0 {name=MLl
W=6
L=0.25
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
C {devices/lab_pin.sym} 1680 2870 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1640 2900 0 0 {name=l158 lab=Lr}
C {devices/lab_pin.sym} 1680 2930 0 1 {name=l159 lab=l}
C {devices/lab_pin.sym} 1680 2900 0 1 {name=l160 lab=vdd}
T {MLl: same as the complement output} 1620 2950 0 0 0.2 0.2 {}
