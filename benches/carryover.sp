Carryover from channel 3 into channel 4
.include ../spice/seq_rtl.spice
.include ../spice/macro.spice
.options klu
.options reltol=1e-5

* The carryover into channel 4 peaks near frame 32 after the step, so 37 frames are run after it.
.param tclk={1/4.096meg} thalf={tclk/2} tframe={32*thalf} tclkon=0
.param tpd=1u tstart={53*tclk} tstep={tstart+tframe+2.5*thalf}
.param tstop={tstart+38*tframe}
.param vstep1=0 vstep2=0 vstep3=1 vstep4=0
.include bank_fixture.spice

.save v(valid) v(slot0) v(slot1) v(outp) v(outn)
.tran 50n {tstop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata carry_step.txt valid slot0 slot1 outp outn
alterparam vstep3=0
reset
run
wrdata carry_quiet.txt valid slot0 slot1 outp outn
.endc
.end
