OTA core select-switch leakage onto an idle Cint
.include ../build/xschem/tgate.spice
.include ../build/xschem/tgate_lvt.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/driver.spice
.include ../spice/ota_core.spice

* sequencer output into a switch driver: 1 ns edges through 200 Ohm, running until tstop and
* then holding the level fin (0 or 1); high at the start if high=1
.subckt seqdrv e e_b l l_b vdd td=0 tw=100n per=1 high=0 tstop=1 fin=0
vpulse ip 0 pulse({high*vdd} {(1-high)*vdd} {td} 1n 1n {tw-1n} {per})
bgate iin 0 v = time < {tstop} ? v(ip) : {fin*vdd}
rin iin in 200
xdrv in e e_b l l_b vdd 0 driver
.ends

* supplies, bias and common mode
vdd vdd 0 {vdd}
* The drawn bias, enabled, feeds the core as fbank_core feeds A1; its second output goes into
* a diode like the other core's bias input, and its own vcm divider is left to its decoupling.
xbias vdd 0 vdd ibias ib2 vcmb pdo pdo_b bias
xmb2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
vcms vcms 0 {0.3*vdd}
rcm vcms vcm 1k
ccm vcm 0 10p
vpd pd 0 0
vpdb ipd_b 0 {vdd}
rpdb ipd_b pd_b 200

* Seven slots of 976 ns from h7 as in normal frames, taking channels 1 and 3 in turn, so that
* the CMFB is refreshed and each Cint's plates settle where the buses leave them. From 7.076 us
* the reset stays open and channel 3 stays selected, holding the output bus at +0.25 and -0.25 V
* about vcm for one frame, while channel 1 sits idle holding the opposite charge, so each of its
* output-side switches has 0.5 V across.
xrst rst_e rst_e_b rst_l rst_l_b vdd seqdrv td=244n tw=732n per=976n tstop=7.5u fin=0 high=1
xsel1 sel1_e sel1_e_b sel1_l sel1_l_b vdd seqdrv td=244n tw=732n per=1952n tstop=7.0u fin=0
xsel3 sel3_e sel3_e_b sel3_l sel3_l_b vdd seqdrv td=1220n tw=732n per=1952n tstop=7.5u fin=1
xcma cma_e cma_e_b cma_l cma_l_b vdd seqdrv td=244n tw=244n per=976n
xcmb cmb_e cmb_e_b cmb_l cmb_l_b vdd seqdrv td=0 tw=122n per=976n tstop=7.5u fin=0
voff off 0 0
von ion_b 0 {vdd}
ron ion_b on_b 200

xcore vdd 0 ibias vcm pd pd_b rst_e rst_e_b rst_l rst_l_b cma_e cma_e_b cma_l cma_l_b
+ cmb_e cmb_e_b cmb_l cmb_l_b
+ sel1_e sel1_e_b sel1_l sel1_l_b off on_b off on_b sel3_e sel3_e_b sel3_l sel3_l_b off on_b off on_b
+ sp sn op on
+ c1sn c1op c1sp c1on c2sn c2op c2sp c2on c3sn c3op c3sp c3on c4sn c4op c4sp c4on ota_core

* Cint of channels 1 to 4 (286, 286, 287 and 283 units per side), output-side bottom plates
xc1a c1sn_cap c1op sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=286 m=286
xc1b c1sp_cap c1on sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=286 m=286
xc2a c2sn c2op sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=286 m=286
xc2b c2sp c2on sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=286 m=286
xc3a c3sn c3op sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=287 m=287
xc3b c3sp c3on sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=287 m=287
xc4a c4sn c4op sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=283 m=283
xc4b c4sp c4on sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=283 m=283
cb1p c1op 0 286f
cb1n c1on 0 286f
cb2p c2op 0 286f
cb2n c2on 0 286f
cb3p c3op 0 287f
cb3n c3on 0 287f
cb4p c4op 0 283f
cb4n c4on 0 283f

* current of channel 1's summing-side switches into their plates, the only path that changes
* the held charge; the output-side plates only move each floating Cint as a whole
vma c1sn c1sn_cap 0
vmb c1sp c1sp_cap 0

* held charges: channel 3 drives the bus to +0.5 V, channel 1 holds -0.5 V, the others none
.ic v(c3sn)={0.3*vdd} v(c3op)={0.3*vdd+0.25} v(c3sp)={0.3*vdd} v(c3on)={0.3*vdd-0.25}
.ic v(c1sn)={0.3*vdd} v(c1op)={0.3*vdd-0.25} v(c1sp)={0.3*vdd} v(c1on)={0.3*vdd+0.25}
.ic v(c2sn)={0.3*vdd} v(c2op)={0.3*vdd} v(c2sp)={0.3*vdd} v(c2on)={0.3*vdd}
.ic v(c4sn)={0.3*vdd} v(c4op)={0.3*vdd} v(c4sp)={0.3*vdd} v(c4on)={0.3*vdd}

* start the CMFB control near its working point, a PMOS gate drop below vdd, and the buses at vcm
.ic v(xcore.vc)={vdd-1.15} v(op)={0.3*vdd} v(on)={0.3*vdd} v(sp)={0.3*vdd} v(sn)={0.3*vdd}

* macro output load
cxp op 0 1p
cxn on 0 1p

* Tight tolerances: the figure is a few microvolts on a 14 pF node.
.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-15
.control
save op on c1sn c1op c1sp c1on vma#branch vmb#branch
echo "ota_leak: seven slots, then one frame with the bus at full scale past idle channel 1"
tran 0.5n 11.5u 0 1n
let va = v(c1op)-v(c1sn)
let vb = v(c1on)-v(c1sp)
let vbus = v(op)-v(on)
meas tran a_start find va at=7.5u
meas tran a_end find va at=11.404u
meas tran b_start find vb at=7.5u
meas tran b_end find vb at=11.404u
meas tran bus_mid find vbus at=9.5u
meas tran qa integ vma#branch from=7.5u to=11.404u
meas tran qb integ vmb#branch from=7.5u to=11.404u

* Cint of 286 units of 49 fF
let cint = 286*49f
let leak_uv = abs(qa-qb)/cint*1e6
let side_leak_uv = max(abs(qa),abs(qb))/cint*1e6
let drift_uv = abs((a_end-a_start)-(b_end-b_start))*1e6
let bus_v = bus_mid
print leak_uv side_leak_uv drift_uv bus_v
.endc
.end
