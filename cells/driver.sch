v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch driver} 0 -360 0 0 0.4 0.4 {}
T {Early pair off at the input fall; both pairs on after the 3 ns tap} 0 -310 0 0 0.25 0.25 {}
T {Delay line} 0 -220 0 0 0.3 0.3 {}
T {Early pair} 0 200 0 0 0.3 0.3 {}
T {Late pair} 0 1200 0 0 0.3 0.3 {}
T {M1: W 0.42, small load on the sequencer output
M2: L 0.25 on every off-state pfet, 44 nA/um leak at L 0.15, ff_hot} 60 160 0 0 0.15 0.15 {}
T {MW1, MW2: W 0.9 n, 2.7 p with a 49 fF MIM each: l falls 1.52 ns after in at tt} 260 -180 0 0 0.15 0.15 {}
T {MW3, MW4: W 0.42 n, 1.26 p with a 49 fF MIM each: both pairs rise 2.91 ns after in at tt} 580 -200 0 0 0.15 0.15 {}
T {MT3, MT1: restore the 3 ns and 1.5 ns taps, p three times n at L 0.25} 900 -180 0 0 0.15 0.15 {}
T {MEa, MEb: series pair W 0.84, twice the inverter nfet
MEc, MEd: parallel pullups W 2} 40 660 0 0 0.15 0.15 {}
T {MEe, MEf: predriver, a third of the output stage} 420 220 0 0 0.15 0.15 {}
T {MEi, MEj: W 2 n, 6 p: 0.47 ns edges into 10 gates and 50 fF at ss_cold} 560 520 0 0 0.15 0.15 {}
T {MEg, MEh: always-on gate, matches the predriver delay} 380 760 0 0 0.15 0.15 {}
T {MEk, MEl: same as the complement output} 760 1020 0 0 0.15 0.15 {}
T {MLa, MLb: series pair W 0.84, twice the inverter nfet
MLc, MLd: parallel pullups W 2} 40 1660 0 0 0.15 0.15 {}
T {MLe, MLf: predriver, a third of the output stage} 420 1220 0 0 0.15 0.15 {}
T {MLi, MLj: W 2 n, 6 p: 0.47 ns edges into 10 gates and 50 fF at ss_cold} 560 1520 0 0 0.15 0.15 {}
T {MLg, MLh: always-on gate, matches the predriver delay} 380 1760 0 0 0.15 0.15 {}
T {MLk, MLl: same as the complement output} 760 2020 0 0 0.15 0.15 {}
N 0 0 100 0 {lab=in}
N 100 -60 100 0 {lab=in}
N 100 0 100 60 {lab=in}
N 140 -30 140 0 {lab=inb}
N 140 0 140 30 {lab=inb}
N 140 0 200 0 {lab=inb}
N 200 0 260 0 {lab=inb}
N 260 -60 260 0 {lab=inb}
N 260 0 260 60 {lab=inb}
N 300 -30 300 0 {lab=w1}
N 300 0 300 30 {lab=w1}
N 300 0 340 0 {lab=w1}
N 340 0 340 30 {lab=w1}
N 340 0 420 0 {lab=w1}
N 420 -60 420 0 {lab=w1}
N 420 0 420 60 {lab=w1}
N 460 -30 460 0 {lab=w2}
N 460 0 460 30 {lab=w2}
N 460 0 500 0 {lab=w2}
N 500 0 500 30 {lab=w2}
N 500 0 580 0 {lab=w2}
N 580 -60 580 0 {lab=w2}
N 580 0 580 60 {lab=w2}
N 620 -30 620 0 {lab=w3}
N 620 0 620 30 {lab=w3}
N 620 0 660 0 {lab=w3}
N 660 0 660 30 {lab=w3}
N 660 0 740 0 {lab=w3}
N 740 -60 740 0 {lab=w3}
N 740 0 740 60 {lab=w3}
N 780 -30 780 0 {lab=w4}
N 780 0 780 30 {lab=w4}
N 780 0 820 0 {lab=w4}
N 820 0 820 30 {lab=w4}
N 820 0 900 0 {lab=w4}
N 900 -60 900 0 {lab=w4}
N 900 0 900 60 {lab=w4}
N 940 -30 940 0 {lab=d3}
N 940 0 940 30 {lab=d3}
N 940 0 1000 0 {lab=d3}
N 1080 0 1140 0 {lab=w2}
N 1140 -60 1140 0 {lab=w2}
N 1140 0 1140 60 {lab=w2}
N 1180 -30 1180 0 {lab=d1}
N 1180 0 1180 30 {lab=d1}
N 1180 0 1240 0 {lab=d1}
N 140 -90 140 -120 {lab=vdd}
N 300 -90 300 -120 {lab=vdd}
N 460 -90 460 -120 {lab=vdd}
N 620 -90 620 -120 {lab=vdd}
N 780 -90 780 -120 {lab=vdd}
N 940 -90 940 -120 {lab=vdd}
N 1180 -90 1180 -120 {lab=vdd}
N 60 -120 140 -120 {lab=vdd}
N 140 -120 300 -120 {lab=vdd}
N 300 -120 460 -120 {lab=vdd}
N 460 -120 620 -120 {lab=vdd}
N 620 -120 780 -120 {lab=vdd}
N 780 -120 940 -120 {lab=vdd}
N 940 -120 1180 -120 {lab=vdd}
N 140 90 140 120 {lab=vss}
N 300 90 300 120 {lab=vss}
N 340 90 340 120 {lab=vss}
N 460 90 460 120 {lab=vss}
N 500 90 500 120 {lab=vss}
N 620 90 620 120 {lab=vss}
N 660 90 660 120 {lab=vss}
N 780 90 780 120 {lab=vss}
N 820 90 820 120 {lab=vss}
N 940 90 940 120 {lab=vss}
N 1180 90 1180 120 {lab=vss}
N 60 120 140 120 {lab=vss}
N 140 120 300 120 {lab=vss}
N 300 120 340 120 {lab=vss}
N 340 120 460 120 {lab=vss}
N 460 120 500 120 {lab=vss}
N 500 120 620 120 {lab=vss}
N 620 120 660 120 {lab=vss}
N 660 120 780 120 {lab=vss}
N 780 120 820 120 {lab=vss}
N 820 120 940 120 {lab=vss}
N 940 120 1180 120 {lab=vss}
N 140 370 140 400 {lab=Ex}
N 300 370 300 400 {lab=Ex}
N 140 400 300 400 {lab=Ex}
N 140 400 140 430 {lab=Ex}
N 140 490 140 510 {lab=Em}
N 140 510 140 530 {lab=Em}
N 140 590 140 620 {lab=vss}
N 140 310 140 280 {lab=vdd}
N 300 310 300 280 {lab=vdd}
N 100 340 100 400 {lab=in}
N 100 400 100 460 {lab=in}
N 40 400 100 400 {lab=in}
N 220 340 260 340 {lab=d3}
N 40 560 100 560 {lab=d3}
N 300 400 360 400 {lab=Ex}
N 360 400 420 400 {lab=Ex}
N 420 340 420 400 {lab=Ex}
N 420 400 420 460 {lab=Ex}
N 460 370 460 400 {lab=Eq}
N 460 400 460 430 {lab=Eq}
N 460 310 460 280 {lab=vdd}
N 460 490 460 620 {lab=vss}
N 460 400 520 400 {lab=Eq}
N 520 400 580 400 {lab=Eq}
N 580 340 580 400 {lab=Eq}
N 580 400 580 460 {lab=Eq}
N 620 370 620 400 {lab=e_b}
N 620 400 620 430 {lab=e_b}
N 620 310 620 280 {lab=vdd}
N 620 490 620 620 {lab=vss}
N 620 400 720 400 {lab=e_b}
N 40 280 140 280 {lab=vdd}
N 140 280 300 280 {lab=vdd}
N 300 280 460 280 {lab=vdd}
N 460 280 620 280 {lab=vdd}
N 40 620 140 620 {lab=vss}
N 140 620 460 620 {lab=vss}
N 460 620 620 620 {lab=vss}
N 360 820 460 820 {lab=Ex}
N 460 820 460 850 {lab=Ex}
N 460 850 580 850 {lab=Ex}
N 460 910 580 910 {lab=Er}
N 580 910 580 960 {lab=Er}
N 580 960 620 960 {lab=Er}
N 620 960 680 960 {lab=Er}
N 680 900 680 960 {lab=Er}
N 680 960 680 1020 {lab=Er}
N 720 930 720 960 {lab=e}
N 720 960 720 990 {lab=e}
N 720 870 720 840 {lab=vdd}
N 720 1050 720 1080 {lab=vss}
N 720 960 800 960 {lab=e}
N 140 1370 140 1400 {lab=Lx}
N 300 1370 300 1400 {lab=Lx}
N 140 1400 300 1400 {lab=Lx}
N 140 1400 140 1430 {lab=Lx}
N 140 1490 140 1510 {lab=Lm}
N 140 1510 140 1530 {lab=Lm}
N 140 1590 140 1620 {lab=vss}
N 140 1310 140 1280 {lab=vdd}
N 300 1310 300 1280 {lab=vdd}
N 100 1340 100 1400 {lab=d1}
N 100 1400 100 1460 {lab=d1}
N 40 1400 100 1400 {lab=d1}
N 220 1340 260 1340 {lab=d3}
N 40 1560 100 1560 {lab=d3}
N 300 1400 360 1400 {lab=Lx}
N 360 1400 420 1400 {lab=Lx}
N 420 1340 420 1400 {lab=Lx}
N 420 1400 420 1460 {lab=Lx}
N 460 1370 460 1400 {lab=Lq}
N 460 1400 460 1430 {lab=Lq}
N 460 1310 460 1280 {lab=vdd}
N 460 1490 460 1620 {lab=vss}
N 460 1400 520 1400 {lab=Lq}
N 520 1400 580 1400 {lab=Lq}
N 580 1340 580 1400 {lab=Lq}
N 580 1400 580 1460 {lab=Lq}
N 620 1370 620 1400 {lab=l_b}
N 620 1400 620 1430 {lab=l_b}
N 620 1310 620 1280 {lab=vdd}
N 620 1490 620 1620 {lab=vss}
N 620 1400 720 1400 {lab=l_b}
N 40 1280 140 1280 {lab=vdd}
N 140 1280 300 1280 {lab=vdd}
N 300 1280 460 1280 {lab=vdd}
N 460 1280 620 1280 {lab=vdd}
N 40 1620 140 1620 {lab=vss}
N 140 1620 460 1620 {lab=vss}
N 460 1620 620 1620 {lab=vss}
N 360 1820 460 1820 {lab=Lx}
N 460 1820 460 1850 {lab=Lx}
N 460 1850 580 1850 {lab=Lx}
N 460 1910 580 1910 {lab=Lr}
N 580 1910 580 1960 {lab=Lr}
N 580 1960 620 1960 {lab=Lr}
N 620 1960 680 1960 {lab=Lr}
N 680 1900 680 1960 {lab=Lr}
N 680 1960 680 2020 {lab=Lr}
N 720 1930 720 1960 {lab=l}
N 720 1960 720 1990 {lab=l}
N 720 1870 720 1840 {lab=vdd}
N 720 2050 720 2080 {lab=vss}
N 720 1960 800 1960 {lab=l}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 800 960 0 0 {name=p2 lab=e}
C {devices/opin.sym} 720 400 0 0 {name=p3 lab=e_b}
C {devices/opin.sym} 800 1960 0 0 {name=p4 lab=l}
C {devices/opin.sym} 720 1400 0 0 {name=p5 lab=l_b}
C {devices/iopin.sym} 60 -120 2 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 120 2 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 200 0 3 0 {name=l1 lab=inb}
C {devices/lab_pin.sym} 340 0 3 0 {name=l2 lab=w1}
C {devices/lab_pin.sym} 500 0 3 0 {name=l3 lab=w2}
C {devices/lab_pin.sym} 660 0 3 0 {name=l4 lab=w3}
C {devices/lab_pin.sym} 820 0 3 0 {name=l5 lab=w4}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l6 lab=d3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l7 lab=w2}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l8 lab=d1}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1180 -60 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 140 60 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 300 60 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 460 60 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 780 60 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 940 60 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 40 400 0 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 220 340 0 0 {name=l24 lab=d3}
C {devices/lab_pin.sym} 40 560 0 0 {name=l25 lab=d3}
C {devices/lab_pin.sym} 140 510 0 1 {name=l26 lab=Em}
C {devices/lab_pin.sym} 360 400 3 0 {name=l27 lab=Ex}
C {devices/lab_pin.sym} 520 400 3 0 {name=l28 lab=Eq}
C {devices/lab_pin.sym} 40 280 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 40 620 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 140 340 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 300 340 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 140 460 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 140 560 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 460 340 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 460 460 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 620 340 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 620 460 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 360 820 0 0 {name=l39 lab=Ex}
C {devices/lab_pin.sym} 420 880 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 620 880 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 460 880 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 580 880 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 960 3 0 {name=l44 lab=Er}
C {devices/lab_pin.sym} 720 840 3 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 720 1080 1 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 900 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l49 lab=d1}
C {devices/lab_pin.sym} 220 1340 0 0 {name=l50 lab=d3}
C {devices/lab_pin.sym} 40 1560 0 0 {name=l51 lab=d3}
C {devices/lab_pin.sym} 140 1510 0 1 {name=l52 lab=Lm}
C {devices/lab_pin.sym} 360 1400 3 0 {name=l53 lab=Lx}
C {devices/lab_pin.sym} 520 1400 3 0 {name=l54 lab=Lq}
C {devices/lab_pin.sym} 40 1280 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 40 1620 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 140 1340 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 300 1340 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 140 1460 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 140 1560 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 460 1340 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 460 1460 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 620 1340 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 620 1460 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 360 1820 0 0 {name=l65 lab=Lx}
C {devices/lab_pin.sym} 420 1880 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 620 1880 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 460 1880 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 580 1880 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 620 1960 3 0 {name=l70 lab=Lr}
C {devices/lab_pin.sym} 720 1840 3 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 720 2080 1 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 720 2020 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MW1p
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
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MW1n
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 60 0 0 {name=CW1 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=MW2p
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
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MW2n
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 60 0 0 {name=CW2 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MW3p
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
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MW3n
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 60 0 0 {name=CW3 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -60 0 0 {name=MW4p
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
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=MW4n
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 60 0 0 {name=CW4 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -60 0 0 {name=MT3p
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
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=MT3n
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 -60 0 0 {name=MT1p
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=MT1n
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
C {sky130_fd_pr/pfet_01v8.sym} 120 340 0 0 {name=MEc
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
C {sky130_fd_pr/pfet_01v8.sym} 280 340 0 0 {name=MEd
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
C {sky130_fd_pr/nfet_01v8.sym} 120 460 0 0 {name=MEa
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
C {sky130_fd_pr/nfet_01v8.sym} 120 560 0 0 {name=MEb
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
C {sky130_fd_pr/pfet_01v8.sym} 440 340 0 0 {name=MEf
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
C {sky130_fd_pr/nfet_01v8.sym} 440 460 0 0 {name=MEe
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
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MEj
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
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=MEi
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
C {sky130_fd_pr/nfet_01v8.sym} 440 880 0 0 {name=MEg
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
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 1 {name=MEh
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
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=MEl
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1020 0 0 {name=MEk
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
C {sky130_fd_pr/pfet_01v8.sym} 120 1340 0 0 {name=MLc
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
C {sky130_fd_pr/pfet_01v8.sym} 280 1340 0 0 {name=MLd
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
C {sky130_fd_pr/nfet_01v8.sym} 120 1460 0 0 {name=MLa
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
C {sky130_fd_pr/nfet_01v8.sym} 120 1560 0 0 {name=MLb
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
C {sky130_fd_pr/pfet_01v8.sym} 440 1340 0 0 {name=MLf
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
C {sky130_fd_pr/nfet_01v8.sym} 440 1460 0 0 {name=MLe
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
C {sky130_fd_pr/pfet_01v8.sym} 600 1340 0 0 {name=MLj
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
C {sky130_fd_pr/nfet_01v8.sym} 600 1460 0 0 {name=MLi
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
C {sky130_fd_pr/nfet_01v8.sym} 440 1880 0 0 {name=MLg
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
C {sky130_fd_pr/pfet_01v8.sym} 600 1880 0 1 {name=MLh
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
C {sky130_fd_pr/pfet_01v8.sym} 700 1900 0 0 {name=MLl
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
C {sky130_fd_pr/nfet_01v8.sym} 700 2020 0 0 {name=MLk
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
