OTA supply current and wake at unity feedback
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice

* driver pair from one sequencer output: e off at the fall, l 1.5 ns later, both on 3 ns after the rise
.subckt pair e e_b l l_b td=0 tw=100n per=1 
ve ie 0 pulse(0 {vdd} {td+3n} 1n 1n {tw-4n} {per})
veb ieb 0 pulse({vdd} 0 {td+3n} 1n 1n {tw-4n} {per})
vl il 0 pulse(0 {vdd} {td+3n} 1n 1n {tw-2.5n} {per})
vlb ilb 0 pulse({vdd} 0 {td+3n} 1n 1n {tw-2.5n} {per})
re ie e 200
reb ieb e_b 200
rl il l 200
rlb ilb l_b 200
.ends

* supplies, bias and common mode
vdd vdd 0 {vdd}
ib ibias 0 pulse(0 10u 1u 100n 100n 1 2)
vcms vcms 0 {0.3*vdd}
rcm vcms vcm 1k
ccm vcm 0 2p
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpdb pdbs 0 pwl(0 0 1u 0 1.001u {vdd})
rpd pds pd 200
rpdb pdbs pd_b 200

* OTA, CMFB and reset switches at unity feedback
xota vdd 0 inp inn outp outn ibias pd pd_b vc vref vcm ota
xcmfb vdd 0 outp outn vc vcm vref pd pd_b cma_e cma_e_b cma_l cma_l_b cmb_e cmb_e_b cmb_l cmb_l_b cmfb
xrp outp inn rst_l rst_l_b vdd 0 tgate
xrn outn inp rst_l rst_l_b vdd 0 tgate
vrst rst_l 0 {vdd}
vrstb rst_l_b 0 0
clp outp 0 2p
cln outn 0 2p
cip inp 0 1p
cin inn 0 1p

* CMFB phases toggled every clock as in the wake, low in pd
xcma cma_e cma_e_b cma_l cma_l_b pair td=1u tw=244n per=488n
xcmb cmb_e cmb_e_b cmb_l cmb_l_b pair td=1.244u tw=244n per=488n

.control
echo "ota_dc: 1 us of power-down, then the wake with the CMFB refreshed every clock"
save vdd#branch outp outn vc vref vcm ibias xota.d1p xota.d1n xota.tail xota.vb3 xota.cs
tran 1n 12u
meas tran idd avg vdd#branch from=11u to=12u
meas tran ipd avg vdd#branch from=0.5u to=0.9u
let voc = (v(outp)+v(outn))/2 - v(vcm)
meas tran cm_err find voc at=12u
let cm_abs = abs(voc)
meas tran t_cm when cm_abs=10m cross=last
meas tran ibias_v find v(ibias) at=12u
let vd = v(outp)-v(outn)
meas tran vdiff find vd at=12u
meas tran vc_v find v(vc) at=12u
meas tran vref_v find v(vref) at=12u
meas tran vcm_v find v(vcm) at=12u
meas tran d1_v find v(xota.d1p) at=12u
meas tran tail_v find v(xota.tail) at=12u
meas tran vb3_v find v(xota.vb3) at=12u
meas tran cs_v find v(xota.cs) at=12u
let idd_ua = -idd*1e6
let ipd_ua = -ipd*1e6
let cm_err_mv = cm_err*1e3
let vdiff_mv = vdiff*1e3
let cm_wake_us = (t_cm-1u)*1e6
print idd_ua ipd_ua cm_err_mv vdiff_mv cm_wake_us
.endc
.end
