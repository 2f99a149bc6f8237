OTA loop gains of ota_core at unity feedback, channel 4 and clear-state loads
.include ../spice/ota_core.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/tgate_lvt.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice

* The differential loop is broken by a Tian probe: a series source in every feedback branch at
* the c* ports, all driven together, which equals one source at the outputs, and a test current
* into the outputs. The clear state's internal reset switches cannot take a source, so they stay
* open and an identical external pair closes the reset with its own source. The CMFB loop and
* the first stage's common-mode loop close inside ota_core, so their gains come from Blackman's
* formula, T = Zkilled/Zclosed - 1, with a test current into a node of the loop, closed and then
* killed for AC only by a large capacitor on the loop's control node (vc, cs), which leaves the
* operating point alone. The switched capacitors hold charge, which DC analysis cannot see: each
* held charge is a 1 GOhm branch that carries it as a fixed voltage, far above the capacitors'
* impedance near the crossovers.

* supplies, bias and common mode
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* The drawn bias, enabled, feeds the two cores as fbank_core feeds A1 and A2; its own vcm divider
* is left to its decoupling, and the cores take vcm from the source below.
xbias vdd 0 hi ib1 ib2 vcmb pdo pdo_b bias
vcms vcms 0 {0.3*vdd}
rcm vcms vcm 100
ccm vcm 0 10p

* kill capacitors, open until altered
.param ckill=1e-18

* held charge of the CMFB sense caps: vc sits at vref plus the output common-mode error
.subckt hold outp outn vc vcm vref
rp outp hp 1e9
rn outn hn 1e9
ep hp vc vcm vref 1
en hn vc vcm vref 1
.ends

* one channel's two Cint on the c* ports; units of 49 fF
.subckt cint csn cop csp con vcm vss units=283
xca csn cop sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF={units} m={units}
xcb csp con sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF={units} m={units}
* output-side bottom plates, about 2% of Cint
cbp cop vss {units*1f}
cbn con vss {units*1f}
rha csn cop 1e9
rhb csp con 1e9
rga csn vcm 1e9
rgb csp vcm 1e9
.ends

* input and output capacitors of the channels, straight to vcm
.subckt units a b units=1
xc a b sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF={units} m={units}
.ends

* channel 4 in phase 1: only channel 4 selected, reset open, cmfb_a refreshing
xc1 vdd 0 ib1 vcm lo hi lo hi lo hi hi lo hi lo lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi hi lo hi lo
+ sp1 sn1 op1 on1
+ a11sn a11op a11sp a11on a12sn a12op a12sp a12on a13sn a13op a13sp a13on a14sn a14op a14sp a14on
+ ota_core
xi11 a11sn a11op a11sp a11on vcm 0 cint units=286
xi12 a12sn a12op a12sp a12on vcm 0 cint units=286
xi13 a13sn a13op a13sp a13on vcm 0 cint units=287
xi14 a14sn b14op a14sp b14on vcm 0 cint units=283
vt14p b14op a14op dc 0 ac 0
vt14n b14on a14on dc 0 ac 0
xk1p sp1 vcm units units=76.8
xk1n sn1 vcm units units=76.8
cx1p op1 0 1p
cx1n on1 0 1p

* clear state: every channel selected, reset closed outside, cmfb_b across outputs and vc
xc2 vdd 0 ib2 vcm lo hi lo hi lo hi lo hi lo hi hi lo hi lo
+ hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo
+ sp2 sn2 op2 on2
+ a21sn a21op a21sp a21on a22sn a22op a22sp a22on a23sn a23op a23sp a23on a24sn a24op a24sp a24on
+ ota_core
xi21 a21sn b21op a21sp b21on vcm 0 cint units=286
xi22 a22sn b22op a22sp b22on vcm 0 cint units=286
xi23 a23sn b23op a23sp b23on vcm 0 cint units=287
xi24 a24sn b24op a24sp b24on vcm 0 cint units=283
vt21p b21op a21op dc 0 ac 0
vt21n b21on a21on dc 0 ac 0
vt22p b22op a22op dc 0 ac 0
vt22n b22on a22on dc 0 ac 0
vt23p b23op a23op dc 0 ac 0
vt23n b23on a23on dc 0 ac 0
vt24p b24op a24op dc 0 ac 0
vt24n b24on a24on dc 0 ac 0
xr2p op2 r2p hi lo vdd 0 tgate
xr2n on2 r2n hi lo vdd 0 tgate
vt2rp sn2 r2p dc 0 ac 0
vt2rn sp2 r2n dc 0 ac 0
* K5 to the A2 summing bus and K3 to vcm, all four channels
xk2p op2 vcm units units=124.7
xk2n on2 vcm units units=124.7
cx2p op2 0 1p
cx2n on2 0 1p

* Inner nets of ota_core, all named here: the CMFB control vc, vref, and the first stage's
* load gate vb3 and sense node cs.
xh1 op1 on1 xc1.vc vcm xc1.vref hold
xh2 op2 on2 xc2.vc vcm xc2.vref hold
ckvc1 xc1.vc 0 {ckill}
ckvc2 xc2.vc 0 {ckill}
ckcs1 xc1.xota.cs 0 {ckill}
ckcs2 xc2.xota.cs 0 {ckill}
ib31 0 xc1.xota.vb3 dc 0 ac 0
ib32 0 xc2.xota.vb3 dc 0 ac 0

* test currents into the outputs
iop1 0 op1 dc 0 ac 0
ion1 0 on1 dc 0 ac 0
iop2 0 op2 dc 0 ac 0
ion2 0 on2 dc 0 ac 0

.control
save op1 on1 op2 on2 sp1 sn1 sp2 sn2 xc1.xota.vb3 xc2.xota.vb3
+ vt14p#branch vt21p#branch vt22p#branch vt23p#branch vt24p#branch vt2rp#branch

* offset at the operating point, where the clear state closes the reset
op
let offset_mv = (v(op2)-v(on2))*1e3
echo "offset_mv = $&offset_mv"

* differential loop: voltage injection in every branch, then current injection at the outputs
echo "ota_ac: differential loop, voltage and current injection"
alter @vt14p[acmag] = 1
alter @vt21p[acmag] = 1
alter @vt22p[acmag] = 1
alter @vt23p[acmag] = 1
alter @vt24p[acmag] = 1
alter @vt2rp[acmag] = 1
alter @vt14n[acmag] = -1
alter @vt21n[acmag] = -1
alter @vt22n[acmag] = -1
alter @vt23n[acmag] = -1
alter @vt24n[acmag] = -1
alter @vt2rn[acmag] = -1
ac dec 40 1 1g
alter @vt14p[acmag] = 0
alter @vt21p[acmag] = 0
alter @vt22p[acmag] = 0
alter @vt23p[acmag] = 0
alter @vt24p[acmag] = 0
alter @vt2rp[acmag] = 0
alter @vt14n[acmag] = 0
alter @vt21n[acmag] = 0
alter @vt22n[acmag] = 0
alter @vt23n[acmag] = 0
alter @vt24n[acmag] = 0
alter @vt2rn[acmag] = 0
alter @iop1[acmag] = 1
alter @ion1[acmag] = -1
alter @iop2[acmag] = 1
alter @ion2[acmag] = -1
ac dec 40 1 1g

* CMFB loop: a common-mode test current, closed, then with vc killed
echo "ota_ac: CMFB loop, closed and killed"
alter @ion1[acmag] = 1
alter @ion2[acmag] = 1
ac dec 40 1 1g
alter ckvc1 = 1
alter ckvc2 = 1
ac dec 40 1 1g
alter ckvc1 = 1e-18
alter ckvc2 = 1e-18

* first-stage common-mode loop: a test current into vb3, closed, then with cs killed
echo "ota_ac: first-stage common-mode loop, closed and killed"
alter @iop1[acmag] = 0
alter @ion1[acmag] = 0
alter @iop2[acmag] = 0
alter @ion2[acmag] = 0
alter @ib31[acmag] = 1
alter @ib32[acmag] = 1
ac dec 40 1 1g
alter ckcs1 = 1
alter ckcs2 = 1
ac dec 40 1 1g

* Tian's loop gain at one source between the output and every branch, T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac2
let f = frequency
let in1 = -vt14p#branch
let in2 = -(vt21p#branch+vt22p#branch+vt23p#branch+vt24p#branch+vt2rp#branch)
let tv1 = -ac1.v(op1)/(ac1.v(op1)+1)
let tv2 = -ac1.v(op2)/(ac1.v(op2)+1)
let ti1 = (1-in1)/in1
let ti2 = (1-in2)/in2
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)

* Blackman's loop gains, T = Zkilled/Zclosed - 1
let c1 = (ac4.v(op1)+ac4.v(on1))/(ac3.v(op1)+ac3.v(on1)) - 1
let c2 = (ac4.v(op2)+ac4.v(on2))/(ac3.v(op2)+ac3.v(on2)) - 1
let s1 = ac6.v(xc1.xota.vb3)/ac5.v(xc1.xota.vb3) - 1
let s2 = ac6.v(xc2.xota.vb3)/ac5.v(xc2.xota.vb3) - 1

* open-loop gain: loop gain at 1 Hz over the feedback factor of the closed loop
let ga1 = db(t1)-db((v(sp1)-v(sn1))/(v(op1)-v(on1)))
let ga2 = db(t2)-db((v(sp2)-v(sn2))/(v(op2)-v(on2)))
* phase margin as the distance from -180 degrees, which never reads high for a wrapped phase
let mt1 = db(t1)
let mt2 = db(t2)
let mc1 = db(c1)
let mc2 = db(c2)
let ms1 = db(s1)
let ms2 = db(s2)
let pt1 = 180-abs(ph(t1))*180/pi
let pt2 = 180-abs(ph(t2))*180/pi
let pc1 = 180-abs(ph(c1))*180/pi
let pc2 = 180-abs(ph(c2))*180/pi
let ps1 = 180-abs(ph(s1))*180/pi
let ps2 = 180-abs(ph(s2))*180/pi
meas ac gain_ch4 find ga1 at=1
meas ac gain_clear find ga2 at=1
meas ac loop_dc_ch4 find mt1 at=1
meas ac cm_loop_dc_ch4 find mc1 at=1
meas ac cm1_loop_dc_ch4 find ms1 at=1
meas ac ugf_ch4 when mt1=0 fall=1
meas ac ugf_clear when mt2=0 fall=1
meas ac cm_ugf_ch4 when mc1=0 fall=1
meas ac cm_ugf_clear when mc2=0 fall=1
meas ac cm1_ugf_ch4 when ms1=0 fall=1
meas ac cm1_ugf_clear when ms2=0 fall=1
meas ac pm_ch4 find pt1 when mt1=0 fall=1
meas ac pm_clear find pt2 when mt2=0 fall=1
meas ac cm_pm_ch4 find pc1 when mc1=0 fall=1
meas ac cm_pm_clear find pc2 when mc2=0 fall=1
meas ac cm1_pm_ch4 find ps1 when ms1=0 fall=1
meas ac cm1_pm_clear find ps2 when ms2=0 fall=1
let ugf_ch4_mhz = ugf_ch4/1e6
let ugf_clear_mhz = ugf_clear/1e6
let cm_ugf_ch4_mhz = cm_ugf_ch4/1e6
let cm_ugf_clear_mhz = cm_ugf_clear/1e6
let cm1_ugf_ch4_mhz = cm1_ugf_ch4/1e6
let cm1_ugf_clear_mhz = cm1_ugf_clear/1e6

* channel 4 load first, then the clear-state load
echo "gain_db = $&gain_ch4"
echo "pm_deg = $&pm_ch4"
echo "cm_pm_deg = $&cm_pm_ch4"
echo "cm1_pm_deg = $&cm1_pm_ch4"
echo "gain_db = $&gain_clear"
echo "pm_deg = $&pm_clear"
echo "cm_pm_deg = $&cm_pm_clear"
echo "cm1_pm_deg = $&cm1_pm_clear"
print ugf_ch4_mhz ugf_clear_mhz cm_ugf_ch4_mhz cm_ugf_clear_mhz cm1_ugf_ch4_mhz cm1_ugf_clear_mhz
.endc
.end
