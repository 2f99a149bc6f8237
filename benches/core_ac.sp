OTA core open-loop gain at unity feedback through channel 4's select switches

* The loop is broken at the channel's output plates by a Tian probe per side, outside the core,
* so that the select switches, the buses and the CMFB stay in the loop. vc is inside the core
* and holds only charge, which DC analysis cannot see: both refresh switches of the top plates
* and the bottom-plate switch to vcm are closed, so vc sits at vref, the control voltage that the
* vref branch gives for an output common mode at vcm. The differential gain does not depend on it.

* supplies, bias and common mode
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vcms vcms 0 {0.3*vdd}
rcm vcms vcm 100
ccm vcm 0 10p
* The drawn bias, enabled, feeds the core as fbank_core feeds A1; its second output goes into
* a diode like the other core's bias input, and its own vcm divider is left to its decoupling.
xbias vdd 0 hi ib ib2 vcmb pdo pdo_b bias
xmb2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1

* Cint with its charge held by 1 GOhm branches; units of 49 fF
.subckt cint sn op sp on vcm vss units=283
xca sn op sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF={units} m={units}
xcb sp on sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF={units} m={units}
* output-side bottom plates, about 2% of Cint
cbp op vss {units*1f}
cbn on vss {units*1f}
rha sn op 1e9
rhb sp on 1e9
rga sn vcm 1e9
rgb sp vcm 1e9
.ends

* input and output capacitors of the channels, straight to vcm
.subckt units a b units=1
xc a b sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF={units} m={units}
.ends

* core in phase 1 of channel 4: reset open, top plates refreshed to vref and tied to vc
xdut vdd 0 ib vcm lo hi lo hi lo hi hi lo hi lo hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi hi lo hi lo
+ sp sn op on
+ c1sn c1op c1sp c1on c2sn c2op c2sp c2on c3sn c3op c3sp c3on c4sn c4op c4sp c4on ota_core

* idle channels, and channel 4 with its probe
xc1 c1sn c1op c1sp c1on vcm 0 cint units=286
xc2 c2sn c2op c2sp c2on vcm 0 cint units=286
xc3 c3sn c3op c3sp c3on vcm 0 cint units=287
vtp cop c4op dc 0 ac 0
vtn con c4on dc 0 ac 0
itp 0 cop dc 0 ac 0
itn 0 con dc 0 ac 0
xc4 c4sn cop c4sp con vcm 0 cint units=283
xkp sp vcm units units=76.8
xkn sn vcm units units=76.8
cxp op 0 1p
cxn on 0 1p

.control
save op on sp sn
echo "core_ac: differential voltage injection"
alter @vtp[acmag] = 1
alter @vtn[acmag] = -1
ac dec 20 1 1g
let a = (v(op)-v(on))/(v(sp)-v(sn))
let ga = db(a)
meas ac gain find ga at=1
echo "gain_db = $&gain"
.endc
.end
