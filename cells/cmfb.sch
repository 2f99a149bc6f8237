v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -260 0 0 0.4 0.4 {}
T {Written by tools/schematics/cmfb.py; change it there, not here} 0 -220 0 0 0.25 0.25 {}
T {Refresh caps take vcm and vref on cmfb_a and join the sense caps on cmfb_b} 0 -195 0 0 0.25 0.25 {}
T {The vc-side switches take the early pair, so each charge is fixed before the output-side switch opens} 0 -170 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -200 -70 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=vc}
C {devices/ipin.sym} -200 -10 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -200 20 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -200 50 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -200 80 0 0 {name=p9 lab=pd_b}
C {devices/ipin.sym} -200 110 0 0 {name=p10 lab=cma_e}
C {devices/ipin.sym} -200 140 0 0 {name=p11 lab=cma_e_b}
C {devices/ipin.sym} -200 170 0 0 {name=p12 lab=cma_l}
C {devices/ipin.sym} -200 200 0 0 {name=p13 lab=cma_l_b}
C {devices/ipin.sym} -200 230 0 0 {name=p14 lab=cmb_e}
C {devices/ipin.sym} -200 260 0 0 {name=p15 lab=cmb_e_b}
C {devices/ipin.sym} -200 290 0 0 {name=p16 lab=cmb_l}
C {devices/ipin.sym} -200 320 0 0 {name=p17 lab=cmb_l_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=Csp model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 1 {name=l1 lab=vc}
C {devices/lab_pin.sym} 100 230 0 1 {name=l2 lab=outp}
T {Csp: 8 units: sense, vc feedback factor near 0.6} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=Crp model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l3 lab=rtp}
C {devices/lab_pin.sym} 620 230 0 1 {name=l4 lab=rbp}
T {Crp: 8 units: refresh, equal to the sense caps for a small injection offset} 580 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 200 0 0 {name=Cqp
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l5 lab=rbp}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l6 lab=vss}
T {Cqp: refresh bottom plate} 1100 250 0 0 0.2 0.2 {}
C {tgate.sym} 100 500 0 0 {name=Xapt}
C {devices/lab_pin.sym} 40 470 0 0 {name=l7 lab=rtp}
C {devices/lab_pin.sym} 160 470 0 1 {name=l8 lab=vref}
C {devices/lab_pin.sym} 40 490 0 0 {name=l9 lab=cma_e}
C {devices/lab_pin.sym} 40 510 0 0 {name=l10 lab=cma_e_b}
C {devices/lab_pin.sym} 40 530 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 160 530 0 1 {name=l12 lab=vss}
T {Xapt: vref onto the vc-side plate} 60 550 0 0 0.2 0.2 {}
C {tgate.sym} 620 500 0 0 {name=Xapb}
C {devices/lab_pin.sym} 560 470 0 0 {name=l13 lab=rbp}
C {devices/lab_pin.sym} 680 470 0 1 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 560 490 0 0 {name=l15 lab=cma_l}
C {devices/lab_pin.sym} 560 510 0 0 {name=l16 lab=cma_l_b}
C {devices/lab_pin.sym} 560 530 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 530 0 1 {name=l18 lab=vss}
T {Xapb: vcm onto the output-side plate} 580 550 0 0 0.2 0.2 {}
C {tgate.sym} 1140 500 0 0 {name=Xbpt}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l19 lab=rtp}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l20 lab=vc}
C {devices/lab_pin.sym} 1080 490 0 0 {name=l21 lab=cmb_e}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l22 lab=cmb_e_b}
C {devices/lab_pin.sym} 1080 530 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l24 lab=vss}
T {Xbpt: refresh cap onto vc} 1100 550 0 0 0.2 0.2 {}
C {tgate.sym} 1660 500 0 0 {name=Xbpb}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l25 lab=rbp}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l27 lab=cmb_l}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l28 lab=cmb_l_b}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l30 lab=vss}
T {Xbpb: refresh cap onto the output} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=Csn model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 1 {name=l31 lab=vc}
C {devices/lab_pin.sym} 100 830 0 1 {name=l32 lab=outn}
T {Csn: 8 units: sense, vc feedback factor near 0.6} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 800 0 0 {name=Crn model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l33 lab=rtn}
C {devices/lab_pin.sym} 620 830 0 1 {name=l34 lab=rbn}
T {Crn: 8 units: refresh, equal to the sense caps for a small injection offset} 580 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 800 0 0 {name=Cqn
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1140 770 0 1 {name=l35 lab=rbn}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l36 lab=vss}
T {Cqn: refresh bottom plate} 1100 850 0 0 0.2 0.2 {}
C {tgate.sym} 100 1100 0 0 {name=Xant}
C {devices/lab_pin.sym} 40 1070 0 0 {name=l37 lab=rtn}
C {devices/lab_pin.sym} 160 1070 0 1 {name=l38 lab=vref}
C {devices/lab_pin.sym} 40 1090 0 0 {name=l39 lab=cma_e}
C {devices/lab_pin.sym} 40 1110 0 0 {name=l40 lab=cma_e_b}
C {devices/lab_pin.sym} 40 1130 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 160 1130 0 1 {name=l42 lab=vss}
T {Xant: vref onto the vc-side plate} 60 1150 0 0 0.2 0.2 {}
C {tgate.sym} 620 1100 0 0 {name=Xanb}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l43 lab=rbn}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l44 lab=vcm}
C {devices/lab_pin.sym} 560 1090 0 0 {name=l45 lab=cma_l}
C {devices/lab_pin.sym} 560 1110 0 0 {name=l46 lab=cma_l_b}
C {devices/lab_pin.sym} 560 1130 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 680 1130 0 1 {name=l48 lab=vss}
T {Xanb: vcm onto the output-side plate} 580 1150 0 0 0.2 0.2 {}
C {tgate.sym} 1140 1100 0 0 {name=Xbnt}
C {devices/lab_pin.sym} 1080 1070 0 0 {name=l49 lab=rtn}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l50 lab=vc}
C {devices/lab_pin.sym} 1080 1090 0 0 {name=l51 lab=cmb_e}
C {devices/lab_pin.sym} 1080 1110 0 0 {name=l52 lab=cmb_e_b}
C {devices/lab_pin.sym} 1080 1130 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l54 lab=vss}
T {Xbnt: refresh cap onto vc} 1100 1150 0 0 0.2 0.2 {}
C {tgate.sym} 1660 1100 0 0 {name=Xbnb}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l55 lab=rbn}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l56 lab=outn}
C {devices/lab_pin.sym} 1600 1090 0 0 {name=l57 lab=cmb_l}
C {devices/lab_pin.sym} 1600 1110 0 0 {name=l58 lab=cmb_l_b}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l60 lab=vss}
T {Xbnb: refresh cap onto the output} 1620 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1400 0 0 {name=Cv
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1370 0 1 {name=l61 lab=vc}
C {devices/lab_pin.sym} 100 1430 0 1 {name=l62 lab=vss}
T {Cv: vc wiring} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=Mdp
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
C {devices/lab_pin.sym} 640 1370 0 1 {name=l63 lab=vc}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l64 lab=cmb_e_b}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l65 lab=vc}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l66 lab=vss}
T {Mdp: W 2 L 0.18: dummy, takes the channel charge that the vc-side switch leaves on vc} 580 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1400 0 0 {name=Mdn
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
C {devices/lab_pin.sym} 1160 1370 0 1 {name=l67 lab=vc}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l68 lab=cmb_e_b}
C {devices/lab_pin.sym} 1160 1430 0 1 {name=l69 lab=vc}
C {devices/lab_pin.sym} 1160 1400 0 1 {name=l70 lab=vss}
T {Mdn: W 2 L 0.18: dummy, takes the channel charge that the vc-side switch leaves on vc} 1100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1400 0 0 {name=Mx1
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
C {devices/lab_pin.sym} 1680 1370 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1640 1400 0 0 {name=l72 lab=pd_b}
C {devices/lab_pin.sym} 1680 1430 0 1 {name=l73 lab=vc}
C {devices/lab_pin.sym} 1680 1400 0 1 {name=l74 lab=vdd}
T {Mx1: W 0.42 L 0.5: pd holds vc at vdd, second stage off} 1620 1450 0 0 0.2 0.2 {}
