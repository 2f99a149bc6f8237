v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage fully differential OTA} -100 -700 0 0 0.5 0.5 {}
T {The first stage holds its own common mode through Ms1, Ms2 and the mirror to its loads. The CMFB drives the second-stage sources through vc.} -100 -640 0 0 0.25 0.25 {}
T {vref is the gate voltage that M7 needs with its drain at vcm, from the servoed copy M6rp, M6rn, M7r of the output branch.} -100 -610 0 0 0.25 0.25 {}
T {Bias} -100 -560 0 0 0.3 0.3 {}
T {First stage and its common-mode loop} 240 -560 0 0 0.3 0.3 {}
T {Second stage and compensation} 1020 -560 0 0 0.3 0.3 {}
T {vref branch and its servo} 1780 -560 0 0 0.3 0.3 {}
T {Power-down} -100 660 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 520 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 640 -300 0 1 {name=p4 lab=inn}
C {devices/opin.sym} 1290 -100 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 1350 -20 0 1 {name=p6 lab=outn}
C {devices/iopin.sym} 20 -340 1 0 {name=p7 lab=ibias}
C {devices/ipin.sym} 680 800 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -20 800 0 0 {name=p9 lab=pd_b}
C {devices/ipin.sym} 1160 -440 0 0 {name=p10 lab=vc}
C {devices/opin.sym} 2500 -200 0 0 {name=p11 lab=vref}
C {devices/ipin.sym} 2520 -300 0 1 {name=p12 lab=vcm}
N -100 -520 20 -520 {lab=vdd}
N 20 -520 420 -520 {lab=vdd}
N 420 -520 720 -520 {lab=vdd}
N 720 -520 880 -520 {lab=vdd}
N 880 -520 1200 -520 {lab=vdd}
N 1200 -520 1440 -520 {lab=vdd}
N 1440 -520 1920 -520 {lab=vdd}
N 1920 -520 2300 -520 {lab=vdd}
N -100 520 300 520 {lab=vss}
N 300 520 420 520 {lab=vss}
N 420 520 540 520 {lab=vss}
N 540 520 880 520 {lab=vss}
N 880 520 1200 520 {lab=vss}
N 1200 520 1440 520 {lab=vss}
N 1440 520 1920 520 {lab=vss}
N 1920 520 2000 520 {lab=vss}
N 2000 520 2180 520 {lab=vss}
N 2180 520 2420 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=Mb
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l1 lab=vdd}
N 20 -470 20 -520 {lab=vdd}
N 20 -410 20 -380 {lab=ibias}
N 20 -380 20 -340 {lab=ibias}
N 20 -380 -40 -380 {lab=ibias}
N -40 -380 -40 -440 {lab=ibias}
N -40 -440 -20 -440 {lab=ibias}
T {Mb: W 8 L 1, LVT: 10 uA diode,
the pin sits at 1.1 V at tt,
which leaves the bias sink headroom} -100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -440 0 0 {name=Mt
W=64
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l3 lab=vdd}
N 420 -470 420 -520 {lab=vdd}
N 420 -410 420 -360 {lab=tail}
N 300 -360 420 -360 {lab=tail}
N 420 -360 540 -360 {lab=tail}
T {Mt: W 64 L 1 nf 8, LVT:
tail 80 uA, eight Mb fingers} 440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -300 0 0 {name=M1
W=36.8
L=1.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l4 lab=vdd}
N 200 -300 260 -300 {lab=inp}
N 300 -330 300 -360 {lab=tail}
T {M1: W 36.8 L 1.15, LVT: 40 uA,
gm for 6 MHz with the 7 pF Cc,
small gate for the bus; body on vdd} 130 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -300 0 1 {name=M2
W=36.8
L=1.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l5 lab=vdd}
N 580 -300 640 -300 {lab=inn}
N 540 -330 540 -360 {lab=tail}
T {M2: matched to M1} 580 -260 0 0 0.2 0.2 {}
N 300 -270 300 30 {lab=d1p}
N 300 30 300 100 {lab=d1p}
N 540 -270 540 30 {lab=d1n}
N 540 30 540 100 {lab=d1n}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=d1p}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 lab=d1n}
C {sky130_fd_pr/nfet_01v8.sym} 280 130 0 0 {name=M3
W=12
L=6
nf=8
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
C {devices/lab_pin.sym} 260 130 0 0 {name=l8 lab=vb3}
C {devices/lab_pin.sym} 300 130 0 1 {name=l9 lab=vss}
N 300 160 300 520 {lab=vss}
T {M3: W 12 L 6 nf 8: 40 uA,
large area for low 1/f noise} 130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 130 0 1 {name=M4
W=12
L=6
nf=8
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
C {devices/lab_pin.sym} 580 130 0 1 {name=l10 lab=vb3}
C {devices/lab_pin.sym} 540 130 0 0 {name=l11 lab=vss}
N 540 160 540 520 {lab=vss}
T {M4: matched to M3} 580 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 30 0 0 {name=Ms1
W=2
L=2
nf=2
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
C {devices/lab_pin.sym} 360 30 0 1 {name=l12 lab=vss}
N 300 30 320 30 {lab=d1p}
C {sky130_fd_pr/nfet_01v8.sym} 500 30 0 1 {name=Ms2
W=2
L=2
nf=2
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
C {devices/lab_pin.sym} 480 30 0 0 {name=l13 lab=vss}
N 520 30 540 30 {lab=d1n}
N 360 0 360 -20 {lab=cs}
N 480 0 480 -20 {lab=cs}
N 360 -20 480 -20 {lab=cs}
N 480 -20 720 -20 {lab=cs}
N 360 60 360 80 {lab=vss}
N 480 60 480 80 {lab=vss}
N 360 80 420 80 {lab=vss}
N 420 80 480 80 {lab=vss}
N 420 80 420 520 {lab=vss}
T {Ms1, Ms2: W 2 L 2 nf 2:
M6 carries 35 times their current,
sense the first-stage
common mode} 330 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=Mpd
W=4
L=1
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
C {devices/lab_pin.sym} 720 -440 0 1 {name=l14 lab=vdd}
N 720 -470 720 -520 {lab=vdd}
N 720 -410 720 -380 {lab=cs}
N 720 -380 660 -380 {lab=cs}
N 660 -380 660 -440 {lab=cs}
N 660 -440 680 -440 {lab=cs}
N 720 -380 720 -20 {lab=cs}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l15 lab=cs}
T {Mpd: W 4 L 1: sense diode} 600 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -440 0 0 {name=Mpm
W=4
L=1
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
C {devices/lab_pin.sym} 880 -440 0 1 {name=l16 lab=vdd}
N 880 -470 880 -520 {lab=vdd}
N 720 -380 800 -380 {lab=cs}
N 800 -380 800 -440 {lab=cs}
N 800 -440 840 -440 {lab=cs}
N 880 -410 880 70 {lab=vb3}
N 880 70 880 100 {lab=vb3}
T {Mpm: W 4 L 1: mirrors
the sense current into M3d} 900 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 130 0 0 {name=M3d
W=1.5
L=6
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
C {devices/lab_pin.sym} 880 130 0 1 {name=l17 lab=vss}
N 840 130 820 130 {lab=vb3}
N 820 130 820 70 {lab=vb3}
N 820 70 880 70 {lab=vb3}
N 880 160 880 520 {lab=vss}
C {devices/lab_pin.sym} 880 70 0 1 {name=l18 lab=vb3}
T {M3d: W 1.5 L 6: one M3 finger,
the loads' gate bias} 900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -440 0 0 {name=M7p
W=104
L=2
nf=13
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
C {devices/lab_pin.sym} 1200 -440 0 1 {name=l19 lab=vdd}
N 1200 -470 1200 -520 {lab=vdd}
N 1200 -410 1200 -100 {lab=outp}
N 1200 -100 1200 100 {lab=outp}
N 1200 -100 1290 -100 {lab=outp}
T {M7p: W 104 L 2 nf 13: 78 uA
source in 8 um fingers, L 2
for gain, vc from the CMFB} 1220 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 130 0 0 {name=M6p
W=78
L=3
nf=52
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
C {devices/lab_pin.sym} 1160 130 0 0 {name=l20 lab=d1p}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l21 lab=vss}
N 1200 160 1200 520 {lab=vss}
T {M6p: W 78 L 3 nf 52: 78 uA,
gm 0.96 mS for the 7 pF
clear load; L 3 for gain
with the fast corner's
bias at 85 C and 1.71 V} 1220 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 -250 0 0 {name=Rzp
L=3.0
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l22 lab=vss}
N 1060 -280 1060 -320 {lab=d1p}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l23 lab=d1p}
N 1060 -220 1060 -180 {lab=zp}
T {Rzp: L 3: about 1.9 kOhm,
LHP zero near the
second pole; shorter
freezes less noise} 900 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -150 0 0 {name=Ccp model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1060 -120 1060 -100 {lab=outp}
N 1060 -100 1200 -100 {lab=outp}
T {Ccp: W=L 30, 4 units: Cc about
7.2 pF, the kT/Cc of the
sampled noise; bottom
plate on the output} 900 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -440 0 1 {name=M7n
W=104
L=2
nf=13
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
C {devices/lab_pin.sym} 1480 -440 0 1 {name=l24 lab=vc}
C {devices/lab_pin.sym} 1440 -440 0 0 {name=l25 lab=vdd}
N 1440 -470 1440 -520 {lab=vdd}
N 1440 -410 1440 -100 {lab=outn}
N 1440 -100 1440 -20 {lab=outn}
N 1440 -20 1440 100 {lab=outn}
N 1350 -20 1440 -20 {lab=outn}
T {M7n: matched to M7p} 1480 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 130 0 1 {name=M6n
W=78
L=3
nf=52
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
C {devices/lab_pin.sym} 1480 130 0 1 {name=l26 lab=d1n}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l27 lab=vss}
N 1440 160 1440 520 {lab=vss}
T {M6n: matched to M6p} 1480 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1580 -250 0 1 {name=Rzn
L=3.0
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1600 -250 0 1 {name=l28 lab=vss}
N 1580 -280 1580 -320 {lab=d1n}
C {devices/lab_pin.sym} 1580 -320 0 1 {name=l29 lab=d1n}
N 1580 -220 1580 -180 {lab=zn}
T {Rzn: matched to Rzp} 1620 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -150 0 0 {name=Ccn model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1580 -120 1580 -100 {lab=outn}
N 1440 -100 1580 -100 {lab=outn}
T {Ccn: matched to Ccp} 1620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -440 0 0 {name=M7r
W=32
L=2
nf=4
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
C {devices/lab_pin.sym} 1920 -440 0 1 {name=l30 lab=vdd}
N 1920 -470 1920 -520 {lab=vdd}
N 1800 -440 1880 -440 {lab=vref}
N 1800 -440 1800 -200 {lab=vref}
N 1800 -200 1800 -180 {lab=vref}
N 1920 -410 1920 -300 {lab=dr}
N 1920 -300 1920 -100 {lab=dr}
N 1920 -100 1920 70 {lab=dr}
N 1920 70 1920 100 {lab=dr}
T {M7r: W 32 L 2 nf 4: M7 at
4/13 in 8 um fingers, 24 uA;
its gate is vref} 1940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -150 0 0 {name=Ccr model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1800 -120 1800 -100 {lab=dr}
N 1800 -100 1920 -100 {lab=dr}
T {Ccr: W=L 16: 0.5 pF Miller
across M7r, servo loop
3 MHz and 80 deg} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 130 0 0 {name=M6rp
W=12
L=3
nf=8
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
C {devices/lab_pin.sym} 1880 130 0 0 {name=l31 lab=d1p}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l32 lab=vss}
N 1920 160 1920 520 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 130 0 1 {name=M6rn
W=12
L=3
nf=8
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
C {devices/lab_pin.sym} 2040 130 0 1 {name=l33 lab=d1n}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l34 lab=vss}
N 2000 160 2000 520 {lab=vss}
N 2000 100 2000 70 {lab=dr}
N 1920 70 2000 70 {lab=dr}
T {M6rp, M6rn: W 12 L 3 nf 8 each:
M6 at 4/13 in 1.5 um fingers,
one half on each side} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -440 0 0 {name=Mvt
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -440 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 2300 -440 0 1 {name=l36 lab=vdd}
N 2300 -470 2300 -520 {lab=vdd}
N 2300 -410 2300 -360 {lab=vt}
N 2180 -360 2300 -360 {lab=vt}
N 2300 -360 2420 -360 {lab=vt}
T {Mvt: W 1 L 1, LVT:
servo tail 1.25 uA} 2320 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -300 0 0 {name=Mv1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -300 0 1 {name=l37 lab=vdd}
N 2180 -330 2180 -360 {lab=vt}
N 1920 -300 2140 -300 {lab=dr}
N 2180 -270 2180 70 {lab=vm}
N 2180 70 2180 100 {lab=vm}
T {Mv1, Mv2: W 2 L 1, LVT:
servo pair, LVT for
headroom at ss_cold} 2020 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -300 0 1 {name=Mv2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l38 lab=vdd}
N 2420 -330 2420 -360 {lab=vt}
N 2460 -300 2520 -300 {lab=vcm}
N 2420 -270 2420 -200 {lab=vref}
N 2420 -200 2420 100 {lab=vref}
N 1800 -200 2420 -200 {lab=vref}
N 2420 -200 2500 -200 {lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 2200 130 0 1 {name=Mv3
W=1
L=2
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
C {devices/lab_pin.sym} 2180 130 0 0 {name=l39 lab=vss}
N 2180 160 2180 520 {lab=vss}
N 2180 70 2240 70 {lab=vm}
N 2240 70 2240 130 {lab=vm}
N 2220 130 2240 130 {lab=vm}
N 2240 130 2380 130 {lab=vm}
T {Mv3, Mv4: W 1 L 2:
servo mirror} 2240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 130 0 0 {name=Mv4
W=1
L=2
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
C {devices/lab_pin.sym} 2420 130 0 1 {name=l40 lab=vss}
N 2420 160 2420 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mx1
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=Mx2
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
C {devices/lab_pin.sym} 180 800 0 0 {name=l44 lab=pd_b}
C {devices/lab_pin.sym} 220 770 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 220 830 0 1 {name=l47 lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mx3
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
C {devices/lab_pin.sym} 380 800 0 0 {name=l48 lab=pd_b}
C {devices/lab_pin.sym} 420 770 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l51 lab=vref}
T {Mx1 to Mx3: W 0.42 L 0.5:
pd pulls ibias, cs and vref
to vdd, L 0.5 for leakage} -60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mx4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 770 0 1 {name=l52 lab=vb3}
C {devices/lab_pin.sym} 720 800 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 830 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Mx5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 800 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} 920 770 0 1 {name=l56 lab=d1p}
C {devices/lab_pin.sym} 920 800 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 830 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=Mx6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l60 lab=d1n}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=Mx7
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l63 lab=pd}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l64 lab=inp}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Mx8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l67 lab=pd}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l68 lab=inn}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=Mx9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l71 lab=pd}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l72 lab=outp}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=Mx10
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l75 lab=pd}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l76 lab=outn}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l78 lab=vss}
T {Mx4 to Mx10: W 0.42 L 0.5: pd pulls vb3, d1p, d1n, the inputs
and the outputs low, small for leakage} 640 880 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 420 -360 0 0 {name=l79 lab=tail}
C {devices/lab_wire.sym} 1060 -180 0 0 {name=l80 lab=zp}
C {devices/lab_wire.sym} 1580 -180 0 0 {name=l81 lab=zn}
C {devices/lab_wire.sym} 1920 -100 0 0 {name=l82 lab=dr}
C {devices/lab_wire.sym} 2300 -360 0 0 {name=l83 lab=vt}
C {devices/lab_wire.sym} 2240 70 0 0 {name=l84 lab=vm}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=Mx11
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
C {devices/lab_pin.sym} 2080 800 0 0 {name=l85 lab=pd_b}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l88 lab=dr}
T {Mx11: W 0.42 L 0.5: pd pulls dr
to vdd and turns Mv1 off, or the servo
sinks what Mx3 feeds vref} 2040 880 0 0 0.2 0.2 {}
