* Filter bank top level

.subckt fbank vdda vssa vccd vssd in1p in1n in2p in2n in3p in3n in4p in4n outp outn
+ clk pd slot0 slot1 valid ready

* sequencer, its RTL or its kit cells, whichever seq_logic the deck includes
xseq vccd vssd clk pd sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en
+ slot0 slot1 valid ready seq_logic
xcore vdda vssa in1p in1n in2p in2n in3p in3n in4p in4n outp outn
+ sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en fbank_core
.ends fbank

* Analog part, driven by the sequencer's outputs
.subckt fbank_core vdda vssa in1p in1n in2p in2n in3p in3n in4p in4n outp outn
+ sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en

* bias and common mode
xbias vdda vssa bias_en ib1 ib2 vcm pda pda_b bias

* switch drivers
xdsel1 sel0 sel1_e sel1_e_b sel1_l sel1_l_b vdda vssa driver
xdsel2 sel1 sel2_e sel2_e_b sel2_l sel2_l_b vdda vssa driver
xdsel3 sel2 sel3_e sel3_e_b sel3_l sel3_l_b vdda vssa driver
xdsel4 sel3 sel4_e sel4_e_b sel4_l sel4_l_b vdda vssa driver
xdph1_1 ph1_0 ph1_1_e ph1_1_e_b ph1_1_l ph1_1_l_b vdda vssa driver
xdph1_2 ph1_1 ph1_2_e ph1_2_e_b ph1_2_l ph1_2_l_b vdda vssa driver
xdph1_3 ph1_2 ph1_3_e ph1_3_e_b ph1_3_l ph1_3_l_b vdda vssa driver
xdph1_4 ph1_3 ph1_4_e ph1_4_e_b ph1_4_l ph1_4_l_b vdda vssa driver
xdph2_1 ph2_0 ph2_1_e ph2_1_e_b ph2_1_l ph2_1_l_b vdda vssa driver
xdph2_2 ph2_1 ph2_2_e ph2_2_e_b ph2_2_l ph2_2_l_b vdda vssa driver
xdph2_3 ph2_2 ph2_3_e ph2_3_e_b ph2_3_l ph2_3_l_b vdda vssa driver
xdph2_4 ph2_3 ph2_4_e ph2_4_e_b ph2_4_l ph2_4_l_b vdda vssa driver
xdrst rst rst_e rst_e_b rst_l rst_l_b vdda vssa driver
xdcma cmfb_a cma_e cma_e_b cma_l cma_l_b vdda vssa driver
xdcmb cmfb_b cmb_e cmb_e_b cmb_l cmb_l_b vdda vssa driver

* A1, band-pass
xa1 vdda vssa ib1 vcm pda pda_b rst_e rst_e_b rst_l rst_l_b cma_e cma_e_b cma_l cma_l_b cmb_e cmb_e_b cmb_l cmb_l_b
+ sel1_e sel1_e_b sel1_l sel1_l_b sel2_e sel2_e_b sel2_l sel2_l_b sel3_e sel3_e_b sel3_l sel3_l_b sel4_e sel4_e_b sel4_l sel4_l_b
+ s1p s1n outp outn
+ c11sn c11op c11sp c11on c12sn c12op c12sp c12on c13sn c13op c13sp c13on c14sn c14op c14sp c14on
+ ota_core

* A2, low-pass
xa2 vdda vssa ib2 vcm pda pda_b rst_e rst_e_b rst_l rst_l_b cma_e cma_e_b cma_l cma_l_b cmb_e cmb_e_b cmb_l cmb_l_b
+ sel1_e sel1_e_b sel1_l sel1_l_b sel2_e sel2_e_b sel2_l sel2_l_b sel3_e sel3_e_b sel3_l sel3_l_b sel4_e sel4_e_b sel4_l sel4_l_b
+ s2p s2n o2p o2n
+ c21sn c21op c21sp c21on c22sn c22op c22sp c22on c23sn c23op c23sp c23on c24sn c24op c24sp c24on
+ ota_core

* channels, unit counts of the equations
* Every capacitor of channel 1 is scaled by 9/7 for its dynamic range, because its kT/C noise
* falls against the larger Cint. K3 is predistorted so that its capacitance takes up the damping
* that the model bench's one-frame steps measure at tt (Cs, finite gain, summing-bus charge), with
* the estimated top-level loads below: 90.5, 93.4, 96.7 and 98.4% of the capacitance of the
* equations' count, channels 1 to 4. The drawn tiles carry the same counts. K4's count is trimmed
* so that its smaller square, whose fringe adds more than its area, gives the equations'
* capacitance.
xch1 vdda vssa vcm in1p in1n s1p s1n outp outn s2p s2n o2p o2n
+ c11sn c11op c11sp c11on c21sn c21op c21sp c21on
+ ph1_1_e ph1_1_e_b ph1_1_l ph1_1_l_b ph2_1_e ph2_1_e_b ph2_1_l ph2_1_l_b
+ chan cint1=368 cint2=366 k2=9 k3=1.625 k4=1.79 k5=9
xch2 vdda vssa vcm in2p in2n s1p s1n outp outn s2p s2n o2p o2n
+ c12sn c12op c12sp c12on c22sn c22op c22sp c22on
+ ph1_2_e ph1_2_e_b ph1_2_l ph1_2_l_b ph2_2_e ph2_2_e_b ph2_2_l ph2_2_l_b
+ chan cint1=286 cint2=286 k2=14 k3=2.61 k4=2.794 k5=14
xch3 vdda vssa vcm in3p in3n s1p s1n outp outn s2p s2n o2p o2n
+ c13sn c13op c13sp c13on c23sn c23op c23sp c23on
+ ph1_3_e ph1_3_e_b ph1_3_l ph1_3_l_b ph2_3_e ph2_3_e_b ph2_3_l ph2_3_l_b
+ chan cint1=287 cint2=287 k2=28 k3=5.41 k4=5.59 k5=28
xch4 vdda vssa vcm in4p in4n s1p s1n outp outn s2p s2n o2p o2n
+ c14sn c14op c14sp c14on c24sn c24op c24sp c24on
+ ph1_4_e ph1_4_e_b ph1_4_l ph1_4_l_b ph2_4_e ph2_4_e_b ph2_4_l ph2_4_l_b
+ chan cint1=283 cint2=283 k2=55 k3=10.72 k4=10.9 k5=55

* top-level wiring, estimated
* These are the budgets of the macro's wiring, held here until the top cell is drawn and extracted:
* 150 fF from each summing wire to ground, and 3 fF of Cs from each output wire to the summing wire
* across its integrating capacitors.
cwire1p s1p vssa 150f
cwire1n s1n vssa 150f
cwire2p s2p vssa 150f
cwire2n s2n vssa 150f
cs1p outp s1n 3f
cs1n outn s1p 3f
cs2p o2p s2n 3f
cs2n o2n s2p 3f

.ends fbank_core
