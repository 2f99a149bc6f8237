switch on-resistance, leakage and off capacitance
.include ../build/xschem/tgate.spice
.include ../build/xschem/tgate_lvt.spice

* closed switches, 10 mV across
vdd vdd 0 {vdd}
vnode a 0 {0.3*vdd}
vrg b a 0.01
xrg a b vdd 0 vdd 0 tgate
vnodel al 0 {0.3*vdd}
vrl bl al 0.01
xrl al bl vdd 0 vdd 0 tgate_lvt

* open switches at vcm, bus 0.5 V above or below
vhu hu 0 {0.3*vdd}
vbu bu 0 {0.3*vdd+0.5}
xlu hu bu 0 vdd vdd 0 tgate
vhd hd 0 {0.3*vdd}
vbd bd 0 {0.3*vdd-0.5}
xld hd bd 0 vdd vdd 0 tgate
vhul hul 0 {0.3*vdd}
vbul bul 0 {0.3*vdd+0.5}
xlul hul bul 0 vdd vdd 0 tgate_lvt
vhdl hdl 0 {0.3*vdd}
vbdl bdl 0 {0.3*vdd-0.5}
xldl hdl bdl 0 vdd vdd 0 tgate_lvt

* off-capacitance probes at vcm
vcp cp 0 dc {0.3*vdd} ac 1
vcq cq 0 {0.3*vdd}
xcap cp cq 0 vdd vdd 0 tgate
vcpl cpl 0 dc {0.3*vdd} ac 1
vcql cql 0 {0.3*vdd}
xcapl cpl cql 0 vdd vdd 0 tgate_lvt

.control
* read the leakage at the operating point
op
let vd = v(vdd)
let vcm = 0.3*vd
let tg_leak_pa = 1e12*max(abs(i(vhu)), abs(i(vhd)))
let lvt_leak_pa = 1e12*max(abs(i(vhul)), abs(i(vhdl)))
set leak = "$&tg_leak_pa" leakl = "$&lvt_leak_pa"
let lo = vcm
let hi = vcm+0.05
let lol = vcm-0.25
let hil = vcm+0.25
let loi = vd/2-0.25
let hii = vd/2+0.25
set lo = "$&lo" hi = "$&hi" lol = "$&lol" hil = "$&hil" loi = "$&loi" hii = "$&hii"
echo "tgate held node at $&vcm V, 0.5 V across"

* sweep the regular-Vt gate over vcm to vcm+0.05
dc vnode $lo $hi 0.005
let r = 0.01/abs(i(vrg))
let tg_ron_ohm = vecmax(r)
set ron = "$&tg_ron_ohm"

* sweep the LVT gate over the output swing and the input range
dc vnodel $lol $hil 0.01
let r = 0.01/abs(i(vrl))
let lvt_ron_ohm = vecmax(r)
set ronl = "$&lvt_ron_ohm"
dc vnodel $loi $hii 0.01
let r = 0.01/abs(i(vrl))
let lvt_ron_in_ohm = vecmax(r)
set ronin = "$&lvt_ron_in_ohm"

* take the off capacitance at 1 MHz
ac lin 1 1e6 1e6
let tg_coff_ff = 1e15*abs(imag(i(vcp)))/(2*pi*1e6)
let lvt_coff_ff = 1e15*abs(imag(i(vcpl)))/(2*pi*1e6)

* report the figures
echo "tg_ron_ohm = $ron"
echo "tg_leak_pa = $leak"
echo "lvt_ron_ohm = $ronl"
echo "lvt_ron_in_ohm = $ronin"
echo "lvt_leak_pa = $leakl"
print tg_coff_ff lvt_coff_ff
.endc
.end
