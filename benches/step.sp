Filter bank step response
.include ../spice/seq_rtl.spice
.include ../spice/macro.spice
.options klu

* timing: pd falls at 1 us, frames start 48 clocks after the next rising clock edge,
* and one quiet frame passes before the step
.param tclk={1/4.096meg} thalf={tclk/2} tframe={32*thalf} tclkon=0
.param tpd=1u tstart={53*tclk} tstep={tstart+tframe+2.5*thalf}
.param tstop={tstart+33*tframe+31.5*thalf}
.param vstep1=1 vstep2=1 vstep3=1 vstep4=1
.param tlong=1 twake=2 nclk=1e9 tclkback=1
.include bank_fixture.spice
.include bank_dut.spice

.save v(valid) v(slot0) v(slot1) v(outp) v(outn) v(in1p) v(in1n) v(in2p) v(in2n) v(in3p) v(in3n) v(in4p) v(in4n)
.tran 50n {tstop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt valid slot0 slot1 outp outn in1p in1n in2p in2n in3p in3n in4p in4n
.endc
.end
