v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: beta multiplier, vcm divider, power-down} 0 -360 0 0 0.4 0.4 {}
T {The start-up latch holds no current once z is low; pd sets it again} 0 -310 0 0 0.25 0.25 {}
T {Power-down logic} 0 -220 0 0 0.3 0.3 {}
T {Beta multiplier and outputs} 100 220 0 0 0.3 0.3 {}
T {Start-up latch} 0 820 0 0 0.3 0.3 {}
T {vcm divider} 1160 220 0 0 0.3 0.3 {}
T {MA1 W 0.42, MA2 W 0.84: local pd
MB1 W 0.42: local pd_b; MB2 L 0.5: off in pd, where a short pfet leaks 37 nA/um at ff_hot} 60 160 0 0 0.15 0.15 {}
T {MC1 W 1, MC2 W 2: pd buffer for the OTA switch gates
MD1 W 1, MD2 W 2 L 0.5: pd_b buffer, off in pd} 440 160 0 0 0.15 0.15 {}
T {MP1, MP2: W 2 L 2, long mirror, 2.5 uA per branch
MN1: W 2 L 4 unit device, square law and output match
MN2: four units of MN1 (K = 4)
RS: W 0.69 L 74.18, 35.5 kOhm: 2.49 uA per branch at tt} 360 660 0 0 0.15 0.15 {}
T {MQ1: W 0.42 L 0.5, holds the mirror off in pd; L 0.5 keeps its run-mode leak off pg} 20 250 0 0 0.15 0.15 {}
T {MQ2: holds the sinks off in pd} 640 520 0 0 0.15 0.15 {}
T {MO1, MO2: four units of MN1, 9.94 uA at tt} 780 360 0 0 0.15 0.15 {}
T {MS3: W 0.42 L 20, weak keeper, releases at about a fifth of the core current
MS4: W 0.42 L 0.5, sets z high in pd
MS2: copy of MN1, z falls only once the core carries current
CS: z follows a supply ramp up, so power-up starts in the kick state; bottom plate on vdd} 0 1340 0 0 0.15 0.15 {}
T {MS5 to MS8: W 0.42, NAND of z and pd_b} 480 1340 0 0 0.15 0.15 {}
T {MS9, MS10: kick gate, MS10 L 0.5 against leakage in pd
MS1: W 0.42 L 1, kick current into the mirror while x is high} 800 1340 0 0 0.15 0.15 {}
T {MV: W 32 L 0.5, pA leakage in pd, small drop
RV0 to RV9: W 1.41 L 31.38, 7.5 kOhm units of the 3/10 ratio, 24 uA in all
CV: 204 units, 10 pF: halves the ripple that the plates kick into vcm
at the same settling time as 5 pF on twice the divider resistance} 1340 360 0 0 0.15 0.15 {}
N 0 0 100 0 {lab=en}
N 100 -60 100 0 {lab=en}
N 100 0 100 60 {lab=en}
N 140 -30 140 0 {lab=pdi}
N 140 0 140 30 {lab=pdi}
N 140 0 200 0 {lab=pdi}
N 200 0 260 0 {lab=pdi}
N 260 -60 260 0 {lab=pdi}
N 260 0 260 60 {lab=pdi}
N 300 -30 300 0 {lab=pdbi}
N 300 0 300 30 {lab=pdbi}
N 300 0 360 0 {lab=pdbi}
N 360 0 420 0 {lab=pdbi}
N 420 -60 420 0 {lab=pdbi}
N 420 0 420 60 {lab=pdbi}
N 460 -30 460 0 {lab=pd}
N 460 0 460 30 {lab=pd}
N 460 0 540 0 {lab=pd}
N 620 0 660 0 {lab=pdi}
N 660 -60 660 0 {lab=pdi}
N 660 0 660 60 {lab=pdi}
N 700 -30 700 0 {lab=pd_b}
N 700 0 700 30 {lab=pd_b}
N 700 0 780 0 {lab=pd_b}
N 140 -90 140 -120 {lab=vdd}
N 300 -90 300 -120 {lab=vdd}
N 460 -90 460 -120 {lab=vdd}
N 700 -90 700 -120 {lab=vdd}
N 60 -120 140 -120 {lab=vdd}
N 140 -120 300 -120 {lab=vdd}
N 300 -120 460 -120 {lab=vdd}
N 460 -120 700 -120 {lab=vdd}
N 140 90 140 120 {lab=vss}
N 300 90 300 120 {lab=vss}
N 460 90 460 120 {lab=vss}
N 700 90 700 120 {lab=vss}
N 60 120 140 120 {lab=vss}
N 140 120 300 120 {lab=vss}
N 300 120 460 120 {lab=vss}
N 460 120 700 120 {lab=vss}
N 340 360 400 360 {lab=pg}
N 400 360 460 360 {lab=pg}
N 400 360 400 400 {lab=pg}
N 300 390 300 400 {lab=pg}
N 300 400 400 400 {lab=pg}
N 300 400 300 450 {lab=pg}
N 180 390 180 400 {lab=pg}
N 180 400 300 400 {lab=pg}
N 340 480 400 480 {lab=ng}
N 400 480 460 480 {lab=ng}
N 500 390 500 440 {lab=ng}
N 500 440 500 450 {lab=ng}
N 400 440 500 440 {lab=ng}
N 400 440 400 480 {lab=ng}
N 500 440 660 440 {lab=ng}
N 660 440 660 450 {lab=ng}
N 660 440 740 440 {lab=ng}
N 300 510 300 525 {lab=ns}
N 300 525 300 540 {lab=ns}
N 300 600 300 640 {lab=vss}
N 500 510 500 640 {lab=vss}
N 660 510 660 640 {lab=vss}
N 820 450 820 400 {lab=ib1}
N 980 450 980 400 {lab=ib2}
N 820 510 820 640 {lab=vss}
N 980 510 980 640 {lab=vss}
N 180 330 180 300 {lab=vdd}
N 300 330 300 300 {lab=vdd}
N 500 330 500 300 {lab=vdd}
N 100 300 180 300 {lab=vdd}
N 180 300 300 300 {lab=vdd}
N 300 300 500 300 {lab=vdd}
N 100 640 300 640 {lab=vss}
N 300 640 500 640 {lab=vss}
N 500 640 660 640 {lab=vss}
N 660 640 820 640 {lab=vss}
N 820 640 980 640 {lab=vss}
N 180 990 180 1040 {lab=z}
N 340 990 340 1040 {lab=z}
N 180 1040 340 1040 {lab=z}
N 180 1040 180 1070 {lab=z}
N 60 1020 60 1040 {lab=z}
N 60 1040 180 1040 {lab=z}
N 60 960 60 900 {lab=vdd}
N 180 1130 180 1300 {lab=vss}
N 340 1040 420 1040 {lab=z}
N 420 1040 500 1040 {lab=z}
N 500 960 500 1040 {lab=z}
N 500 1040 500 1100 {lab=z}
N 540 990 540 1040 {lab=xb}
N 700 990 700 1040 {lab=xb}
N 540 1040 700 1040 {lab=xb}
N 540 1040 540 1070 {lab=xb}
N 540 1130 540 1150 {lab=xm}
N 540 1150 540 1170 {lab=xm}
N 540 1230 540 1300 {lab=vss}
N 700 1040 760 1040 {lab=xb}
N 760 1040 820 1040 {lab=xb}
N 820 980 820 1040 {lab=xb}
N 820 1040 820 1100 {lab=xb}
N 860 1010 860 1040 {lab=x}
N 860 1040 860 1070 {lab=x}
N 860 1040 940 1040 {lab=x}
N 860 950 860 900 {lab=vdd}
N 860 1130 860 1300 {lab=vss}
N 960 1100 980 1100 {lab=x}
N 1020 1070 1020 1000 {lab=pg}
N 1020 1130 1020 1300 {lab=vss}
N 180 930 180 900 {lab=vdd}
N 340 930 340 900 {lab=vdd}
N 540 930 540 900 {lab=vdd}
N 700 930 700 900 {lab=vdd}
N 20 900 60 900 {lab=vdd}
N 60 900 180 900 {lab=vdd}
N 180 900 340 900 {lab=vdd}
N 340 900 540 900 {lab=vdd}
N 540 900 700 900 {lab=vdd}
N 700 900 860 900 {lab=vdd}
N 20 1300 180 1300 {lab=vss}
N 180 1300 540 1300 {lab=vss}
N 540 1300 860 1300 {lab=vss}
N 860 1300 1020 1300 {lab=vss}
N 1220 330 1220 300 {lab=vdd}
N 1220 960 1220 970 {lab=vcm}
N 1220 970 1220 980 {lab=vcm}
N 1220 970 1320 970 {lab=vcm}
N 1320 970 1400 970 {lab=vcm}
N 1320 1030 1320 1060 {lab=vss}
N 1220 1200 1220 1240 {lab=vss}
C {devices/iopin.sym} 60 -120 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 120 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 820 400 3 0 {name=p4 lab=ib1}
C {devices/iopin.sym} 980 400 3 0 {name=p5 lab=ib2}
C {devices/opin.sym} 1400 970 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} 540 0 0 0 {name=p7 lab=pd}
C {devices/opin.sym} 780 0 0 0 {name=p8 lab=pd_b}
C {devices/lab_pin.sym} 200 0 3 0 {name=l1 lab=pdi}
C {devices/lab_pin.sym} 360 0 3 0 {name=l2 lab=pdbi}
C {devices/lab_pin.sym} 620 0 0 0 {name=l3 lab=pdi}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 140 60 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 300 60 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 460 60 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 60 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 100 300 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 100 640 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 400 400 0 1 {name=l14 lab=pg}
C {devices/lab_pin.sym} 740 440 0 1 {name=l15 lab=ng}
C {devices/lab_pin.sym} 300 525 0 1 {name=l16 lab=ns}
C {devices/lab_pin.sym} 140 360 0 0 {name=l17 lab=pdbi}
C {devices/lab_pin.sym} 620 480 0 0 {name=l18 lab=pdi}
C {devices/lab_pin.sym} 780 480 0 0 {name=l19 lab=ng}
C {devices/lab_pin.sym} 940 480 0 0 {name=l20 lab=ng}
C {devices/lab_pin.sym} 280 570 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 180 360 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 300 360 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 500 360 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 300 480 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 500 480 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 660 480 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 480 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 980 480 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 140 960 0 0 {name=l32 lab=xb}
C {devices/lab_pin.sym} 300 960 0 0 {name=l33 lab=pdbi}
C {devices/lab_pin.sym} 140 1100 0 0 {name=l34 lab=ng}
C {devices/lab_pin.sym} 420 1040 3 0 {name=l35 lab=z}
C {devices/lab_pin.sym} 660 960 0 0 {name=l36 lab=pdbi}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l37 lab=pdbi}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l38 lab=xm}
C {devices/lab_pin.sym} 760 1040 3 0 {name=l39 lab=xb}
C {devices/lab_pin.sym} 940 1040 0 1 {name=l40 lab=x}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 1020 1000 3 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 180 960 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 340 960 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 540 960 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 700 960 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 860 980 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1220 300 3 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l54 lab=pdi}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 405 0 1 {name=l56 lab=vt}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l57 lab=v1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l58 lab=v2}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l59 lab=v3}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l60 lab=v4}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l61 lab=v5}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l62 lab=v6}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l63 lab=v8}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l64 lab=v9}
C {devices/lab_pin.sym} 1220 1240 1 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1320 1060 1 0 {name=l66 lab=vss}
N 1220 390 1220 405 {lab=vt}
N 1220 405 1220 420 {lab=vt}
N 1220 480 1220 490 {lab=v1}
N 1220 490 1220 500 {lab=v1}
N 1220 560 1220 570 {lab=v2}
N 1220 570 1220 580 {lab=v2}
N 1220 640 1220 650 {lab=v3}
N 1220 650 1220 660 {lab=v3}
N 1220 720 1220 730 {lab=v4}
N 1220 730 1220 740 {lab=v4}
N 1220 800 1220 810 {lab=v5}
N 1220 810 1220 820 {lab=v5}
N 1220 880 1220 890 {lab=v6}
N 1220 890 1220 900 {lab=v6}
N 1220 1040 1220 1050 {lab=v8}
N 1220 1050 1220 1060 {lab=v8}
N 1220 1120 1220 1130 {lab=v9}
N 1220 1130 1220 1140 {lab=v9}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 570 0 0 {name=RS
L=74.18
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 450 0 0 {name=RV0
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 530 0 0 {name=RV1
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 610 0 0 {name=RV2
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 690 0 0 {name=RV3
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 770 0 0 {name=RV4
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 850 0 0 {name=RV5
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 930 0 0 {name=RV6
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 1010 0 0 {name=RV7
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 1090 0 0 {name=RV8
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 1170 0 0 {name=RV9
L=31.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 990 2 0 {name=CS model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1000 0 0 {name=CV model=cap_mim_m3_1 W=4.95 L=4.95 MF=204 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=MA2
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
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MA1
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
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MB2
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
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MB1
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=MC2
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
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MC1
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
C {sky130_fd_pr/pfet_01v8.sym} 680 -60 0 0 {name=MD2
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
C {sky130_fd_pr/nfet_01v8.sym} 680 60 0 0 {name=MD1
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
C {sky130_fd_pr/pfet_01v8.sym} 320 360 0 1 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 480 360 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 320 480 0 1 {name=MN2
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
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} 160 360 0 0 {name=MQ1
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
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=MQ2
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
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MO1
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
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=MO2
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
C {sky130_fd_pr/pfet_01v8.sym} 160 960 0 0 {name=MS3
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
C {sky130_fd_pr/pfet_01v8.sym} 320 960 0 0 {name=MS4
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
C {sky130_fd_pr/nfet_01v8.sym} 160 1100 0 0 {name=MS2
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
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MS5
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
C {sky130_fd_pr/pfet_01v8.sym} 680 960 0 0 {name=MS6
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
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MS7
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
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MS8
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
C {sky130_fd_pr/pfet_01v8.sym} 840 980 0 0 {name=MS10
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
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MS9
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MS1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=MV
W=32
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
