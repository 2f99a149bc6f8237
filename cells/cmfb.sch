v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} -100 -460 0 0 0.5 0.5 {}
T {The refresh caps take vref and vcm on cmfb_a and join the sense caps between each output and vc on cmfb_b.} -100 -400 0 0 0.25 0.25 {}
T {The vc-side switches take the early pair, so each charge is fixed before the output-side switch opens.} -100 -370 0 0 0.25 0.25 {}
T {outp side} -100 -300 0 0 0.3 0.3 {}
T {outn side} 700 -300 0 0 0.3 0.3 {}
T {Control node} 1500 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1880 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 140 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -100 200 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} 700 200 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 1960 -100 0 0 {name=p5 lab=vc}
C {devices/ipin.sym} 580 200 0 1 {name=p6 lab=vcm}
C {devices/ipin.sym} 140 0 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} 1700 -220 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} 1840 -200 0 0 {name=p9 lab=pd_b}
C {devices/ipin.sym} 260 20 0 1 {name=p10 lab=cma_e}
C {devices/ipin.sym} 260 40 0 1 {name=p11 lab=cma_e_b}
C {devices/ipin.sym} 460 220 0 0 {name=p12 lab=cma_l}
C {devices/ipin.sym} 460 240 0 0 {name=p13 lab=cma_l_b}
C {devices/ipin.sym} 460 20 0 0 {name=p14 lab=cmb_e}
C {devices/ipin.sym} 460 40 0 0 {name=p15 lab=cmb_e_b}
C {devices/ipin.sym} 260 220 0 1 {name=p16 lab=cmb_l}
C {devices/ipin.sym} 260 240 0 1 {name=p17 lab=cmb_l_b}
T {pd is not used here: vc is held by pd_b alone} 1540 -250 0 0 0.2 0.2 {}
N 60 -100 580 -100 {lab=vc}
N 580 -100 860 -100 {lab=vc}
N 860 -100 1380 -100 {lab=vc}
N 1380 -100 1580 -100 {lab=vc}
N 1580 -100 1620 -100 {lab=vc}
N 1620 -100 1740 -100 {lab=vc}
N 1740 -100 1780 -100 {lab=vc}
N 1780 -100 1880 -100 {lab=vc}
N 1880 -100 1960 -100 {lab=vc}
N -100 200 60 200 {lab=outp}
N 60 200 140 200 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 100 0 0 {name=Csp model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
N 60 130 60 200 {lab=outp}
N 60 70 60 -100 {lab=vc}
T {Csp: 8 units: sense,
vc feedback factor
near 0.6} -100 80 0 0 0.2 0.2 {}
C {tgate.sym} 200 230 0 1 {name=Xbpb}
C {devices/lab_pin.sym} 260 260 0 1 {name=l1 lab=vdd}
T {Xbpb: refresh cap
onto the output} 150 280 0 0 0.2 0.2 {}
N 260 200 360 200 {lab=rbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 100 0 0 {name=Crp model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
N 360 130 360 200 {lab=rbp}
N 360 200 460 200 {lab=rbp}
C {devices/lab_wire.sym} 360 200 0 0 {name=l2 lab=rbp}
T {Crp: 8 units: refresh, equal to
the sense caps for a small
injection offset} 300 120 0 0 0.2 0.2 {}
C {tgate.sym} 520 230 0 0 {name=Xapb}
C {devices/lab_pin.sym} 460 260 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 1 {name=l4 lab=vss}
T {Xapb: vcm onto the
output-side plate} 470 280 0 0 0.2 0.2 {}
C {tgate.sym} 200 30 0 1 {name=Xapt}
C {devices/lab_pin.sym} 260 60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 140 60 0 0 {name=l6 lab=vss}
T {Xapt: vref onto
the vc-side plate} 110 -70 0 0 0.2 0.2 {}
N 260 0 360 0 {lab=rtp}
N 360 0 460 0 {lab=rtp}
N 360 0 360 70 {lab=rtp}
C {devices/lab_wire.sym} 360 0 0 0 {name=l7 lab=rtp}
C {tgate.sym} 520 30 0 0 {name=Xbpt}
C {devices/lab_pin.sym} 460 60 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 580 60 0 1 {name=l9 lab=vss}
N 580 0 580 -100 {lab=vc}
T {Xbpt: refresh
cap onto vc} 600 -70 0 0 0.2 0.2 {}
N 700 200 860 200 {lab=outn}
N 860 200 940 200 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 100 0 0 {name=Csn model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
N 860 130 860 200 {lab=outn}
N 860 70 860 -100 {lab=vc}
T {Csn: matched to Csp} 700 80 0 0 0.2 0.2 {}
C {tgate.sym} 1000 230 0 1 {name=Xbnb}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l10 lab=cmb_l}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l11 lab=cmb_l_b}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 940 260 0 0 {name=l13 lab=vss}
N 1060 200 1160 200 {lab=rbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 100 0 0 {name=Crn model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
N 1160 130 1160 200 {lab=rbn}
N 1160 200 1260 200 {lab=rbn}
C {devices/lab_wire.sym} 1160 200 0 0 {name=l14 lab=rbn}
T {Crn: matched to Crp} 1100 120 0 0 0.2 0.2 {}
C {tgate.sym} 1320 230 0 0 {name=Xanb}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l15 lab=cma_l}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l16 lab=cma_l_b}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l19 lab=vcm}
C {tgate.sym} 1000 30 0 1 {name=Xant}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l20 lab=cma_e}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l21 lab=cma_e_b}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 940 60 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l24 lab=vref}
N 1060 0 1160 0 {lab=rtn}
N 1160 0 1260 0 {lab=rtn}
N 1160 0 1160 70 {lab=rtn}
C {devices/lab_wire.sym} 1160 0 0 0 {name=l25 lab=rtn}
C {tgate.sym} 1320 30 0 0 {name=Xbnt}
C {devices/lab_pin.sym} 1260 20 0 0 {name=l26 lab=cmb_e}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l27 lab=cmb_e_b}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l29 lab=vss}
N 1380 0 1380 -100 {lab=vc}
T {Xant, Xanb, Xbnt, Xbnb:
as on the outp side} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Mdp
W=2
L=0.18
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
C {devices/lab_pin.sym} 1540 0 0 0 {name=l30 lab=cmb_e_b}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l31 lab=vss}
N 1580 -30 1580 -100 {lab=vc}
N 1580 30 1580 50 {lab=vc}
N 1580 50 1620 50 {lab=vc}
N 1620 50 1620 -100 {lab=vc}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=Mdn
W=2
L=0.18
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
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=cmb_e_b}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l33 lab=vss}
N 1740 -30 1740 -100 {lab=vc}
N 1740 30 1740 50 {lab=vc}
N 1740 50 1780 50 {lab=vc}
N 1780 50 1780 -100 {lab=vc}
T {Mdp, Mdn: W 2 L 0.18, shorted:
dummies on cmb_e_b that take up the
channel charge which Xbpt and Xbnt
leave on vc as they open, 3.5 mV
of common mode without them} 1500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -200 0 0 {name=Mx1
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
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l34 lab=vdd}
N 1880 -230 1880 -260 {lab=vdd}
N 1880 -170 1880 -100 {lab=vc}
T {Mx1: W 0.42 L 0.5: pd holds vc
at vdd, second stage off} 1900 -180 0 0 0.2 0.2 {}
