Wake from power-down
.include ../spice/seq_rtl.spice
.include ../spice/macro.spice
.options klu

* The run starts in power-down with full-scale outputs on both buses and every integrating
* capacitor, and wakes after 2 us. It then powers down again for 50 us, long enough for the held
* CMFB control nodes to leak, and wakes once more. The clock runs through the first power-down,
* in which the sequencer holds every output. It stops eight clocks into the second and starts
* again a little over two clocks before pd falls, which also spares the long power-down the
* time points of its edges.
.param tclk={1/4.096meg} thalf={tclk/2} tstep=1
.param tpd=2u tlong=24u twake=74u tclkon=0 nclk={floor(tlong/tclk)+8} tclkback={twake-2.25*tclk}
.param vstep1=0 vstep2=0 vstep3=0 vstep4=0
.param swing=0.25 level={0.3*vdd}
.include bank_fixture.spice
.include bank_dut.spice

* full-scale start
.ic v(outp)={level+swing} v(outn)={level-swing}
+ v(xdut.xcore.o2p)={level+swing} v(xdut.xcore.o2n)={level-swing}
+ v(xdut.xcore.c11sn)={level} v(xdut.xcore.c11op)={level+swing} v(xdut.xcore.c11sp)={level} v(xdut.xcore.c11on)={level-swing}
+ v(xdut.xcore.c12sn)={level} v(xdut.xcore.c12op)={level+swing} v(xdut.xcore.c12sp)={level} v(xdut.xcore.c12on)={level-swing}
+ v(xdut.xcore.c13sn)={level} v(xdut.xcore.c13op)={level+swing} v(xdut.xcore.c13sp)={level} v(xdut.xcore.c13on)={level-swing}
+ v(xdut.xcore.c14sn)={level} v(xdut.xcore.c14op)={level+swing} v(xdut.xcore.c14sp)={level} v(xdut.xcore.c14on)={level-swing}
+ v(xdut.xcore.c21sn)={level} v(xdut.xcore.c21op)={level+swing} v(xdut.xcore.c21sp)={level} v(xdut.xcore.c21on)={level-swing}
+ v(xdut.xcore.c22sn)={level} v(xdut.xcore.c22op)={level+swing} v(xdut.xcore.c22sp)={level} v(xdut.xcore.c22on)={level-swing}
+ v(xdut.xcore.c23sn)={level} v(xdut.xcore.c23op)={level+swing} v(xdut.xcore.c23sp)={level} v(xdut.xcore.c23on)={level-swing}
+ v(xdut.xcore.c24sn)={level} v(xdut.xcore.c24op)={level+swing} v(xdut.xcore.c24sp)={level} v(xdut.xcore.c24on)={level-swing}

.save v(pd) v(valid) v(ready) v(slot0) v(slot1) v(outp) v(outn) v(xdut.xcore.o2p) v(xdut.xcore.o2n) v(xdut.xcore.vcm)
.tran 50n 96u
.control
set wr_singlescale
set wr_vecnames
run
let a1p = v(outp)
let a1n = v(outn)
let a2p = v(xdut.xcore.o2p)
let a2n = v(xdut.xcore.o2n)
let vcm = v(xdut.xcore.vcm)
wrdata wake.txt pd valid ready slot0 slot1 a1p a1n a2p a2n vcm
.endc
.end
