bias start-up from zero current
.include ../build/xschem/tgate.spice

* case 1, steady supply and en rising at 2 us
vdd1 vdd1 0 {vdd}
vl1 vl1 0 {vdd}
ven1 ens1 0 pwl(0 0 2u 0 2.001u {vdd})
ren1 ens1 en1 1k
xb1 vdd1 0 en1 ib11 ib12 vcm1 pd1 pdb1 bias

* case 2, supply ramp from 0 in 1 us with en high
vdd2 vdd2 0 pwl(0 0 1u {vdd})
vl2 vl2 0 pwl(0 0 1u {vdd})
ven2 ens2 0 pwl(0 0 1u {vdd})
ren2 ens2 en2 1k
xb2 vdd2 0 en2 ib21 ib22 vcm2 pd2 pdb2 bias

* OTA ibias inputs, pfet diodes with 100 fF of wire
.subckt otain pin sup
xd pin pin sup sup sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cw pin 0 100f
.ends
vp11 ib11p ib11 0
vp12 ib12p ib12 0
vp21 ib21p ib21 0
vp22 ib22p ib22 0
xo11 ib11p vl1 otain
xo12 ib12p vl1 otain
xo21 ib21p vl2 otain
xo22 ib22p vl2 otain

* OTA pd switch gates and wire
cpd1 pd1 0 100f
cpdb1 pdb1 0 100f
cpd2 pd2 0 100f
cpdb2 pdb2 0 100f

* vcm loads
* Case 1 also carries two 0.5 pF plates swung to vcm +-0.25 V every 488 ns, as the CMFB refresh
* toggles through the wake clear.
xc1 vcm1 0 sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=102 m=102
xc2 vcm2 0 sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=102 m=102
vsp sp 0 {0.3*vdd+0.25}
vsn sn 0 {0.3*vdd-0.25}
vga ga0 0 pulse(0 {vdd} 0 1n 1n 240n 488n)
vgab gab0 0 pulse({vdd} 0 0 1n 1n 240n 488n)
vgb gb0 0 pulse(0 {vdd} 244n 1n 1n 240n 488n)
vgbb gbb0 0 pulse({vdd} 0 244n 1n 1n 240n 488n)
rga ga0 ga 1k
rgab gab0 gab 1k
rgb gb0 gb 1k
rgbb gbb0 gbb 1k
xta1 vcm1 pl1 ga gab vl1 0 tgate
xtb1 pl1 sp gb gbb vl1 0 tgate
xta2 vcm1 pl2 ga gab vl1 0 tgate
xtb2 pl2 sn gb gbb vl1 0 tgate
xp1 pl1 0 sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=10 m=10
xp2 pl2 0 sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=10 m=10

.control
save v(en1) v(vcm1) v(vcm2) i(vp11) i(vp12) i(vp21) i(vp22) i(vdd1) i(vdd2)
tran 2n 20u 0 2n

* take final values over the last microsecond
meas tran ib11f avg i(vp11) from=19u to=20u
meas tran ib12f avg i(vp12) from=19u to=20u
meas tran ib21f avg i(vp21) from=19u to=20u
meas tran ib22f avg i(vp22) from=19u to=20u
meas tran vcm2f avg v(vcm2) from=19u to=20u
meas tran vcm1pp pp v(vcm1) from=18u to=20u
meas tran idd1 avg i(vdd1) from=19u to=20u
meas tran idd1pd avg i(vdd1) from=0.5u to=1.9u
meas tran ib11pd avg i(vp11) from=0.5u to=1.9u
meas tran idd2 avg i(vdd2) from=19u to=20u
meas tran ten when v(en1)=0.9 rise=1

* sample vcm1 at the end of each load cycle, where the plates next take charge
let phase = time/488n - floor(time/488n)
let pick = (phase gt 0.985)*(phase lt 0.995)
let late = pick*(time gt 17u)
let vcm1f = mean(late*v(vcm1))/mean(late)

* find the last time each output is outside its band
let out11 = time*(abs(i(vp11)-ib11f) gt 0.01*abs(ib11f))
let out12 = time*pick*(abs(v(vcm1)-vcm1f) gt 1m)
let out21 = time*(abs(i(vp21)-ib21f) gt 0.01*abs(ib21f))
let out22 = time*(abs(v(vcm2)-vcm2f) gt 1m)
let start_en = 1e6*(max(vecmax(out11), vecmax(out12))-ten)
let start_ramp = 1e6*max(vecmax(out21), vecmax(out22))
let ib_en_us = 1e6*(vecmax(out11)-ten)
let vcm_en_us = 1e6*(vecmax(out12)-ten)

* report the figures
let ib1 = 1e6*ib11f
let ib2 = 1e6*ib12f
let ib1r = 1e6*ib21f
let vcm = vcm1f
let ripple = 1e3*vcm1pp
let idd = -1e6*idd1
let iddpd = -1e9*idd1pd
let ibpd = 1e9*ib11pd
let vcm2 = vcm2f
set s1 = "$&start_en" s2 = "$&start_ramp" s3 = "$&ib1" s4 = "$&ib2" s5 = "$&vcm" s6 = "$&idd" s7 = "$&iddpd"
set s8 = "$&ripple" s9 = "$&ib_en_us" s10 = "$&vcm_en_us" s11 = "$&ib1r" s12 = "$&ibpd" s13 = "$&vcm2"
echo "start_us = $s1"
echo "start_us = $s2"
echo "ib_ua = $s3"
echo "ib_ua = $s4"
echo "vcm_v = $s5"
echo "ib_ramp_ua = $s11"
echo "ib_settle_us = $s9"
echo "vcm_settle_us = $s10"
echo "vcm_ripple_mv = $s8"
echo "idd_run_ua = $s6"
echo "idd_pd_na = $s7"
echo "ib_pd_na = $s12"
echo "vcm_ramp_v = $s13"
.endc
.end
