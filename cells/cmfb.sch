v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -260 0 0 0.4 0.4 {}
T {Refresh caps take vcm and vref on cmfb_a and join the sense caps on cmfb_b} 0 -220 0 0 0.25 0.25 {}
T {The vc-side switches take the early pair, so each charge is fixed before the output-side switch opens} 0 -195 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -100 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -70 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=vc}
C {devices/ipin.sym} -400 -10 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -400 20 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -400 50 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 80 0 0 {name=p9 lab=pd_b}
C {devices/ipin.sym} -400 110 0 0 {name=p10 lab=cma_e}
C {devices/ipin.sym} -400 140 0 0 {name=p11 lab=cma_e_b}
C {devices/ipin.sym} -400 170 0 0 {name=p12 lab=cma_l}
C {devices/ipin.sym} -400 200 0 0 {name=p13 lab=cma_l_b}
C {devices/ipin.sym} -400 230 0 0 {name=p14 lab=cmb_e}
C {devices/ipin.sym} -400 260 0 0 {name=p15 lab=cmb_e_b}
C {devices/ipin.sym} -400 290 0 0 {name=p16 lab=cmb_l}
C {devices/ipin.sym} -400 320 0 0 {name=p17 lab=cmb_l_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=Csp model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 1 {name=l1 lab=vc}
C {devices/lab_pin.sym} 100 130 0 1 {name=l2 lab=outp}
T {8 units: sense, vc feedback factor near 0.6} 150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 100 0 0 {name=Crp model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l3 lab=rtp}
C {devices/lab_pin.sym} 460 130 0 1 {name=l4 lab=rbp}
T {8 units: refresh, equal to the sense caps for a small injection offset} 510 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 100 0 0 {name=Cqp m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=rbp}
C {devices/lab_pin.sym} 820 130 0 1 {name=l6 lab=vss}
T {refresh bottom plate} 870 40 0 0 0.2 0.2 {}
C {tgate.sym} 1180 100 0 0 {name=Xapt}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l7 lab=rtp}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l8 lab=vref}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l9 lab=cma_e}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l10 lab=cma_e_b}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l12 lab=vss}
T {vref onto the vc-side plate} 1230 40 0 0 0.2 0.2 {}
C {tgate.sym} 1540 100 0 0 {name=Xapb}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l13 lab=rbp}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 1480 90 0 0 {name=l15 lab=cma_l}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l16 lab=cma_l_b}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l18 lab=vss}
T {vcm onto the output-side plate} 1590 40 0 0 0.2 0.2 {}
C {tgate.sym} 1900 100 0 0 {name=Xbpt}
C {devices/lab_pin.sym} 1840 70 0 0 {name=l19 lab=rtp}
C {devices/lab_pin.sym} 1960 70 0 1 {name=l20 lab=vc}
C {devices/lab_pin.sym} 1840 90 0 0 {name=l21 lab=cmb_e}
C {devices/lab_pin.sym} 1840 110 0 0 {name=l22 lab=cmb_e_b}
C {devices/lab_pin.sym} 1840 130 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1960 130 0 1 {name=l24 lab=vss}
T {refresh cap onto vc} 1950 40 0 0 0.2 0.2 {}
C {tgate.sym} 100 360 0 0 {name=Xbpb}
C {devices/lab_pin.sym} 40 330 0 0 {name=l25 lab=rbp}
C {devices/lab_pin.sym} 160 330 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 40 350 0 0 {name=l27 lab=cmb_l}
C {devices/lab_pin.sym} 40 370 0 0 {name=l28 lab=cmb_l_b}
C {devices/lab_pin.sym} 40 390 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 160 390 0 1 {name=l30 lab=vss}
T {refresh cap onto the output} 150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 360 0 0 {name=Csn model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 460 330 0 1 {name=l31 lab=vc}
C {devices/lab_pin.sym} 460 390 0 1 {name=l32 lab=outn}
T {8 units: sense, vc feedback factor near 0.6} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 360 0 0 {name=Crn model=cap_mim_m3_1 W=4.95 L=4.95 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l33 lab=rtn}
C {devices/lab_pin.sym} 820 390 0 1 {name=l34 lab=rbn}
T {8 units: refresh, equal to the sense caps for a small injection offset} 870 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1180 360 0 0 {name=Cqn m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l35 lab=rbn}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l36 lab=vss}
T {refresh bottom plate} 1230 300 0 0 0.2 0.2 {}
C {tgate.sym} 1540 360 0 0 {name=Xant}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l37 lab=rtn}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l38 lab=vref}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l39 lab=cma_e}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l40 lab=cma_e_b}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1600 390 0 1 {name=l42 lab=vss}
T {vref onto the vc-side plate} 1590 300 0 0 0.2 0.2 {}
C {tgate.sym} 1900 360 0 0 {name=Xanb}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l43 lab=rbn}
C {devices/lab_pin.sym} 1960 330 0 1 {name=l44 lab=vcm}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l45 lab=cma_l}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l46 lab=cma_l_b}
C {devices/lab_pin.sym} 1840 390 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1960 390 0 1 {name=l48 lab=vss}
T {vcm onto the output-side plate} 1950 300 0 0 0.2 0.2 {}
C {tgate.sym} 100 620 0 0 {name=Xbnt}
C {devices/lab_pin.sym} 40 590 0 0 {name=l49 lab=rtn}
C {devices/lab_pin.sym} 160 590 0 1 {name=l50 lab=vc}
C {devices/lab_pin.sym} 40 610 0 0 {name=l51 lab=cmb_e}
C {devices/lab_pin.sym} 40 630 0 0 {name=l52 lab=cmb_e_b}
C {devices/lab_pin.sym} 40 650 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 160 650 0 1 {name=l54 lab=vss}
T {refresh cap onto vc} 150 560 0 0 0.2 0.2 {}
C {tgate.sym} 460 620 0 0 {name=Xbnb}
C {devices/lab_pin.sym} 400 590 0 0 {name=l55 lab=rbn}
C {devices/lab_pin.sym} 520 590 0 1 {name=l56 lab=outn}
C {devices/lab_pin.sym} 400 610 0 0 {name=l57 lab=cmb_l}
C {devices/lab_pin.sym} 400 630 0 0 {name=l58 lab=cmb_l_b}
C {devices/lab_pin.sym} 400 650 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 520 650 0 1 {name=l60 lab=vss}
T {refresh cap onto the output} 510 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 620 0 0 {name=Cv m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 590 0 1 {name=l61 lab=vc}
C {devices/lab_pin.sym} 820 650 0 1 {name=l62 lab=vss}
T {vc wiring} 870 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 620 0 0 {name=Mx1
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
C {devices/lab_pin.sym} 1200 590 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l64 lab=pd_b}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l65 lab=vc}
C {devices/lab_pin.sym} 1200 620 0 1 {name=l66 lab=vdd}
T {W 0.42 L 0.5: pd holds vc at vdd, second stage off} 1230 560 0 0 0.2 0.2 {}
