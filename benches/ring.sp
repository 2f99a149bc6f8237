Large-signal ring of channel 4, preset core bench
.include ../spice/macro.spice
.options klu

* Channel 4's band-pass Cint starts at +0.5 V differential, the 1 Vpp of the THD row, and every
* other Cint at zero. The bias starts with every Cint isolated and both OTAs in reset, then the
* channel rings for 32 frames.
.param tclk={1/4.096meg} thalf={tclk/2} tslot={8*thalf} tframe={32*thalf}
.param tbias=100n clear=24 tstart={(clear+2)*tclk} tstop={tstart+32*tframe+5*thalf}
.param level={0.3*vdd} swing=0.25

* supplies
vdda vdda 0 {vdd}

* bias enable
vbias bias_source 0 pwl(0 0 {tbias} 0 {tbias+1n} {vdd})
rbias bias_source bias_en 100

* Clear the CMFB for 22 clocks with the reset and every ph2 held, as the sequencer's wake does,
* but with every select open so that the presets stay.
vrstc rst_clear 0 pulse({vdd} 0 {tstart+thalf} 1n 1n 1 2)
vrstf rst_source rst_clear pulse(0 {vdd} {tstart+7*thalf} 1n 1n {2*thalf-1n} {tslot})
rrst rst_source rst 100
vcmac cma_clear 0 pulse(0 {vdd} {tclk} 1n 1n {thalf-1n} {2*tclk} {clear/2-1})
vcmaf cma_source cma_clear pulse(0 {vdd} {tstart+thalf} 1n 1n {thalf-1n} {tslot})
rcma cma_source cmfb_a 100
vcmbc cmb_clear 0 pulse(0 {vdd} {2*tclk} 1n 1n {thalf-1n} {2*tclk} {clear/2-1})
vcmbf cmb_source cmb_clear pulse(0 {vdd} {tstart+7*thalf} 1n 1n {thalf-1n} {tslot})
rcmb cmb_source cmfb_b 100

* slot k of each frame: select h1 to h6, phase 1 h1 to h3, phase 2 h4 to h6 as the sequencer makes it
.subckt slot sel ph1 ph2 k=1
.param t0={tstart+(k-1)*tslot}
vsel sel_source 0 pulse(0 {vdd} {t0+thalf} 1n 1n {6*thalf-1n} {tframe})
rsel sel_source sel 100
vph1 ph1_source 0 pulse(0 {vdd} {t0+thalf} 1n 1n {3*thalf-1n} {tframe})
rph1 ph1_source ph1 100
vph2c ph2_clear 0 pulse({vdd} 0 {tstart-2*thalf} 1n 1n 1 2)
vph2f ph2_source ph2_clear pulse(0 {vdd} {t0+4*thalf} 1n 1n {3*thalf-1n} {tframe})
rph2 ph2_source ph2 100
.ends slot
xslot1 sel0 ph1_0 ph2_0 slot k=1
xslot2 sel1 ph1_1 ph2_1 slot k=2
xslot3 sel2 ph1_2 ph2_2 slot k=3
xslot4 sel3 ph1_3 ph2_3 slot k=4

* sample strobe: falls in slot 1 of each frame, when channel 4 is isolated
vstrobe strobe 0 pulse({vdd} 0 {tstart+4*thalf} 1n 1n {thalf} {tframe})

* channel under test: inputs at vdd/2 through 1 kOhm, 1 pF per side at the band-pass output
vin mid 0 {vdd/2}
r1p mid in1p 1k
r1n mid in1n 1k
r2p mid in2p 1k
r2n mid in2n 1k
r3p mid in3p 1k
r3n mid in3n 1k
r4p mid in4p 1k
r4n mid in4n 1k
xcore vdda 0 in1p in1n in2p in2n in3p in3n in4p in4n outp outn
+ sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en fbank_core
coutp outp 0 1p
coutn outn 0 1p

* presets on the plates of every Cint (c1k band-pass and c2k low-pass of channel k), summing
* plates at level
.ic v(xcore.c14sn)={level} v(xcore.c14op)={level+swing} v(xcore.c14sp)={level} v(xcore.c14on)={level-swing}
+ v(xcore.c24sn)={level} v(xcore.c24op)={level} v(xcore.c24sp)={level} v(xcore.c24on)={level}
.ic v(xcore.c11sn)={level} v(xcore.c11op)={level} v(xcore.c11sp)={level} v(xcore.c11on)={level} v(xcore.c21sn)={level} v(xcore.c21op)={level} v(xcore.c21sp)={level} v(xcore.c21on)={level}
+ v(xcore.c12sn)={level} v(xcore.c12op)={level} v(xcore.c12sp)={level} v(xcore.c12on)={level} v(xcore.c22sn)={level} v(xcore.c22op)={level} v(xcore.c22sp)={level} v(xcore.c22on)={level}
.ic v(xcore.c13sn)={level} v(xcore.c13op)={level} v(xcore.c13sp)={level} v(xcore.c13on)={level} v(xcore.c23sn)={level} v(xcore.c23op)={level} v(xcore.c23sp)={level} v(xcore.c23on)={level}

.save v(strobe) v(xcore.c14sn) v(xcore.c14op) v(xcore.c14sp) v(xcore.c14on) v(xcore.c24sn) v(xcore.c24op) v(xcore.c24sp) v(xcore.c24on)
.tran 1n {tstop} 0 50n
.control
set wr_singlescale
set wr_vecnames
run

* Take each Cint's differential charge as volts.
let bp4 = (v(xcore.c14op)-v(xcore.c14sn))-(v(xcore.c14on)-v(xcore.c14sp))
let lp4 = (v(xcore.c24op)-v(xcore.c24sn))-(v(xcore.c24on)-v(xcore.c24sp))
wrdata ring.txt strobe bp4 lp4
.endc
.end
