OTA core reset residue after a full-scale slot
.include ../build/xschem/tgate.spice
.include ../build/xschem/tgate_lvt.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/driver.spice
.include ../spice/ota_core.spice

* sequencer output into a switch driver: 1 ns edges through 200 Ohm
.subckt seqdrv e e_b l l_b vdd td=0 tw=100n per=1 high=0
vin iin 0 pulse({high*vdd} {(1-high)*vdd} {td} 1n 1n {tw-1n} {per})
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

* Slots of 976 ns from h7: reset in h7,h0, channel 4 selected h1 to h6 with phase 1 in h1 to h3,
* cmfb_a in h1,h2 and cmfb_b in h7. Channel 4 is taken in every slot, so its Cint returns full
* scale to the bus each time; eight slots refresh the CMFB before the reset under test.
xrst rst_e rst_e_b rst_l rst_l_b vdd seqdrv td=244n tw=732n per=976n high=1
xsel4 sel4_e sel4_e_b sel4_l sel4_l_b vdd seqdrv td=244n tw=732n per=976n
xph1 ph1_e ph1_e_b ph1_l ph1_l_b vdd seqdrv td=244n tw=366n per=976n
xcma cma_e cma_e_b cma_l cma_l_b vdd seqdrv td=244n tw=244n per=976n
xcmb cmb_e cmb_e_b cmb_l cmb_l_b vdd seqdrv td=0 tw=122n per=976n
voff off 0 0
von ion_b 0 {vdd}
ron ion_b on_b 200

xcore vdd 0 ibias vcm pd pd_b rst_e rst_e_b rst_l rst_l_b cma_e cma_e_b cma_l cma_l_b
+ cmb_e cmb_e_b cmb_l cmb_l_b
+ off on_b off on_b off on_b off on_b off on_b off on_b sel4_e sel4_e_b sel4_l sel4_l_b
+ sp sn op on
+ c1sn c1op c1sp c1on c2sn c2op c2sp c2on c3sn c3op c3sp c3on c4sn c4op c4sp c4on ota_core

* channel 4: Cint of 283 units per side holding 0.5 V differential, output-side bottom plates
xca c4sn c4op sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=283 m=283
xcb c4sp c4on sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=283 m=283
cbp c4op 0 283f
cbn c4on 0 283f
.ic v(c4sn)={0.3*vdd} v(c4op)={0.3*vdd+0.25} v(c4sp)={0.3*vdd} v(c4on)={0.3*vdd-0.25}

* start the CMFB control near its working point, a PMOS gate drop below vdd, and the buses at vcm
.ic v(xcore.vc)={vdd-1.15} v(op)={0.3*vdd} v(on)={0.3*vdd} v(sp)={0.3*vdd} v(sn)={0.3*vdd}

* channel 4 phase-1 inputs: K2 55, K3 10.9 and K4 10.9 units per side onto the summing buses
xk1 sp kp ph1_e ph1_e_b vdd 0 tgate
xk2 sn kn ph1_e ph1_e_b vdd 0 tgate
xkp kp vcm sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=76.8 m=76.8
xkn kn vcm sky130_fd_pr__cap_mim_m3_1 W=4.95 L=4.95 MF=76.8 m=76.8

* idle channels' plates, held at vcm through their open switches
rc1 c1sn vcm 1g
rc2 c1op vcm 1g
rc3 c1sp vcm 1g
rc4 c1on vcm 1g
rc5 c2sn vcm 1g
rc6 c2op vcm 1g
rc7 c2sp vcm 1g
rc8 c2on vcm 1g
rc9 c3sn vcm 1g
rc10 c3op vcm 1g
rc11 c3sp vcm 1g
rc12 c3on vcm 1g

* macro output load
cxp op 0 1p
cxn on 0 1p

.options method=gear
.control
save op on sp sn vcm
echo "ota_residue: eight slots of channel 4"
tran 0.2n 8060n 0 1n
let vout = v(op)-v(on)
let vsum = v(sp)-v(sn)
let vcmo = (v(op)+v(on))/2-v(vcm)
meas tran vout_slot find vout at=7807n
meas tran vsum_rst find vsum at=8054n
meas tran cm_slot find vcmo at=7807n
let residue = abs(vsum_rst/vout_slot)
let cm_err_mv = cm_slot*1e3
print residue cm_err_mv
.endc
.end
