* Filter bank under test

* Give vstep1 to vstep4 and the parameters of bank_fixture.spice, and include it, before this
* file.

xs1 in1p in1n stepper tstep={tstep} vstep={vstep1}
xs2 in2p in2n stepper tstep={tstep} vstep={vstep2}
xs3 in3p in3n stepper tstep={tstep} vstep={vstep3}
xs4 in4p in4n stepper tstep={tstep} vstep={vstep4}

* filter bank, 1 pF per side at its outputs
xdut vdda 0 vccd 0 in1p in1n in2p in2n in3p in3n in4p in4n outp outn clk pd slot0 slot1 valid ready fbank
coutp outp 0 1p
coutn outn 0 1p
cslot0 slot0 0 50f
cslot1 slot1 0 50f
cvalid valid 0 50f
cready ready 0 50f
