Summing islands, bus capacitance and sampling networks
.include model_fixture.spice

* a unit capacitor and a square of half its side, for the capacitance of any square
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 mult=1 m=1
vhalf half 0 dc 0 ac 1
xhalf half 0 sky130_fd_pr__cap_mim_m3_1 w=2.475 l=2.475 mult=1 m=1

* Sample 1 pF through each kind of closed plate switch from a level that also measures the
* capacitance: kT/C does not depend on the switch, so a capacitor's charge noise is that of 1 pF
* scaled by its capacitance. An LVT gate at level for the plates of K2, K3 and K5, and one at
* vdd/2 for the input plates of K4.
.subckt sample plate level vdd
xlvt level plate vdd 0 vdd 0 tgate_lvt
c1 plate 0 1p
.ends sample
vplate lplate 0 dc {level} ac 1
vinput linput 0 dc {vdd/2} ac 1
xplate plate lplate vdda sample
xinput input linput vdda sample

bnetworks networks 0 v = v(plate)+v(input)

.control
set wr_singlescale
set wr_vecnames

* Measure channel 1's islands at 1 kHz with both OTAs' outputs held: A1's in phase 1 holds K2
* to K4, A2's no K.
echo "model_caps: islands of channel 1 in phase 1"
alter @vhold1[dc] = 1
alter @vhold2[dc] = 1
ac lin 1 1k 1k
let island_bp = imag(2n/(v(xcore.s1p)-v(xcore.s1n)))/(2*pi*1k)
let island_lp = imag(2n/(v(xcore.s2p)-v(xcore.s2n)))/(2*pi*1k)
let c_unit = abs(imag(i(vunit)))/(2*pi*1k)
let c_half = abs(imag(i(vhalf)))/(2*pi*1k)
let c_plate = abs(imag(i(vplate)))/(2*pi*1k)
let c_input = abs(imag(i(vinput)))/(2*pi*1k)
print island_bp island_lp c_unit c_half c_plate c_input > model_caps.txt

* Measure the buses alone at 100 MHz, where the first stage no longer multiplies the input
* pair's gate-drain capacitance: the charge that a bus samples sees only this.
echo "model_caps: buses with no channel selected"
alter @vchan1[dc] = 0
ac lin 1 100meg 100meg
let bus_bp = imag(2n/(v(xcore.s1p)-v(xcore.s1n)))/(2*pi*100meg)
let bus_lp = imag(2n/(v(xcore.s2p)-v(xcore.s2n)))/(2*pi*100meg)
print bus_bp bus_lp >> model_caps.txt

* Integrate the noise of the sampling networks device by device: they share no device with
* the core.
echo "model_caps: the sampling networks"
alter @vhold1[dc] = 0
alter @vhold2[dc] = 0
alter @vphase1[dc] = 0
noise v(networks) vdrive dec 10 10 1t 1
print all > model_caps_networks.txt
.endc
