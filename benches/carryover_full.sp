Carryover from channel 3 into channel 4
.include ../spice/seq_rtl.spice
.include ../spice/macro.spice
.options klu reltol=1e-4

* One sequencer drives two copies of the analog part, one with a step into channel 3 and one
* without, so that both runs share their start, their clock and their time points.
* The carryover into channel 4 peaks near frame 32 after the step, so 36 frames are run after it.
* reltol is 1e-4 because 1e-5 takes about 40 s per simulated us with both copies; at 1e-3 the
* difference of channel 4 was 3 uV off by the fifth frame after the step.
.param tclk={1/4.096meg} thalf={tclk/2} tframe={32*thalf} tclkon=0
.param nclk=1e9 tclkback=1
.param tpd=1u tlong=1 twake=2 tstart={53*tclk} tstep={tstart+tframe+2.5*thalf}
.param tstop={tstart+37*tframe+31*thalf}
.include bank_fixture.spice

* sequencer
xseq vccd 0 clk pd sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en slot0 slot1 valid ready seq_logic
cslot0 slot0 0 50f
cslot1 slot1 0 50f
cvalid valid 0 50f
cready ready 0 50f

* stepped copy
xa1 a1p a1n stepper tstep={tstep} vstep=0
xa2 a2p a2n stepper tstep={tstep} vstep=0
xa3 a3p a3n stepper tstep={tstep} vstep=1
xa4 a4p a4n stepper tstep={tstep} vstep=0
xstep vdda 0 a1p a1n a2p a2n a3p a3n a4p a4n stepp stepn sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en fbank_core
cstepp stepp 0 1p
cstepn stepn 0 1p

* quiet copy
xb1 b1p b1n stepper tstep={tstep} vstep=0
xb2 b2p b2n stepper tstep={tstep} vstep=0
xb3 b3p b3n stepper tstep={tstep} vstep=0
xb4 b4p b4n stepper tstep={tstep} vstep=0
xquiet vdda 0 b1p b1n b2p b2n b3p b3n b4p b4n quietp quietn sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en fbank_core
cquietp quietp 0 1p
cquietn quietn 0 1p

.save v(valid) v(slot0) v(slot1) v(stepp) v(stepn) v(quietp) v(quietn)
.tran 50n {tstop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata carryover_full.txt valid slot0 slot1 stepp stepn quietp quietn
.endc
.end
