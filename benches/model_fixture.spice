* Model bench fixture: the analog part with its switch controls as levels

* KLU breaks .noise, so the decks that include this keep the default solver. The switch controls
* follow control voltages of 0 or 1 V that the runs alter, since alterparam and reset would read
* the models again for each run. Inductors of 1 GH set the DC levels that only charge holds in
* the circuit, vc at vref and each summing bus at the output that feeds it back through Cint, and
* leave the circuit alone above a few Hz. Resistors of 1 TOhm there made the operating point
* fall back to a transient one.

* At ff_hot gmin stepping failed on most states from the normal gmin, and each fell back to a
* transient start. A gmin of 1e-10 solves them; the noise deck writes vcm at each state, which
* would show the bias's state with no current.
.option gmin=1e-10
.param level={0.3*vdd}

* supplies and bias
vdda vdda 0 {vdd}
vbias bias_en 0 {vdd}
vreset reset 0 0
brst rst 0 v = v(vdda)*v(reset)
vcma cmfb_a 0 0
vcmb cmfb_b 0 0

* channel k selected in phase 1 or 2, or both OTAs in reset; hold1 and hold2 hold an OTA's
* outputs and drive its bus
vchan1 chan1 0 1
vchan2 chan2 0 0
vchan3 chan3 0 0
vchan4 chan4 0 0
vphase1 phase1 0 1
vphase2 phase2 0 0
vhold1 hold1 0 0
vhold2 hold2 0 0
bsel1 sel0 0 v = v(vdda)*v(chan1)
bsel2 sel1 0 v = v(vdda)*v(chan2)
bsel3 sel2 0 v = v(vdda)*v(chan3)
bsel4 sel3 0 v = v(vdda)*v(chan4)
bph11 ph1_0 0 v = v(vdda)*v(chan1)*v(phase1)
bph12 ph1_1 0 v = v(vdda)*v(chan2)*v(phase1)
bph13 ph1_2 0 v = v(vdda)*v(chan3)*v(phase1)
bph14 ph1_3 0 v = v(vdda)*v(chan4)*v(phase1)
bph21 ph2_0 0 v = v(vdda)*v(chan1)*v(phase2)
bph22 ph2_1 0 v = v(vdda)*v(chan2)*v(phase2)
bph23 ph2_2 0 v = v(vdda)*v(chan3)*v(phase2)
bph24 ph2_3 0 v = v(vdda)*v(chan4)*v(phase2)

* inputs at vdd/2 through 1 kOhm
vin mid 0 dc {vdd/2} ac 0
r1p mid in1p 1k
r1n mid in1n 1k
r2p mid in2p 1k
r2n mid in2n 1k
r3p mid in3p 1k
r3n mid in3n 1k
r4p mid in4p 1k
r4n mid in4n 1k

* analog part, 1 pF per side at the band-pass output
xcore vdda 0 in1p in1n in2p in2n in3p in3n in4p in4n outp outn
+ sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en fbank_core
coutp outp 0 1p
coutn outn 0 1p

* DC levels held by charge
lvc1 xcore.xa1.vc xcore.xa1.vref 1e9
lvc2 xcore.xa2.vc xcore.xa2.vref 1e9
lbus1p xcore.s1p outn 1e9
lbus1n xcore.s1n outp 1e9
lbus2p xcore.s2p xcore.o2n 1e9
lbus2n xcore.s2n xcore.o2p 1e9

* Tie every plate that an open switch isolates to vcm through 1 TOhm, so that the operating
* point does not fall back to a transient one.
.subckt anchor c1sn c1op c1sp c1on c2sn c2op c2sp c2on r1p r1n k2p k2n k3p k3n k4p k4n r2p r2n k5p k5n vcm
r1 c1sn vcm 1e12 noisy=0
r2 c1op vcm 1e12 noisy=0
r3 c1sp vcm 1e12 noisy=0
r4 c1on vcm 1e12 noisy=0
r5 c2sn vcm 1e12 noisy=0
r6 c2op vcm 1e12 noisy=0
r7 c2sp vcm 1e12 noisy=0
r8 c2on vcm 1e12 noisy=0
r9 r1p vcm 1e12 noisy=0
r10 r1n vcm 1e12 noisy=0
r11 k2p vcm 1e12 noisy=0
r12 k2n vcm 1e12 noisy=0
r13 k3p vcm 1e12 noisy=0
r14 k3n vcm 1e12 noisy=0
r15 k4p vcm 1e12 noisy=0
r16 k4n vcm 1e12 noisy=0
r17 r2p vcm 1e12 noisy=0
r18 r2n vcm 1e12 noisy=0
r19 k5p vcm 1e12 noisy=0
r20 k5n vcm 1e12 noisy=0
.ends anchor
xanchor1 xcore.c11sn xcore.c11op xcore.c11sp xcore.c11on xcore.c21sn xcore.c21op xcore.c21sp xcore.c21on
+ xcore.xch1.r1p xcore.xch1.r1n xcore.xch1.k2p xcore.xch1.k2n xcore.xch1.k3p xcore.xch1.k3n xcore.xch1.k4p xcore.xch1.k4n xcore.xch1.r2p xcore.xch1.r2n xcore.xch1.k5p xcore.xch1.k5n xcore.vcm anchor
xanchor2 xcore.c12sn xcore.c12op xcore.c12sp xcore.c12on xcore.c22sn xcore.c22op xcore.c22sp xcore.c22on
+ xcore.xch2.r1p xcore.xch2.r1n xcore.xch2.k2p xcore.xch2.k2n xcore.xch2.k3p xcore.xch2.k3n xcore.xch2.k4p xcore.xch2.k4n xcore.xch2.r2p xcore.xch2.r2n xcore.xch2.k5p xcore.xch2.k5n xcore.vcm anchor
xanchor3 xcore.c13sn xcore.c13op xcore.c13sp xcore.c13on xcore.c23sn xcore.c23op xcore.c23sp xcore.c23on
+ xcore.xch3.r1p xcore.xch3.r1n xcore.xch3.k2p xcore.xch3.k2n xcore.xch3.k3p xcore.xch3.k3n xcore.xch3.k4p xcore.xch3.k4n xcore.xch3.r2p xcore.xch3.r2n xcore.xch3.k5p xcore.xch3.k5n xcore.vcm anchor
xanchor4 xcore.c14sn xcore.c14op xcore.c14sp xcore.c14on xcore.c24sn xcore.c24op xcore.c24sp xcore.c24on
+ xcore.xch4.r1p xcore.xch4.r1n xcore.xch4.k2p xcore.xch4.k2n xcore.xch4.k3p xcore.xch4.k3n xcore.xch4.k4p xcore.xch4.k4n xcore.xch4.r2p xcore.xch4.r2n xcore.xch4.k5p xcore.xch4.k5n xcore.vcm anchor

* Hold the integrating OTA's outputs at vcm and drive its summing bus with a differential AC
* current, so that the bus sees every capacitance of its island to an AC ground at 1 kHz.
* A switch element stays open in AC analysis, so each hold is a conductance of 1 S times the
* hold voltage.
ehold held 0 xcore.vcm 0 1
bhold1p outp held i = v(hold1)*(v(outp)-v(held))
bhold1n outn held i = v(hold1)*(v(outn)-v(held))
bhold2p xcore.o2p held i = v(hold2)*(v(xcore.o2p)-v(held))
bhold2n xcore.o2n held i = v(hold2)*(v(xcore.o2n)-v(held))
vdrive drive 0 dc 0 ac 1
bdrive1p 0 xcore.s1p i = 1n*v(hold1)*v(drive)
bdrive1n 0 xcore.s1n i = -1n*v(hold1)*v(drive)
bdrive2p 0 xcore.s2p i = 1n*v(hold2)*v(drive)
bdrive2n 0 xcore.s2n i = -1n*v(hold2)*v(drive)
