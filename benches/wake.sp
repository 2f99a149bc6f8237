Wake from power-down
.include ../spice/seq_rtl.spice
.include ../spice/macro.spice
.options klu

* The first run starts in power-down from full-scale outputs on every integrator and wakes after
* 2 us. The second starts from the power-down operating point and wakes after 50 us. The clock
* stops in power-down and starts a little over two clocks before pd falls.
.param tclk={1/4.096meg} thalf={tclk/2}
.param tpd=2u tclkon={tpd-2.25*tclk} tstep=1
.param vstep1=0 vstep2=0 vstep3=0 vstep4=0
.param full=1 swing=0.25 level={0.3*vdd}
.include bank_fixture.spice

* full-scale start on both buses and every integrating capacitor
.ic v(outp)={full*(level+swing)} v(outn)={full*(level-swing)}
+ v(xdut.o2p)={full*(level+swing)} v(xdut.o2n)={full*(level-swing)}
+ v(xdut.c11sn)={full*level} v(xdut.c11op)={full*(level+swing)} v(xdut.c11sp)={full*level} v(xdut.c11on)={full*(level-swing)}
+ v(xdut.c12sn)={full*level} v(xdut.c12op)={full*(level+swing)} v(xdut.c12sp)={full*level} v(xdut.c12on)={full*(level-swing)}
+ v(xdut.c13sn)={full*level} v(xdut.c13op)={full*(level+swing)} v(xdut.c13sp)={full*level} v(xdut.c13on)={full*(level-swing)}
+ v(xdut.c14sn)={full*level} v(xdut.c14op)={full*(level+swing)} v(xdut.c14sp)={full*level} v(xdut.c14on)={full*(level-swing)}
+ v(xdut.c21sn)={full*level} v(xdut.c21op)={full*(level+swing)} v(xdut.c21sp)={full*level} v(xdut.c21on)={full*(level-swing)}
+ v(xdut.c22sn)={full*level} v(xdut.c22op)={full*(level+swing)} v(xdut.c22sp)={full*level} v(xdut.c22on)={full*(level-swing)}
+ v(xdut.c23sn)={full*level} v(xdut.c23op)={full*(level+swing)} v(xdut.c23sp)={full*level} v(xdut.c23on)={full*(level-swing)}
+ v(xdut.c24sn)={full*level} v(xdut.c24op)={full*(level+swing)} v(xdut.c24sp)={full*level} v(xdut.c24on)={full*(level-swing)}

.save v(pd) v(valid) v(slot0) v(slot1) v(outp) v(outn) v(xdut.o2p) v(xdut.o2n) v(xdut.vcm)
.control
set wr_singlescale
set wr_vecnames
tran 50n 24u
let a1p = v(outp)
let a1n = v(outn)
let a2p = v(xdut.o2p)
let a2n = v(xdut.o2n)
let vcm = v(xdut.vcm)
wrdata wake_full.txt pd valid slot0 slot1 a1p a1n a2p a2n vcm
alterparam full=0
alterparam tpd=50u
reset
tran 50n 72u
let a1p = v(outp)
let a1n = v(outn)
let a2p = v(xdut.o2p)
let a2n = v(xdut.o2n)
let vcm = v(xdut.vcm)
wrdata wake_long.txt pd valid slot0 slot1 a1p a1n a2p a2n vcm
.endc
.end
