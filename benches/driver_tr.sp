driver delays, edges and break-before-make
.include ../build/xschem/tgate_lvt.spice

vdd vdd 0 {vdd}
vcm cm 0 {0.3*vdd}
vdl vdl 0 {vdd}

* two sequencer outputs swapping on one edge, 1 ns edges through 1 kOhm
vsa sa 0 pwl(0 {vdd} 20n {vdd} 21n 0 70n 0 71n {vdd})
vsb sb 0 pwl(0 0 20n 0 21n {vdd} 70n {vdd} 71n 0)
rsa sa ina 1k
rsb sb inb 1k
xda ina ea eba la lba vdd 0 driver
xdb inb eb ebb lb lbb vdd 0 driver

* ten tgate_lvt gates and 50 fF of wire per output
.subckt gates on on_b vdd cm
x1 cm cm on on_b vdd 0 tgate_lvt
x2 cm cm on on_b vdd 0 tgate_lvt
x3 cm cm on on_b vdd 0 tgate_lvt
x4 cm cm on on_b vdd 0 tgate_lvt
x5 cm cm on on_b vdd 0 tgate_lvt
x6 cm cm on on_b vdd 0 tgate_lvt
x7 cm cm on on_b vdd 0 tgate_lvt
x8 cm cm on on_b vdd 0 tgate_lvt
x9 cm cm on on_b vdd 0 tgate_lvt
x10 cm cm on on_b vdd 0 tgate_lvt
cw1 on 0 50f
cw2 on_b 0 50f
.ends
xga1 ea eba vdl cm gates
xga2 la lba vdl cm gates
xgb1 eb ebb vdl cm gates
xgb2 lb lbb vdl cm gates

.control
save v(vdd) v(ina) v(inb) v(ea) v(eba) v(la) v(lba) v(eb) v(ebb) v(lb) v(lbb) i(vdd)
tran 5p 100n
let vd = v(vdd)[0]
let mid = 0.5*vd
let lo = 0.1*vd
let hi = 0.9*vd
set mid = "$&mid" lo = "$&lo" hi = "$&hi"

* time the input edges and the outputs of driver a
meas tran tinf when v(ina)=$mid fall=1
meas tran tinr when v(ina)=$mid rise=1
meas tran tef when v(ea)=$mid fall=1
meas tran ter when v(ea)=$mid rise=1
meas tran tebr when v(eba)=$mid rise=1
meas tran tebf when v(eba)=$mid fall=1
meas tran tlf when v(la)=$mid fall=1
meas tran tlr when v(la)=$mid rise=1
meas tran tlbr when v(lba)=$mid rise=1
meas tran tlbf when v(lba)=$mid fall=1
let e_fall_ns = 1e9*(tef-tinf)
let e_rise_ns = 1e9*(ter-tinr)
let l_fall_ns = 1e9*(tlf-tinf)
let l_rise_ns = 1e9*(tlr-tinr)
let gap_ns = 1e9*(tlf-tef)
let skew_ns = 1e9*max(max(abs(tebr-tef), abs(tebf-ter)), max(abs(tlbr-tlf), abs(tlbf-tlr)))

* find the 10-90 edges of driver a
meas tran ef1 when v(ea)=$hi fall=1
meas tran ef2 when v(ea)=$lo fall=1
meas tran er1 when v(ea)=$lo rise=1
meas tran er2 when v(ea)=$hi rise=1
meas tran ebr1 when v(eba)=$lo rise=1
meas tran ebr2 when v(eba)=$hi rise=1
meas tran ebf1 when v(eba)=$hi fall=1
meas tran ebf2 when v(eba)=$lo fall=1
meas tran lf1 when v(la)=$hi fall=1
meas tran lf2 when v(la)=$lo fall=1
meas tran lr1 when v(la)=$lo rise=1
meas tran lr2 when v(la)=$hi rise=1
meas tran lbr1 when v(lba)=$lo rise=1
meas tran lbr2 when v(lba)=$hi rise=1
meas tran lbf1 when v(lba)=$hi fall=1
meas tran lbf2 when v(lba)=$lo fall=1
let edge_e = max(max(ef2-ef1, er2-er1), max(ebr2-ebr1, ebf2-ebf1))
let edge_l = max(max(lf2-lf1, lr2-lr1), max(lbr2-lbr1, lbf2-lbf1))
let edge_ns = 1e9*max(edge_e, edge_l)

* take break-before-make on both edges: last gate of one driver off at 10 %, first of the other on at 10 %
meas tran aoff1 when v(la)=$lo fall=1
meas tran aoff2 when v(lba)=$hi rise=1
meas tran bon1 when v(eb)=$lo rise=1
meas tran bon2 when v(ebb)=$hi fall=1
meas tran bon3 when v(lb)=$lo rise=1
meas tran bon4 when v(lbb)=$hi fall=1
meas tran boff1 when v(lb)=$lo fall=1
meas tran boff2 when v(lbb)=$hi rise=1
meas tran aon1 when v(ea)=$lo rise=1
meas tran aon2 when v(eba)=$hi fall=1
meas tran aon3 when v(la)=$lo rise=1
meas tran aon4 when v(lba)=$hi fall=1
let make_a = min(min(bon1, bon2), min(bon3, bon4)) - max(aoff1, aoff2)
let make_b = min(min(aon1, aon2), min(aon3, aon4)) - max(boff1, boff2)
let make_ns = 1e9*min(make_a, make_b)

* take the supply charge per input edge and driver
meas tran iavg avg i(vdd) from=0 to=100n
let q_edge_pc = -1e12*iavg*100n/4

* read the static current of one driver once its edges are over
meas tran istat avg i(vdd) from=95n to=100n
let idd_static_na = -1e9*istat/2

* report the figures
print e_fall_ns e_rise_ns l_fall_ns l_rise_ns gap_ns make_ns skew_ns edge_ns q_edge_pc idd_static_na
.endc
.end
