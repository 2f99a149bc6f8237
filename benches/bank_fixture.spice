* Filter bank sources

* Give tclk, thalf, tclkon, nclk, tclkback, tpd, tlong, twake and tstep before this file.

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* clock for nclk periods from tclkon and again from tclkback, and power-down until tpd and again
* from tlong to twake, through 100 ohm with 1 ns edges
vclk clk_first 0 pulse(0 {vdd} {tclkon} 1n 1n {thalf-1n} {tclk} {nclk})
vclkb clk_source clk_first pulse(0 {vdd} {tclkback} 1n 1n {thalf-1n} {tclk})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0 {tlong} 0 {tlong+1n} {vdd} {twake} {vdd} {twake+1n} 0)
rpd pd_source pd 100

* differential step at tstep, common mode vdd/2, 1 kOhm per side
.subckt stepper p n tstep=1u vstep=1
vp sp 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+10n} {vdd/2+vstep/2})
vn sn 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+10n} {vdd/2-vstep/2})
rp sp p 1k
rn sn n 1k
.ends stepper
