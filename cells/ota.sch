v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage fully differential OTA} 0 -260 0 0 0.4 0.4 {}
T {Second-stage sources take the CMFB control vc; the first stage keeps its own common mode through the sense pair Ms1, Ms2} 0 -220 0 0 0.25 0.25 {}
T {vref is the gate voltage vc needs at nominal current, for the CMFB refresh} 0 -195 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -100 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -70 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -10 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 20 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 50 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 80 0 0 {name=p9 lab=pd_b}
C {devices/ipin.sym} -400 110 0 0 {name=p10 lab=vc}
C {devices/opin.sym} -400 140 0 0 {name=p11 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=Mb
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {W 8 L 1, LVT: 10 uA diode, pin 1.1 V at tt for the bias sink} 150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 100 0 0 {name=Mt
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
C {devices/lab_pin.sym} 480 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 480 130 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 lab=vdd}
T {W 16 L 1, LVT: tail 20 uA, twice the diode} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 100 0 0 {name=M1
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
C {devices/lab_pin.sym} 840 70 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 840 130 0 1 {name=l11 lab=d1p}
C {devices/lab_pin.sym} 840 100 0 1 {name=l12 lab=vdd}
T {W 32 L 2: gm 0.12 mS for 10 MHz; L 2 and body on vdd for gain at ff_hot} 870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 100 0 0 {name=M2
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
C {devices/lab_pin.sym} 1200 70 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l15 lab=d1n}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l16 lab=vdd}
T {W 32 L 2: matched to M1} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=M3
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
C {devices/lab_pin.sym} 1560 70 0 1 {name=l17 lab=d1p}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l18 lab=vb3}
C {devices/lab_pin.sym} 1560 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1560 100 0 1 {name=l20 lab=vss}
T {W 2 L 4: long load, gds a third of M1} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M4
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
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 lab=d1n}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l22 lab=vb3}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l24 lab=vss}
T {W 2 L 4: matched to M3} 1950 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=Ms1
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
C {devices/lab_pin.sym} 120 330 0 1 {name=l25 lab=cs}
C {devices/lab_pin.sym} 80 360 0 0 {name=l26 lab=d1p}
C {devices/lab_pin.sym} 120 390 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 120 360 0 1 {name=l28 lab=vss}
T {W 2 L 2: M6 at 1/26 in 1 um fingers, senses the first-stage common mode} 150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=Ms2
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
C {devices/lab_pin.sym} 480 330 0 1 {name=l29 lab=cs}
C {devices/lab_pin.sym} 440 360 0 0 {name=l30 lab=d1n}
C {devices/lab_pin.sym} 480 390 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 480 360 0 1 {name=l32 lab=vss}
T {W 2 L 2: matched to Ms1} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 360 0 0 {name=Mpd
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
C {devices/lab_pin.sym} 840 330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 800 360 0 0 {name=l34 lab=cs}
C {devices/lab_pin.sym} 840 390 0 1 {name=l35 lab=cs}
C {devices/lab_pin.sym} 840 360 0 1 {name=l36 lab=vdd}
T {W 4 L 1: sense diode} 870 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 360 0 0 {name=Mpm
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
C {devices/lab_pin.sym} 1200 330 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l38 lab=cs}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l39 lab=vb3}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l40 lab=vdd}
T {W 4 L 1: mirrors the sense current into M3d} 1230 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 360 0 0 {name=M3d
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
C {devices/lab_pin.sym} 1560 330 0 1 {name=l41 lab=vb3}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l42 lab=vb3}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l44 lab=vss}
T {W 1 L 4: half of M3, load gate bias} 1590 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 360 0 0 {name=Mr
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
C {devices/lab_pin.sym} 1920 330 0 1 {name=l45 lab=vref}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l46 lab=vb3}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l48 lab=vss}
T {W 1 L 4: copy of M3d} 1950 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=Mpr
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
C {devices/lab_pin.sym} 120 590 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 80 620 0 0 {name=l50 lab=vref}
C {devices/lab_pin.sym} 120 650 0 1 {name=l51 lab=vref}
C {devices/lab_pin.sym} 120 620 0 1 {name=l52 lab=vdd}
T {W 4 L 1: M7 at 1/13, gives vref} 150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 620 0 0 {name=M6p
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
C {devices/lab_pin.sym} 480 590 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 440 620 0 0 {name=l54 lab=d1p}
C {devices/lab_pin.sym} 480 650 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 480 620 0 1 {name=l56 lab=vss}
T {W 52 L 2: 58 uA, gm 0.74 mS for the 7 pF clear load; L 2 for gain} 510 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 620 0 0 {name=M6n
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
C {devices/lab_pin.sym} 840 590 0 1 {name=l57 lab=outn}
C {devices/lab_pin.sym} 800 620 0 0 {name=l58 lab=d1n}
C {devices/lab_pin.sym} 840 650 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 840 620 0 1 {name=l60 lab=vss}
T {W 52 L 2: matched to M6p} 870 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 620 0 0 {name=M7p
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
C {devices/lab_pin.sym} 1200 590 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l62 lab=vc}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 1200 620 0 1 {name=l64 lab=vdd}
T {W 52 L 1: 58 uA source in 4 um fingers, vc from the CMFB} 1230 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 620 0 0 {name=M7n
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
C {devices/lab_pin.sym} 1560 590 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l66 lab=vc}
C {devices/lab_pin.sym} 1560 650 0 1 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1560 620 0 1 {name=l68 lab=vdd}
T {W 52 L 1: matched to M7p} 1590 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 620 0 0 {name=Rzp
L=18.0
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1900 590 0 1 {name=l69 lab=d1p}
C {devices/lab_pin.sym} 1900 650 0 1 {name=l70 lab=zp}
C {devices/lab_pin.sym} 1880 620 0 0 {name=l71 lab=vss}
T {L 18.0: about 9.5 kOhm, LHP zero near the second pole} 1950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 880 0 0 {name=Rzn
L=18.0
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 100 850 0 1 {name=l72 lab=d1n}
C {devices/lab_pin.sym} 100 910 0 1 {name=l73 lab=zn}
C {devices/lab_pin.sym} 80 880 0 0 {name=l74 lab=vss}
T {L 18.0: matched to Rzp} 150 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 880 0 0 {name=Ccp model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 850 0 1 {name=l75 lab=zp}
C {devices/lab_pin.sym} 460 910 0 1 {name=l76 lab=outp}
T {W=L 27: Cc about 1.5 pF for 10 MHz; bottom plate on the output} 510 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 880 0 0 {name=Ccn model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 850 0 1 {name=l77 lab=zn}
C {devices/lab_pin.sym} 820 910 0 1 {name=l78 lab=outn}
T {W=L 27: matched to Ccp} 870 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 1180 880 0 0 {name=Cbp m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 1180 910 0 1 {name=l80 lab=vss}
T {Cc bottom plate and output wiring} 1230 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 1540 880 0 0 {name=Cbn m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1540 850 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 1540 910 0 1 {name=l82 lab=vss}
T {Cc bottom plate and output wiring} 1590 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 880 0 0 {name=Mx1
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
C {devices/lab_pin.sym} 1920 850 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1880 880 0 0 {name=l84 lab=pd_b}
C {devices/lab_pin.sym} 1920 910 0 1 {name=l85 lab=ibias}
C {devices/lab_pin.sym} 1920 880 0 1 {name=l86 lab=vdd}
T {W 0.42 L 0.5: pd pulls ibias to vdd} 1950 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=Mx2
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
C {devices/lab_pin.sym} 120 1110 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l88 lab=pd_b}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l89 lab=cs}
C {devices/lab_pin.sym} 120 1140 0 1 {name=l90 lab=vdd}
T {W 0.42 L 0.5: pd pulls cs to vdd} 150 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1140 0 0 {name=Mx3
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
C {devices/lab_pin.sym} 480 1110 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 440 1140 0 0 {name=l92 lab=pd_b}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l93 lab=vref}
C {devices/lab_pin.sym} 480 1140 0 1 {name=l94 lab=vdd}
T {W 0.42 L 0.5: pd pulls vref to vdd} 510 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1140 0 0 {name=Mx4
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
C {devices/lab_pin.sym} 840 1110 0 1 {name=l95 lab=vb3}
C {devices/lab_pin.sym} 800 1140 0 0 {name=l96 lab=pd}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 840 1140 0 1 {name=l98 lab=vss}
T {W 0.42 L 0.5: pd pulls vb3 low, small for leakage} 870 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1140 0 0 {name=Mx5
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
C {devices/lab_pin.sym} 1200 1110 0 1 {name=l99 lab=d1p}
C {devices/lab_pin.sym} 1160 1140 0 0 {name=l100 lab=pd}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1200 1140 0 1 {name=l102 lab=vss}
T {W 0.42 L 0.5: pd pulls d1p low, small for leakage} 1230 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1140 0 0 {name=Mx6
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
C {devices/lab_pin.sym} 1560 1110 0 1 {name=l103 lab=d1n}
C {devices/lab_pin.sym} 1520 1140 0 0 {name=l104 lab=pd}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1560 1140 0 1 {name=l106 lab=vss}
T {W 0.42 L 0.5: pd pulls d1n low, small for leakage} 1590 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1140 0 0 {name=Mx7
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
C {devices/lab_pin.sym} 1920 1110 0 1 {name=l107 lab=inp}
C {devices/lab_pin.sym} 1880 1140 0 0 {name=l108 lab=pd}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1920 1140 0 1 {name=l110 lab=vss}
T {W 0.42 L 0.5: pd pulls inp low, small for leakage} 1950 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=Mx8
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
C {devices/lab_pin.sym} 120 1370 0 1 {name=l111 lab=inn}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l112 lab=pd}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l114 lab=vss}
T {W 0.42 L 0.5: pd pulls inn low, small for leakage} 150 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=Mx9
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
C {devices/lab_pin.sym} 480 1370 0 1 {name=l115 lab=outp}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l116 lab=pd}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l118 lab=vss}
T {W 0.42 L 0.5: pd pulls outp low, small for leakage} 510 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1400 0 0 {name=Mx10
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
C {devices/lab_pin.sym} 840 1370 0 1 {name=l119 lab=outn}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l120 lab=pd}
C {devices/lab_pin.sym} 840 1430 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 840 1400 0 1 {name=l122 lab=vss}
T {W 0.42 L 0.5: pd pulls outn low, small for leakage} 870 1340 0 0 0.2 0.2 {}
