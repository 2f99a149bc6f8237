OTA loop gain at unity feedback, channel 4 and clear-state loads
.include ../build/xschem/tgate.spice
.include ../build/xschem/tgate_lvt.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice

* Both loops are broken at the OTA outputs by a Tian probe per side (series source vt, shunt
* source it), with the CMFB and every switch on the network side. The switched capacitors hold
* charge, which DC analysis cannot see: each held charge is a 1 GOhm branch that carries it as
* a fixed voltage, far above the capacitors' impedance near the crossovers.

* supplies, bias and common mode
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vcms vcms 0 {0.3*vdd}
rcm vcms vcm 100
ccm vcm 0 10p

* held charge of the CMFB sense caps: vc sits at vref plus the output common-mode error
.subckt hold outp outn vc vcm vref
rp outp hp 1e9
rn outn hn 1e9
ep hp vc vcm vref 1
en hn vc vcm vref 1
.ends

* Cint with its four select switches, idle or selected; units of 49 fF
.subckt slot sp sn op on vcm e e_b l l_b vdd vss units=283
xsn sn csn e e_b vdd vss tgate
xsp sp csp e e_b vdd vss tgate
xop cop op l l_b vdd vss tgate_lvt
xon con on l l_b vdd vss tgate_lvt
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

* channel 4 in phase 1: only slot 4 selected, reset open, cmfb_a refreshing
ib1 ib1 0 10u
xota1 vdd 0 sp1 sn1 ap1 an1 ib1 lo hi vc1 vref1 vcm ota
vtp1 op1 ap1 dc 0 ac 0
vtn1 on1 an1 dc 0 ac 0
itp1 0 op1 dc 0 ac 0
itn1 0 on1 dc 0 ac 0
xcm1 vdd 0 op1 on1 vc1 vcm vref1 lo hi hi lo hi lo lo hi lo hi cmfb
xh1 op1 on1 vc1 vcm vref1 hold
xr1p op1 sn1 lo hi vdd 0 tgate
xr1n on1 sp1 lo hi vdd 0 tgate
xs11 sp1 sn1 op1 on1 vcm lo hi lo hi vdd 0 slot units=286
xs12 sp1 sn1 op1 on1 vcm lo hi lo hi vdd 0 slot units=286
xs13 sp1 sn1 op1 on1 vcm lo hi lo hi vdd 0 slot units=287
xs14 sp1 sn1 op1 on1 vcm hi lo hi lo vdd 0 slot units=283
xk1p sp1 vcm units units=76.8
xk1n sn1 vcm units units=76.8
cw1sp sp1 0 60f
cw1sn sn1 0 60f
cw1op op1 0 80f
cw1on on1 0 80f
cq1p sn1 op1 2f
cq1n sp1 on1 2f
cx1p op1 0 1p
cx1n on1 0 1p

* clear state: every slot selected, reset closed, cmfb_b across outputs and vc
ib2 ib2 0 10u
xota2 vdd 0 sp2 sn2 ap2 an2 ib2 lo hi vc2 vref2 vcm ota
vtp2 op2 ap2 dc 0 ac 0
vtn2 on2 an2 dc 0 ac 0
itp2 0 op2 dc 0 ac 0
itn2 0 on2 dc 0 ac 0
xcm2 vdd 0 op2 on2 vc2 vcm vref2 lo hi lo hi lo hi hi lo hi lo cmfb
xh2 op2 on2 vc2 vcm vref2 hold
xr2p op2 sn2 hi lo vdd 0 tgate
xr2n on2 sp2 hi lo vdd 0 tgate
xs21 sp2 sn2 op2 on2 vcm hi lo hi lo vdd 0 slot units=286
xs22 sp2 sn2 op2 on2 vcm hi lo hi lo vdd 0 slot units=286
xs23 sp2 sn2 op2 on2 vcm hi lo hi lo vdd 0 slot units=287
xs24 sp2 sn2 op2 on2 vcm hi lo hi lo vdd 0 slot units=283
* K5 to the A2 summing bus and K3 to vcm, all four channels
xk2p op2 vcm units units=124.7
xk2n on2 vcm units units=124.7
cw2sp sp2 0 60f
cw2sn sn2 0 60f
cw2op op2 0 80f
cw2on on2 0 80f
cq2p sn2 op2 2f
cq2n sp2 on2 2f
cx2p op2 0 1p
cx2n on2 0 1p

.control
save ap1 an1 op1 on1 sp1 sn1 ap2 an2 op2 on2 sp2 sn2 vtp1#branch vtp2#branch

* differential voltage and current injection, then common mode
echo "ota_ac: differential voltage injection"
alter @vtp1[acmag] = 1
alter @vtn1[acmag] = -1
alter @vtp2[acmag] = 1
alter @vtn2[acmag] = -1
ac dec 40 1 1g
echo "ota_ac: differential current injection"
alter @vtp1[acmag] = 0
alter @vtn1[acmag] = 0
alter @vtp2[acmag] = 0
alter @vtn2[acmag] = 0
alter @itp1[acmag] = 1
alter @itn1[acmag] = -1
alter @itp2[acmag] = 1
alter @itn2[acmag] = -1
ac dec 40 1 1g
echo "ota_ac: common-mode voltage injection"
alter @itp1[acmag] = 0
alter @itn1[acmag] = 0
alter @itp2[acmag] = 0
alter @itn2[acmag] = 0
alter @vtp1[acmag] = 1
alter @vtn1[acmag] = 1
alter @vtp2[acmag] = 1
alter @vtn2[acmag] = 1
ac dec 40 1 1g
echo "ota_ac: common-mode current injection"
alter @vtp1[acmag] = 0
alter @vtn1[acmag] = 0
alter @vtp2[acmag] = 0
alter @vtn2[acmag] = 0
alter @itp1[acmag] = 1
alter @itn1[acmag] = 1
alter @itp2[acmag] = 1
alter @itn2[acmag] = 1
ac dec 40 1 1g

* loop gain from the two injections (Middlebrook), T = (Tv Ti - 1)/(Tv + Ti + 2)
let f = frequency
let a1 = (ac1.v(ap1)-ac1.v(an1))/(ac1.v(sp1)-ac1.v(sn1))
let a2 = (ac1.v(ap2)-ac1.v(an2))/(ac1.v(sp2)-ac1.v(sn2))
let tv1 = -ac1.v(ap1)/ac1.v(op1)
let ti1 = ac2.vtp1#branch/(1-ac2.vtp1#branch)
let tv2 = -ac1.v(ap2)/ac1.v(op2)
let ti2 = ac2.vtp2#branch/(1-ac2.vtp2#branch)
let cv1 = -ac3.v(ap1)/ac3.v(op1)
let ci1 = ac4.vtp1#branch/(1-ac4.vtp1#branch)
let cv2 = -ac3.v(ap2)/ac3.v(op2)
let ci2 = ac4.vtp2#branch/(1-ac4.vtp2#branch)
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let c1 = (cv1*ci1-1)/(cv1+ci1+2)
let c2 = (cv2*ci2-1)/(cv2+ci2+2)
let mt1 = db(t1)
let mt2 = db(t2)
let mc1 = db(c1)
let mc2 = db(c2)
let pt1 = 180+cph(t1)*180/pi
let pt2 = 180+cph(t2)*180/pi
let pc1 = 180+cph(c1)*180/pi
let pc2 = 180+cph(c2)*180/pi
let ga1 = db(a1)
let ga2 = db(a2)
meas ac gain_ch4 find ga1 at=1
meas ac gain_clear find ga2 at=1
meas ac ugf_ch4 when mt1=0 fall=1
meas ac ugf_clear when mt2=0 fall=1
meas ac cm_ugf_ch4 when mc1=0 fall=1
meas ac cm_ugf_clear when mc2=0 fall=1
meas ac pm_ch4 find pt1 when mt1=0 fall=1
meas ac pm_clear find pt2 when mt2=0 fall=1
meas ac cm_pm_ch4 find pc1 when mc1=0 fall=1
meas ac cm_pm_clear find pc2 when mc2=0 fall=1
meas ac loop_dc_ch4 find mt1 at=1
meas ac cm_loop_dc_ch4 find mc1 at=1
let ugf_ch4_mhz = ugf_ch4/1e6
let ugf_clear_mhz = ugf_clear/1e6
let cm_ugf_ch4_mhz = cm_ugf_ch4/1e6
let cm_ugf_clear_mhz = cm_ugf_clear/1e6

* channel 4 load first, then the clear-state load
echo "gain_db = $&gain_ch4"
echo "pm_deg = $&pm_ch4"
echo "cm_pm_deg = $&cm_pm_ch4"
echo "gain_db = $&gain_clear"
echo "pm_deg = $&pm_clear"
echo "cm_pm_deg = $&cm_pm_clear"
print ugf_ch4_mhz ugf_clear_mhz cm_ugf_ch4_mhz cm_ugf_clear_mhz
.endc
.end
