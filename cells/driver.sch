v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch driver} 0 -360 0 0 0.4 0.4 {}
T {One ramp sets both delays. The early pair is the tap gated by in} 0 -310 0 0 0.25 0.25 {}
T {Delay} 0 -220 0 0 0.3 0.3 {}
T {Early pair} 0 200 0 0 0.3 0.3 {}
T {Late pair} 0 1200 0 0 0.3 0.3 {}
T {MDn: W 0.42 L 1, ramp falls to the MR threshold 3 ns after in rises
MDp: W 3 L 0.5, ramp rises to it in half that time after in falls
CD: 6.5 x 6.5 um MIM, 85 fF, both delays with MDn and MDp
MRn, MRp: W 2 n, 6 p, wide so tap stays sharp on a slow ramp} 440 -200 0 0 0.15 0.15 {}
T {MEa, MEb: series pair W 1.2, MEa on top because tap arrives last
MEc, MEd: parallel pullups W 1.5} 40 660 0 0 0.15 0.15 {}
T {MEe, MEf: predriver, a third of the output stage} 420 220 0 0 0.15 0.15 {}
T {MEi, MEj: W 2 n, 6 p: 0.46 ns edges into 10 gates and 50 fF at ss_cold
L 0.25 on every off-state pfet, 44 nA/um leak at L 0.15, ff_hot} 560 520 0 0 0.15 0.15 {}
T {MEg, MEh: always-on gate, matches the predriver delay} 380 760 0 0 0.15 0.15 {}
T {MEk, MEl: same as the complement output} 760 1020 0 0 0.15 0.15 {}
T {MLe, MLf: W 1.4 n, 4.2 p, twice the early predriver: tap is a slower edge than Ex} 420 1220 0 0 0.15 0.15 {}
T {MLi, MLj: same as the early outputs} 560 1520 0 0 0.15 0.15 {}
T {MLg, MLh: always-on gate, matches the predriver delay} 380 1760 0 0 0.15 0.15 {}
T {MLk, MLl: same as the early outputs} 760 2020 0 0 0.15 0.15 {}
N 0 0 100 0 {lab=in}
N 100 -60 100 0 {lab=in}
N 100 0 100 60 {lab=in}
N 140 -30 140 0 {lab=ramp}
N 140 0 140 30 {lab=ramp}
N 140 0 180 0 {lab=ramp}
N 180 0 220 0 {lab=ramp}
N 220 0 220 30 {lab=ramp}
N 220 90 220 120 {lab=vss}
N 220 0 280 0 {lab=ramp}
N 280 -60 280 0 {lab=ramp}
N 280 0 280 60 {lab=ramp}
N 320 -30 320 0 {lab=tap}
N 320 0 320 30 {lab=tap}
N 320 0 400 0 {lab=tap}
N 140 -90 140 -120 {lab=vdd}
N 320 -90 320 -120 {lab=vdd}
N 60 -120 140 -120 {lab=vdd}
N 140 -120 320 -120 {lab=vdd}
N 140 90 140 120 {lab=vss}
N 320 90 320 120 {lab=vss}
N 60 120 140 120 {lab=vss}
N 140 120 220 120 {lab=vss}
N 220 120 320 120 {lab=vss}
N 140 370 140 400 {lab=Ex}
N 300 370 300 400 {lab=Ex}
N 140 400 300 400 {lab=Ex}
N 140 400 140 430 {lab=Ex}
N 140 490 140 510 {lab=Em}
N 140 510 140 530 {lab=Em}
N 140 590 140 620 {lab=vss}
N 140 310 140 280 {lab=vdd}
N 300 310 300 280 {lab=vdd}
N 100 340 100 400 {lab=tap}
N 100 400 100 460 {lab=tap}
N 40 400 100 400 {lab=tap}
N 220 340 260 340 {lab=in}
N 40 560 100 560 {lab=in}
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
N 360 1400 420 1400 {lab=tap}
N 420 1340 420 1400 {lab=tap}
N 420 1400 420 1460 {lab=tap}
N 460 1370 460 1400 {lab=Lq}
N 460 1400 460 1430 {lab=Lq}
N 460 1310 460 1280 {lab=vdd}
N 460 1490 460 1620 {lab=vss}
N 460 1400 520 1400 {lab=Lq}
N 520 1400 580 1400 {lab=Lq}
N 580 1340 580 1400 {lab=Lq}
N 580 1400 580 1460 {lab=Lq}
N 620 1370 620 1400 {lab=l}
N 620 1400 620 1430 {lab=l}
N 620 1310 620 1280 {lab=vdd}
N 620 1490 620 1620 {lab=vss}
N 620 1400 720 1400 {lab=l}
N 380 1280 460 1280 {lab=vdd}
N 460 1280 620 1280 {lab=vdd}
N 380 1620 460 1620 {lab=vss}
N 460 1620 620 1620 {lab=vss}
N 360 1820 460 1820 {lab=tap}
N 460 1820 460 1850 {lab=tap}
N 460 1850 580 1850 {lab=tap}
N 460 1910 580 1910 {lab=Lr}
N 580 1910 580 1960 {lab=Lr}
N 580 1960 620 1960 {lab=Lr}
N 620 1960 680 1960 {lab=Lr}
N 680 1900 680 1960 {lab=Lr}
N 680 1960 680 2020 {lab=Lr}
N 720 1930 720 1960 {lab=l_b}
N 720 1960 720 1990 {lab=l_b}
N 720 1870 720 1840 {lab=vdd}
N 720 2050 720 2080 {lab=vss}
N 720 1960 800 1960 {lab=l_b}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 800 960 0 0 {name=p2 lab=e}
C {devices/opin.sym} 720 400 0 0 {name=p3 lab=e_b}
C {devices/opin.sym} 720 1400 0 0 {name=p4 lab=l}
C {devices/opin.sym} 800 1960 0 0 {name=p5 lab=l_b}
C {devices/iopin.sym} 60 -120 2 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 120 2 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 180 0 3 0 {name=l1 lab=ramp}
C {devices/lab_pin.sym} 400 0 0 1 {name=l2 lab=tap}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 140 60 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 40 400 0 0 {name=l7 lab=tap}
C {devices/lab_pin.sym} 220 340 0 0 {name=l8 lab=in}
C {devices/lab_pin.sym} 40 560 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 140 510 0 1 {name=l10 lab=Em}
C {devices/lab_pin.sym} 360 400 3 0 {name=l11 lab=Ex}
C {devices/lab_pin.sym} 520 400 3 0 {name=l12 lab=Eq}
C {devices/lab_pin.sym} 40 280 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 40 620 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 140 340 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 300 340 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 140 460 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 140 560 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 460 340 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 460 460 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 340 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 460 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 360 820 0 0 {name=l23 lab=Ex}
C {devices/lab_pin.sym} 420 880 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 620 880 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 460 880 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 580 880 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 960 3 0 {name=l28 lab=Er}
C {devices/lab_pin.sym} 720 840 3 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 720 1080 1 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 720 900 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l33 lab=tap}
C {devices/lab_pin.sym} 520 1400 3 0 {name=l34 lab=Lq}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 380 1620 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 460 1340 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 460 1460 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 1340 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 620 1460 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 360 1820 0 0 {name=l41 lab=tap}
C {devices/lab_pin.sym} 420 1880 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 620 1880 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 460 1880 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 580 1880 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 620 1960 3 0 {name=l46 lab=Lr}
C {devices/lab_pin.sym} 720 1840 3 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 720 2080 1 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 720 2020 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=MDp
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MDn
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 60 0 0 {name=CD model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MRp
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
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MRn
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
C {sky130_fd_pr/pfet_01v8.sym} 120 340 0 0 {name=MEc
W=1.5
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
W=1.5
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
W=1.2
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
W=1.2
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
C {sky130_fd_pr/pfet_01v8.sym} 440 1340 0 0 {name=MLf
W=4.2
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
