Supply current with the sequencer as kit cells
.include ../spice/seq_gates.spice
.include ../spice/macro.spice
.options klu

* four frames after the wake, inputs at rest
.param tclk={1/4.096meg} thalf={tclk/2} tframe={32*thalf} tclkon=0
.param tpd=1u tstart={53*tclk} tstep=1
.param vstep1=0 vstep2=0 vstep3=0 vstep4=0
.param tlong=1 twake=2 nclk=1e9 tclkback=1
.include bank_fixture.spice
.include bank_dut.spice

.save i(vdda) i(vccd)
.tran 50n {tstart+4*tframe+10n}
.meas tran idd_ua avg par('-1e6*(i(vdda)+i(vccd))') from={tstart} to={tstart+4*tframe}
.meas tran analog_ua avg par('-1e6*i(vdda)') from={tstart} to={tstart+4*tframe}
.meas tran digital_ua avg par('-1e6*i(vccd)') from={tstart} to={tstart+4*tframe}
.end
