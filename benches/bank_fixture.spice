* Filter bank test fixture

* Give tclk, thalf, tpd, tclkon, tstep and vstep1 to vstep4 before this file.

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* clock from tclkon and power-down until tpd, through 100 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} {tclkon} 1n 1n {thalf-1n} {tclk})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pd_source pd 100

* differential step at tstep, common mode vdd/2, 1 kOhm per side
.subckt stepper p n tstep=1u vstep=1
vp sp 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+10n} {vdd/2+vstep/2})
vn sn 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+10n} {vdd/2-vstep/2})
rp sp p 1k
rn sn n 1k
.ends stepper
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
