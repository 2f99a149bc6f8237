DC transfer of both OTAs with their bias, differential input to output

* The model bench puts the corner, the cells and the levels above them before this body.

* Both cores as in channel 4's slot: reset open, channel 4 selected. The load is capacitive, so
* a DC sweep sees only the select switches. vc holds vref plus the output common mode less vcm,
* as a settled switched-capacitor CMFB holds it, and the refresh capacitors sit between vref and
* vcm as in cmfb_a.

* supplies, bias and common mode
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
xbias vdda 0 hi ib1 ib2 vcm pda pda_b bias

* A1 and A2
xa1 vdda 0 ib1 vcm pda pda_b lo hi lo hi hi lo hi lo lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi hi lo hi lo
+ sp1 sn1 op1 on1
+ a1c1sn a1c1op a1c1sp a1c1on a1c2sn a1c2op a1c2sp a1c2on a1c3sn a1c3op a1c3sp a1c3on a1c4sn a1c4op a1c4sp a1c4on ota_core
xa2 vdda 0 ib2 vcm pda pda_b lo hi lo hi hi lo hi lo lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi hi lo hi lo
+ sp2 sn2 op2 on2
+ a2c1sn a2c1op a2c1sp a2c1on a2c2sn a2c2op a2c2sp a2c2on a2c3sn a2c3op a2c3sp a2c3on a2c4sn a2c4op a2c4sp a2c4on ota_core
bvc1 xa1.vc 0 v = v(xa1.vref) + (v(op1)+v(on1))/2 - v(vcm)
bvc2 xa2.vc 0 v = v(xa2.vref) + (v(op2)+v(on2))/2 - v(vcm)

* idle channels' plates, held at vcm through their open switches
.subckt idle c1sn c1op c1sp c1on c2sn c2op c2sp c2on c3sn c3op c3sp c3on vcm
r1 c1sn vcm 1g
r2 c1op vcm 1g
r3 c1sp vcm 1g
r4 c1on vcm 1g
r5 c2sn vcm 1g
r6 c2op vcm 1g
r7 c2sp vcm 1g
r8 c2on vcm 1g
r9 c3sn vcm 1g
r10 c3op vcm 1g
r11 c3sp vcm 1g
r12 c3on vcm 1g
.ends idle
xidle1 a1c1sn a1c1op a1c1sp a1c1on a1c2sn a1c2op a1c2sp a1c2on a1c3sn a1c3op a1c3sp a1c3on vcm idle
xidle2 a2c1sn a2c1op a2c1sp a2c1on a2c2sn a2c2op a2c2sp a2c2on a2c3sn a2c3op a2c3sp a2c3on vcm idle

* Close each loop at unity gain around a target, so that the input is the target less the
* output, and sweep the target from zero outwards in each direction. The input is clamped to
* 20 mV: a loop that may drive the inputs past the rails finds a second, latched solution.
vtarget target 0 0
bdrive1 drive1 0 v = max(min(v(target) - v(op1) + v(on1), 20m), -20m)
bsp1 sp1 0 v = v(vcm) + v(drive1)/2
bsn1 sn1 0 v = v(vcm) - v(drive1)/2
bdrive2 drive2 0 v = max(min(v(target) - v(op2) + v(on2), 20m), -20m)
bsp2 sp2 0 v = v(vcm) + v(drive2)/2
bsn2 sn2 0 v = v(vcm) - v(drive2)/2

.control
* Under the HSPICE compatibility that signoff sets, each point of a DC sweep starts its operating
* point over with gmin stepping, about 0.3 s a point, so the sweep takes 40 mV steps; the model
* interpolates between them.
set wr_singlescale
set wr_vecnames
echo "model_dc: both OTAs, target from 0 to 1 V"
dc vtarget 0 1 40m
let vin_bp = v(sp1)-v(sn1)
let vout_bp = v(op1)-v(on1)
let cm_bp = (v(op1)+v(on1))/2-v(vcm)
let vin_lp = v(sp2)-v(sn2)
let vout_lp = v(op2)-v(on2)
let cm_lp = (v(op2)+v(on2))/2-v(vcm)
wrdata model_dc_up.txt vin_bp vout_bp cm_bp vin_lp vout_lp cm_lp
echo "model_dc: both OTAs, target from 0 to -1 V"
dc vtarget 0 -1 -40m
let vin_bp = v(sp1)-v(sn1)
let vout_bp = v(op1)-v(on1)
let cm_bp = (v(op1)+v(on1))/2-v(vcm)
let vin_lp = v(sp2)-v(sn2)
let vout_lp = v(op2)-v(on2)
let cm_lp = (v(op2)+v(on2))/2-v(vcm)
wrdata model_dc_down.txt vin_bp vout_bp cm_bp vin_lp vout_lp cm_lp
.endc
