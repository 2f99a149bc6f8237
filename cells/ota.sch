v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage fully differential OTA} 0 -260 0 0 0.4 0.4 {}
T {Written by tools/schematics/ota.py; change it there, not here} 0 -220 0 0 0.25 0.25 {}
T {Second-stage sources take the CMFB control vc; the first stage keeps its own common mode through the sense pair Ms1, Ms2} 0 -195 0 0 0.25 0.25 {}
T {vref is the gate voltage that M7 needs with its drain at vcm, from the servoed copy M6rp, M6rn, M7r} 0 -170 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -70 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 -10 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -200 20 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -200 50 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -200 80 0 0 {name=p9 lab=pd_b}
C {devices/ipin.sym} -200 110 0 0 {name=p10 lab=vc}
C {devices/opin.sym} -200 140 0 0 {name=p11 lab=vref}
C {devices/ipin.sym} -200 170 0 0 {name=p12 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=Mb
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
C {devices/lab_pin.sym} 120 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 120 230 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 120 200 0 1 {name=l4 lab=vdd}
T {Mb: W 8 L 1, LVT: 10 uA diode, pin 1.1 V at tt for the bias sink} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=Mt
W=16
L=1
nf=2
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
C {devices/lab_pin.sym} 640 170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 640 230 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 640 200 0 1 {name=l8 lab=vdd}
T {Mt: W 16 L 1, LVT: tail 20 uA, twice the diode} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 200 0 0 {name=M1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l11 lab=d1p}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l12 lab=vdd}
T {M1: W 32 L 2: gm 0.12 mS for 10 MHz; L 2 and body on vdd for gain at ff_hot} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 200 0 0 {name=M2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l15 lab=d1n}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l16 lab=vdd}
T {M2: W 32 L 2: matched to M1} 1620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M3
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
C {devices/lab_pin.sym} 120 470 0 1 {name=l17 lab=d1p}
C {devices/lab_pin.sym} 80 500 0 0 {name=l18 lab=vb3}
C {devices/lab_pin.sym} 120 530 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l20 lab=vss}
T {M3: W 2 L 4: long load, gds 0.4 of M1} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=M4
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
C {devices/lab_pin.sym} 640 470 0 1 {name=l21 lab=d1n}
C {devices/lab_pin.sym} 600 500 0 0 {name=l22 lab=vb3}
C {devices/lab_pin.sym} 640 530 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 640 500 0 1 {name=l24 lab=vss}
T {M4: W 2 L 4: matched to M3} 580 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 500 0 0 {name=Ms1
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
C {devices/lab_pin.sym} 1160 470 0 1 {name=l25 lab=cs}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l26 lab=d1p}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l28 lab=vss}
T {Ms1: W 2 L 2: M6 at 1/26 in 1 um fingers, senses the first-stage common mode} 1100 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 500 0 0 {name=Ms2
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
C {devices/lab_pin.sym} 1680 470 0 1 {name=l29 lab=cs}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l30 lab=d1n}
C {devices/lab_pin.sym} 1680 530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1680 500 0 1 {name=l32 lab=vss}
T {Ms2: W 2 L 2: matched to Ms1} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 500 0 0 {name=Mpd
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
C {devices/lab_pin.sym} 2200 470 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2160 500 0 0 {name=l34 lab=cs}
C {devices/lab_pin.sym} 2200 530 0 1 {name=l35 lab=cs}
C {devices/lab_pin.sym} 2200 500 0 1 {name=l36 lab=vdd}
T {Mpd: W 4 L 1: sense diode} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=Mpm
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
C {devices/lab_pin.sym} 2720 470 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l38 lab=cs}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l39 lab=vb3}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l40 lab=vdd}
T {Mpm: W 4 L 1: mirrors the sense current into M3d} 2660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M3d
W=1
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
C {devices/lab_pin.sym} 120 770 0 1 {name=l41 lab=vb3}
C {devices/lab_pin.sym} 80 800 0 0 {name=l42 lab=vb3}
C {devices/lab_pin.sym} 120 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 120 800 0 1 {name=l44 lab=vss}
T {M3d: W 1 L 4: half of M3, load gate bias} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=M6rp
W=8
L=2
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
C {devices/lab_pin.sym} 120 1070 0 1 {name=l45 lab=dr}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l46 lab=d1p}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l48 lab=vss}
T {M6rp: W 8 L 2: half of M6 at 4/13 in 1 um fingers, gate on d1p} 60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=M6rn
W=8
L=2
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
C {devices/lab_pin.sym} 640 1070 0 1 {name=l49 lab=dr}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l50 lab=d1n}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l52 lab=vss}
T {M6rn: W 8 L 2: other half, gate on d1n} 580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1100 0 0 {name=M7r
W=16
L=1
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
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l54 lab=vref}
C {devices/lab_pin.sym} 1160 1130 0 1 {name=l55 lab=dr}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=l56 lab=vdd}
T {M7r: W 16 L 1: M7 at 4/13 in 4 um fingers, 18 uA; its gate is vref} 1100 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1100 0 0 {name=Mvt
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
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1640 1100 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l59 lab=vt}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l60 lab=vdd}
T {Mvt: W 1 L 1, LVT: servo tail 1.25 uA} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 1100 0 0 {name=Mv1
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
C {devices/lab_pin.sym} 2200 1070 0 1 {name=l61 lab=vt}
C {devices/lab_pin.sym} 2160 1100 0 0 {name=l62 lab=dr}
C {devices/lab_pin.sym} 2200 1130 0 1 {name=l63 lab=vm}
C {devices/lab_pin.sym} 2200 1100 0 1 {name=l64 lab=vdd}
T {Mv1: W 2 L 1, LVT: servo pair, LVT for headroom at ss_cold} 2140 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1100 0 0 {name=Mv2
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
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l65 lab=vt}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l67 lab=vref}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l68 lab=vdd}
T {Mv2: W 2 L 1, LVT: matched to Mv1} 2660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=Mv3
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
C {devices/lab_pin.sym} 120 1370 0 1 {name=l69 lab=vm}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l70 lab=vm}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l72 lab=vss}
T {Mv3: W 1 L 2: servo mirror} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=Mv4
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
C {devices/lab_pin.sym} 640 1370 0 1 {name=l73 lab=vref}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l74 lab=vm}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l76 lab=vss}
T {Mv4: W 1 L 2: matched to Mv3} 580 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1400 0 0 {name=Ccr model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=l77 lab=vref}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=l78 lab=dr}
T {Ccr: W=L 16: 0.5 pF Miller across M7r, servo loop 3 MHz and 80 deg} 1100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1700 0 0 {name=M6p
W=52
L=2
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
C {devices/lab_pin.sym} 120 1670 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l80 lab=d1p}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l82 lab=vss}
T {M6p: W 52 L 2: 58 uA, gm 0.74 mS for the 7 pF clear load; L 2 for gain} 60 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1700 0 0 {name=M6n
W=52
L=2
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
C {devices/lab_pin.sym} 640 1670 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 600 1700 0 0 {name=l84 lab=d1n}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 640 1700 0 1 {name=l86 lab=vss}
T {M6n: W 52 L 2: matched to M6p} 580 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1700 0 0 {name=M7p
W=52
L=1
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
C {devices/lab_pin.sym} 1160 1670 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l88 lab=vc}
C {devices/lab_pin.sym} 1160 1730 0 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} 1160 1700 0 1 {name=l90 lab=vdd}
T {M7p: W 52 L 1: 58 uA source in 4 um fingers, vc from the CMFB} 1100 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1700 0 0 {name=M7n
W=52
L=1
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
C {devices/lab_pin.sym} 1680 1670 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1640 1700 0 0 {name=l92 lab=vc}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l93 lab=outn}
C {devices/lab_pin.sym} 1680 1700 0 1 {name=l94 lab=vdd}
T {M7n: W 52 L 1: matched to M7p} 1620 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 2000 0 0 {name=Rzp
L=18.0
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 100 1970 0 1 {name=l95 lab=d1p}
C {devices/lab_pin.sym} 100 2030 0 1 {name=l96 lab=zp}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l97 lab=vss}
T {Rzp: L 18.0: about 9.5 kOhm, LHP zero near the second pole} 60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 2000 0 0 {name=Rzn
L=18.0
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l98 lab=d1n}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l99 lab=zn}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l100 lab=vss}
T {Rzn: L 18.0: matched to Rzp} 580 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 2000 0 0 {name=Ccp model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1970 0 1 {name=l101 lab=zp}
C {devices/lab_pin.sym} 1140 2030 0 1 {name=l102 lab=outp}
T {Ccp: W=L 27: Cc about 1.5 pF for 10 MHz; bottom plate on the output} 1100 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 2000 0 0 {name=Ccn model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1970 0 1 {name=l103 lab=zn}
C {devices/lab_pin.sym} 1660 2030 0 1 {name=l104 lab=outn}
T {Ccn: W=L 27: matched to Ccp} 1620 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 2180 2000 0 0 {name=Cbp
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2180 1970 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 2180 2030 0 1 {name=l106 lab=vss}
T {Cbp: Cc bottom plate and output wiring} 2140 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 2000 0 0 {name=Cbn
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 1970 0 1 {name=l107 lab=outn}
C {devices/lab_pin.sym} 2700 2030 0 1 {name=l108 lab=vss}
T {Cbn: Cc bottom plate and output wiring} 2660 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2300 0 0 {name=Mx1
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
C {devices/lab_pin.sym} 120 2270 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l110 lab=pd_b}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l111 lab=ibias}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l112 lab=vdd}
T {Mx1: W 0.42 L 0.5: pd pulls ibias to vdd} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2300 0 0 {name=Mx2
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
C {devices/lab_pin.sym} 640 2270 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 600 2300 0 0 {name=l114 lab=pd_b}
C {devices/lab_pin.sym} 640 2330 0 1 {name=l115 lab=cs}
C {devices/lab_pin.sym} 640 2300 0 1 {name=l116 lab=vdd}
T {Mx2: W 0.42 L 0.5: pd pulls cs to vdd} 580 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2300 0 0 {name=Mx3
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
C {devices/lab_pin.sym} 1160 2270 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l118 lab=pd_b}
C {devices/lab_pin.sym} 1160 2330 0 1 {name=l119 lab=vref}
C {devices/lab_pin.sym} 1160 2300 0 1 {name=l120 lab=vdd}
T {Mx3: W 0.42 L 0.5: pd pulls vref to vdd} 1100 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2600 0 0 {name=Mx4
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
C {devices/lab_pin.sym} 120 2570 0 1 {name=l121 lab=vb3}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l122 lab=pd}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l124 lab=vss}
T {Mx4: W 0.42 L 0.5: pd pulls vb3 low, small for leakage} 60 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2600 0 0 {name=Mx5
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
C {devices/lab_pin.sym} 640 2570 0 1 {name=l125 lab=d1p}
C {devices/lab_pin.sym} 600 2600 0 0 {name=l126 lab=pd}
C {devices/lab_pin.sym} 640 2630 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 640 2600 0 1 {name=l128 lab=vss}
T {Mx5: W 0.42 L 0.5: pd pulls d1p low, small for leakage} 580 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2600 0 0 {name=Mx6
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
C {devices/lab_pin.sym} 1160 2570 0 1 {name=l129 lab=d1n}
C {devices/lab_pin.sym} 1120 2600 0 0 {name=l130 lab=pd}
C {devices/lab_pin.sym} 1160 2630 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1160 2600 0 1 {name=l132 lab=vss}
T {Mx6: W 0.42 L 0.5: pd pulls d1n low, small for leakage} 1100 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2600 0 0 {name=Mx7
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
C {devices/lab_pin.sym} 1680 2570 0 1 {name=l133 lab=inp}
C {devices/lab_pin.sym} 1640 2600 0 0 {name=l134 lab=pd}
C {devices/lab_pin.sym} 1680 2630 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1680 2600 0 1 {name=l136 lab=vss}
T {Mx7: W 0.42 L 0.5: pd pulls inp low, small for leakage} 1620 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2600 0 0 {name=Mx8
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
C {devices/lab_pin.sym} 2200 2570 0 1 {name=l137 lab=inn}
C {devices/lab_pin.sym} 2160 2600 0 0 {name=l138 lab=pd}
C {devices/lab_pin.sym} 2200 2630 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2200 2600 0 1 {name=l140 lab=vss}
T {Mx8: W 0.42 L 0.5: pd pulls inn low, small for leakage} 2140 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2600 0 0 {name=Mx9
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
C {devices/lab_pin.sym} 2720 2570 0 1 {name=l141 lab=outp}
C {devices/lab_pin.sym} 2680 2600 0 0 {name=l142 lab=pd}
C {devices/lab_pin.sym} 2720 2630 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2720 2600 0 1 {name=l144 lab=vss}
T {Mx9: W 0.42 L 0.5: pd pulls outp low, small for leakage} 2660 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2900 0 0 {name=Mx10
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
C {devices/lab_pin.sym} 120 2870 0 1 {name=l145 lab=outn}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l146 lab=pd}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 120 2900 0 1 {name=l148 lab=vss}
T {Mx10: W 0.42 L 0.5: pd pulls outn low, small for leakage} 60 2950 0 0 0.2 0.2 {}
