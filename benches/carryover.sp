Carryover coupling from channel 3 into channel 4, preset core bench
.include ../spice/macro.spice
.options klu method=gear reltol=1e-3

* Keep reltol at 1e-3: at ff_hot channel 4's difference between the copies grew by about 0.1 uV
* a frame over a run at 1e-4 with 5 ns steps, against about 6 uV a frame at the limit, and 1e-4
* takes 16 minutes a run.

* Two copies of the analog part share the switch controls and their time points. In the first
* run channel 3's band-pass Cint holds +0.5 V differential in one copy and -0.5 V in the other, in
* the second run its low-pass Cint, and every other Cint starts at zero. The bias starts with
* every Cint isolated and both OTAs in reset, then three frames run.
.param tclk={1/4.096meg} thalf={tclk/2} tslot={8*thalf} tframe={32*thalf}
.param tbias=100n clear=24 tstart={(clear+2)*tclk} tstop={tstart+3*tframe+5*thalf}
.param level={0.3*vdd} swing=0.25 bp=1 lp=0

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

* sample strobe: falls in slot 1 of each frame, when channels 3 and 4 are isolated
vstrobe strobe 0 pulse({vdd} 0 {tstart+4*thalf} 1n 1n {thalf} {tframe})

* one copy: inputs at vdd/2 through 1 kOhm, 1 pF per side at the band-pass output
.subckt copy vdda sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3
+ rst cmfb_a cmfb_b bias_en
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
.ends copy
xplus vdda sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en copy
xminus vdda sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en copy

* presets on the plates of every Cint (c1k band-pass and c2k low-pass of channel k), summing
* plates at level
.ic v(xplus.xcore.c13sn)={level} v(xplus.xcore.c13op)={level+bp*swing} v(xplus.xcore.c13sp)={level} v(xplus.xcore.c13on)={level-bp*swing}
+ v(xplus.xcore.c23sn)={level} v(xplus.xcore.c23op)={level+lp*swing} v(xplus.xcore.c23sp)={level} v(xplus.xcore.c23on)={level-lp*swing}
.ic v(xplus.xcore.c11sn)={level} v(xplus.xcore.c11op)={level} v(xplus.xcore.c11sp)={level} v(xplus.xcore.c11on)={level} v(xplus.xcore.c21sn)={level} v(xplus.xcore.c21op)={level} v(xplus.xcore.c21sp)={level} v(xplus.xcore.c21on)={level}
+ v(xplus.xcore.c12sn)={level} v(xplus.xcore.c12op)={level} v(xplus.xcore.c12sp)={level} v(xplus.xcore.c12on)={level} v(xplus.xcore.c22sn)={level} v(xplus.xcore.c22op)={level} v(xplus.xcore.c22sp)={level} v(xplus.xcore.c22on)={level}
.ic v(xplus.xcore.c14sn)={level} v(xplus.xcore.c14op)={level} v(xplus.xcore.c14sp)={level} v(xplus.xcore.c14on)={level} v(xplus.xcore.c24sn)={level} v(xplus.xcore.c24op)={level} v(xplus.xcore.c24sp)={level} v(xplus.xcore.c24on)={level}
.ic v(xminus.xcore.c13sn)={level} v(xminus.xcore.c13op)={level-bp*swing} v(xminus.xcore.c13sp)={level} v(xminus.xcore.c13on)={level+bp*swing}
+ v(xminus.xcore.c23sn)={level} v(xminus.xcore.c23op)={level-lp*swing} v(xminus.xcore.c23sp)={level} v(xminus.xcore.c23on)={level+lp*swing}
.ic v(xminus.xcore.c11sn)={level} v(xminus.xcore.c11op)={level} v(xminus.xcore.c11sp)={level} v(xminus.xcore.c11on)={level} v(xminus.xcore.c21sn)={level} v(xminus.xcore.c21op)={level} v(xminus.xcore.c21sp)={level} v(xminus.xcore.c21on)={level}
+ v(xminus.xcore.c12sn)={level} v(xminus.xcore.c12op)={level} v(xminus.xcore.c12sp)={level} v(xminus.xcore.c12on)={level} v(xminus.xcore.c22sn)={level} v(xminus.xcore.c22op)={level} v(xminus.xcore.c22sp)={level} v(xminus.xcore.c22on)={level}
.ic v(xminus.xcore.c14sn)={level} v(xminus.xcore.c14op)={level} v(xminus.xcore.c14sp)={level} v(xminus.xcore.c14on)={level} v(xminus.xcore.c24sn)={level} v(xminus.xcore.c24op)={level} v(xminus.xcore.c24sp)={level} v(xminus.xcore.c24on)={level}

* band-pass state of channels 3 and 4 in c13 and c14, low-pass in c23 and c24
.save v(strobe)
.save v(xplus.xcore.c13sn) v(xplus.xcore.c13op) v(xplus.xcore.c13sp) v(xplus.xcore.c13on) v(xplus.xcore.c23sn) v(xplus.xcore.c23op) v(xplus.xcore.c23sp) v(xplus.xcore.c23on)
.save v(xplus.xcore.c14sn) v(xplus.xcore.c14op) v(xplus.xcore.c14sp) v(xplus.xcore.c14on) v(xplus.xcore.c24sn) v(xplus.xcore.c24op) v(xplus.xcore.c24sp) v(xplus.xcore.c24on)
.save v(xminus.xcore.c13sn) v(xminus.xcore.c13op) v(xminus.xcore.c13sp) v(xminus.xcore.c13on) v(xminus.xcore.c23sn) v(xminus.xcore.c23op) v(xminus.xcore.c23sp) v(xminus.xcore.c23on)
.save v(xminus.xcore.c14sn) v(xminus.xcore.c14op) v(xminus.xcore.c14sp) v(xminus.xcore.c14on) v(xminus.xcore.c24sn) v(xminus.xcore.c24op) v(xminus.xcore.c24sp) v(xminus.xcore.c24on)
.tran 1n {tstop} 0 20n
.control
set wr_singlescale
set wr_vecnames

* Run with the band-pass preset, then with the low-pass preset.
echo "carryover: band-pass preset, clear of 22 clocks, then three frames"
run
* Take each Cint's differential charge as volts.
let bp3_plus = (v(xplus.xcore.c13op)-v(xplus.xcore.c13sn))-(v(xplus.xcore.c13on)-v(xplus.xcore.c13sp))
let lp3_plus = (v(xplus.xcore.c23op)-v(xplus.xcore.c23sn))-(v(xplus.xcore.c23on)-v(xplus.xcore.c23sp))
let bp4_plus = (v(xplus.xcore.c14op)-v(xplus.xcore.c14sn))-(v(xplus.xcore.c14on)-v(xplus.xcore.c14sp))
let lp4_plus = (v(xplus.xcore.c24op)-v(xplus.xcore.c24sn))-(v(xplus.xcore.c24on)-v(xplus.xcore.c24sp))
let bp3_minus = (v(xminus.xcore.c13op)-v(xminus.xcore.c13sn))-(v(xminus.xcore.c13on)-v(xminus.xcore.c13sp))
let lp3_minus = (v(xminus.xcore.c23op)-v(xminus.xcore.c23sn))-(v(xminus.xcore.c23on)-v(xminus.xcore.c23sp))
let bp4_minus = (v(xminus.xcore.c14op)-v(xminus.xcore.c14sn))-(v(xminus.xcore.c14on)-v(xminus.xcore.c14sp))
let lp4_minus = (v(xminus.xcore.c24op)-v(xminus.xcore.c24sn))-(v(xminus.xcore.c24on)-v(xminus.xcore.c24sp))
wrdata carryover_bp.txt strobe bp3_plus lp3_plus bp4_plus lp4_plus bp3_minus lp3_minus bp4_minus lp4_minus

alterparam bp=0
alterparam lp=1
reset
echo "carryover: low-pass preset, clear of 22 clocks, then three frames"
run
* Take each Cint's differential charge as volts.
let bp3_plus = (v(xplus.xcore.c13op)-v(xplus.xcore.c13sn))-(v(xplus.xcore.c13on)-v(xplus.xcore.c13sp))
let lp3_plus = (v(xplus.xcore.c23op)-v(xplus.xcore.c23sn))-(v(xplus.xcore.c23on)-v(xplus.xcore.c23sp))
let bp4_plus = (v(xplus.xcore.c14op)-v(xplus.xcore.c14sn))-(v(xplus.xcore.c14on)-v(xplus.xcore.c14sp))
let lp4_plus = (v(xplus.xcore.c24op)-v(xplus.xcore.c24sn))-(v(xplus.xcore.c24on)-v(xplus.xcore.c24sp))
let bp3_minus = (v(xminus.xcore.c13op)-v(xminus.xcore.c13sn))-(v(xminus.xcore.c13on)-v(xminus.xcore.c13sp))
let lp3_minus = (v(xminus.xcore.c23op)-v(xminus.xcore.c23sn))-(v(xminus.xcore.c23on)-v(xminus.xcore.c23sp))
let bp4_minus = (v(xminus.xcore.c14op)-v(xminus.xcore.c14sn))-(v(xminus.xcore.c14on)-v(xminus.xcore.c14sp))
let lp4_minus = (v(xminus.xcore.c24op)-v(xminus.xcore.c24sn))-(v(xminus.xcore.c24on)-v(xminus.xcore.c24sp))
wrdata carryover_lp.txt strobe bp3_plus lp3_plus bp4_plus lp4_plus bp3_minus lp3_minus bp4_minus lp4_minus
.endc
.end
