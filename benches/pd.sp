Power-down current
.include ../spice/seq_rtl.spice
.include ../spice/macro.spice
.options klu

* pd stays high and the clock never starts
.param tclk={1/4.096meg} thalf={tclk/2} tclkon=1 tpd=1 tstep=1
.param vstep1=0 vstep2=0 vstep3=0 vstep4=0
.param tlong=3 twake=4 nclk=1e9 tclkback=1
.include bank_fixture.spice
.include bank_dut.spice

.save i(vdda) i(vccd)
.tran 10n 10u
.meas tran ipd_ua avg par('-1e6*(i(vdda)+i(vccd))') from=5u to=10u
.end
