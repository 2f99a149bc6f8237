Carryover coupling from channel 3 into channel 4, preset core bench
.include ../spice/macro.spice
.options klu method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

* Four copies of the analog part share the switch controls and their time points. Channel 3's
* band-pass Cint holds +0.5 V and -0.5 V differential in the first pair, its low-pass Cint in the
* second pair, and channel 4 starts at zero in all four. The bias starts with every Cint isolated
* and both OTAs in reset, then three frames run.
.param tclk={1/4.096meg} thalf={tclk/2} tslot={8*thalf} tframe={32*thalf}
.param tbias=100n tstart={50*tclk} tstop={tstart+3*tframe+5*thalf}
.param level={0.3*vdd} swing=0.25

* supplies
vdda vdda 0 {vdd}

* bias enable
vbias bias_source 0 pwl(0 0 {tbias} 0 {tbias+1n} {vdd})
rbias bias_source bias_en 100

* Clear the CMFB for 46 clocks with the reset and every ph2 held, as the sequencer's wake does,
* but with every select open so that the presets stay.
vrstc rst_clear 0 pulse({vdd} 0 {tstart+thalf} 1n 1n 1 2)
vrstf rst_source rst_clear pulse(0 {vdd} {tstart+7*thalf} 1n 1n {2*thalf-1n} {tslot})
rrst rst_source rst 100
vcmac cma_clear 0 pulse(0 {vdd} {tclk} 1n 1n {thalf-1n} {2*tclk} 23)
vcmaf cma_source cma_clear pulse(0 {vdd} {tstart+thalf} 1n 1n {thalf-1n} {tslot})
rcma cma_source cmfb_a 100
vcmbc cmb_clear 0 pulse(0 {vdd} {2*tclk} 1n 1n {thalf-1n} {2*tclk} 23)
vcmbf cmb_source cmb_clear pulse(0 {vdd} {tstart+7*thalf} 1n 1n {thalf-1n} {tslot})
rcmb cmb_source cmfb_b 100

* slot k of each frame: select h1 to h6, phase 1 h1 to h3, phase 2 h4 and h5
.subckt slot sel ph1 ph2 k=1
.param t0={tstart+(k-1)*tslot}
vsel sel_source 0 pulse(0 {vdd} {t0+thalf} 1n 1n {6*thalf-1n} {tframe})
rsel sel_source sel 100
vph1 ph1_source 0 pulse(0 {vdd} {t0+thalf} 1n 1n {3*thalf-1n} {tframe})
rph1 ph1_source ph1 100
vph2c ph2_clear 0 pulse({vdd} 0 {tstart-2*thalf} 1n 1n 1 2)
vph2f ph2_source ph2_clear pulse(0 {vdd} {t0+4*thalf} 1n 1n {2*thalf-1n} {tframe})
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
xbpp vdda sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en copy
xbpn vdda sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en copy
xlpp vdda sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en copy
xlpn vdda sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en copy

* presets on the plates of channel 3's and channel 4's Cint (c13 and c14 band-pass, c23 and
* c24 low-pass), summing plates at level
.ic v(xbpp.xcore.c13sn)={level} v(xbpp.xcore.c13op)={level+swing} v(xbpp.xcore.c13sp)={level} v(xbpp.xcore.c13on)={level-swing}
+ v(xbpp.xcore.c23sn)={level} v(xbpp.xcore.c23op)={level} v(xbpp.xcore.c23sp)={level} v(xbpp.xcore.c23on)={level}
+ v(xbpn.xcore.c13sn)={level} v(xbpn.xcore.c13op)={level-swing} v(xbpn.xcore.c13sp)={level} v(xbpn.xcore.c13on)={level+swing}
+ v(xbpn.xcore.c23sn)={level} v(xbpn.xcore.c23op)={level} v(xbpn.xcore.c23sp)={level} v(xbpn.xcore.c23on)={level}
+ v(xlpp.xcore.c13sn)={level} v(xlpp.xcore.c13op)={level} v(xlpp.xcore.c13sp)={level} v(xlpp.xcore.c13on)={level}
+ v(xlpp.xcore.c23sn)={level} v(xlpp.xcore.c23op)={level+swing} v(xlpp.xcore.c23sp)={level} v(xlpp.xcore.c23on)={level-swing}
+ v(xlpn.xcore.c13sn)={level} v(xlpn.xcore.c13op)={level} v(xlpn.xcore.c13sp)={level} v(xlpn.xcore.c13on)={level}
+ v(xlpn.xcore.c23sn)={level} v(xlpn.xcore.c23op)={level-swing} v(xlpn.xcore.c23sp)={level} v(xlpn.xcore.c23on)={level+swing}
.ic v(xbpp.xcore.c14sn)={level} v(xbpp.xcore.c14op)={level} v(xbpp.xcore.c14sp)={level} v(xbpp.xcore.c14on)={level}
+ v(xbpp.xcore.c24sn)={level} v(xbpp.xcore.c24op)={level} v(xbpp.xcore.c24sp)={level} v(xbpp.xcore.c24on)={level}
+ v(xbpn.xcore.c14sn)={level} v(xbpn.xcore.c14op)={level} v(xbpn.xcore.c14sp)={level} v(xbpn.xcore.c14on)={level}
+ v(xbpn.xcore.c24sn)={level} v(xbpn.xcore.c24op)={level} v(xbpn.xcore.c24sp)={level} v(xbpn.xcore.c24on)={level}
+ v(xlpp.xcore.c14sn)={level} v(xlpp.xcore.c14op)={level} v(xlpp.xcore.c14sp)={level} v(xlpp.xcore.c14on)={level}
+ v(xlpp.xcore.c24sn)={level} v(xlpp.xcore.c24op)={level} v(xlpp.xcore.c24sp)={level} v(xlpp.xcore.c24on)={level}
+ v(xlpn.xcore.c14sn)={level} v(xlpn.xcore.c14op)={level} v(xlpn.xcore.c14sp)={level} v(xlpn.xcore.c14on)={level}
+ v(xlpn.xcore.c24sn)={level} v(xlpn.xcore.c24op)={level} v(xlpn.xcore.c24sp)={level} v(xlpn.xcore.c24on)={level}

* band-pass state of channels 3 and 4 in c13 and c14, low-pass in c23 and c24
.save v(strobe)
.save v(xbpp.xcore.c13sn) v(xbpp.xcore.c13op) v(xbpp.xcore.c13sp) v(xbpp.xcore.c13on) v(xbpp.xcore.c23sn) v(xbpp.xcore.c23op) v(xbpp.xcore.c23sp) v(xbpp.xcore.c23on)
.save v(xbpp.xcore.c14sn) v(xbpp.xcore.c14op) v(xbpp.xcore.c14sp) v(xbpp.xcore.c14on) v(xbpp.xcore.c24sn) v(xbpp.xcore.c24op) v(xbpp.xcore.c24sp) v(xbpp.xcore.c24on)
.save v(xbpn.xcore.c13sn) v(xbpn.xcore.c13op) v(xbpn.xcore.c13sp) v(xbpn.xcore.c13on) v(xbpn.xcore.c23sn) v(xbpn.xcore.c23op) v(xbpn.xcore.c23sp) v(xbpn.xcore.c23on)
.save v(xbpn.xcore.c14sn) v(xbpn.xcore.c14op) v(xbpn.xcore.c14sp) v(xbpn.xcore.c14on) v(xbpn.xcore.c24sn) v(xbpn.xcore.c24op) v(xbpn.xcore.c24sp) v(xbpn.xcore.c24on)
.save v(xlpp.xcore.c13sn) v(xlpp.xcore.c13op) v(xlpp.xcore.c13sp) v(xlpp.xcore.c13on) v(xlpp.xcore.c23sn) v(xlpp.xcore.c23op) v(xlpp.xcore.c23sp) v(xlpp.xcore.c23on)
.save v(xlpp.xcore.c14sn) v(xlpp.xcore.c14op) v(xlpp.xcore.c14sp) v(xlpp.xcore.c14on) v(xlpp.xcore.c24sn) v(xlpp.xcore.c24op) v(xlpp.xcore.c24sp) v(xlpp.xcore.c24on)
.save v(xlpn.xcore.c13sn) v(xlpn.xcore.c13op) v(xlpn.xcore.c13sp) v(xlpn.xcore.c13on) v(xlpn.xcore.c23sn) v(xlpn.xcore.c23op) v(xlpn.xcore.c23sp) v(xlpn.xcore.c23on)
.save v(xlpn.xcore.c14sn) v(xlpn.xcore.c14op) v(xlpn.xcore.c14sp) v(xlpn.xcore.c14on) v(xlpn.xcore.c24sn) v(xlpn.xcore.c24op) v(xlpn.xcore.c24sp) v(xlpn.xcore.c24on)
.tran 1n {tstop} 0 5n
.control
set wr_singlescale
set wr_vecnames
echo "carryover: clear of 46 clocks, then three frames of four copies"
run

* Take each Cint's differential charge as volts.
let bp3_bpp = (v(xbpp.xcore.c13op)-v(xbpp.xcore.c13sn))-(v(xbpp.xcore.c13on)-v(xbpp.xcore.c13sp))
let lp3_bpp = (v(xbpp.xcore.c23op)-v(xbpp.xcore.c23sn))-(v(xbpp.xcore.c23on)-v(xbpp.xcore.c23sp))
let bp4_bpp = (v(xbpp.xcore.c14op)-v(xbpp.xcore.c14sn))-(v(xbpp.xcore.c14on)-v(xbpp.xcore.c14sp))
let lp4_bpp = (v(xbpp.xcore.c24op)-v(xbpp.xcore.c24sn))-(v(xbpp.xcore.c24on)-v(xbpp.xcore.c24sp))

let bp3_bpn = (v(xbpn.xcore.c13op)-v(xbpn.xcore.c13sn))-(v(xbpn.xcore.c13on)-v(xbpn.xcore.c13sp))
let lp3_bpn = (v(xbpn.xcore.c23op)-v(xbpn.xcore.c23sn))-(v(xbpn.xcore.c23on)-v(xbpn.xcore.c23sp))
let bp4_bpn = (v(xbpn.xcore.c14op)-v(xbpn.xcore.c14sn))-(v(xbpn.xcore.c14on)-v(xbpn.xcore.c14sp))
let lp4_bpn = (v(xbpn.xcore.c24op)-v(xbpn.xcore.c24sn))-(v(xbpn.xcore.c24on)-v(xbpn.xcore.c24sp))

let bp3_lpp = (v(xlpp.xcore.c13op)-v(xlpp.xcore.c13sn))-(v(xlpp.xcore.c13on)-v(xlpp.xcore.c13sp))
let lp3_lpp = (v(xlpp.xcore.c23op)-v(xlpp.xcore.c23sn))-(v(xlpp.xcore.c23on)-v(xlpp.xcore.c23sp))
let bp4_lpp = (v(xlpp.xcore.c14op)-v(xlpp.xcore.c14sn))-(v(xlpp.xcore.c14on)-v(xlpp.xcore.c14sp))
let lp4_lpp = (v(xlpp.xcore.c24op)-v(xlpp.xcore.c24sn))-(v(xlpp.xcore.c24on)-v(xlpp.xcore.c24sp))

let bp3_lpn = (v(xlpn.xcore.c13op)-v(xlpn.xcore.c13sn))-(v(xlpn.xcore.c13on)-v(xlpn.xcore.c13sp))
let lp3_lpn = (v(xlpn.xcore.c23op)-v(xlpn.xcore.c23sn))-(v(xlpn.xcore.c23on)-v(xlpn.xcore.c23sp))
let bp4_lpn = (v(xlpn.xcore.c14op)-v(xlpn.xcore.c14sn))-(v(xlpn.xcore.c14on)-v(xlpn.xcore.c14sp))
let lp4_lpn = (v(xlpn.xcore.c24op)-v(xlpn.xcore.c24sn))-(v(xlpn.xcore.c24on)-v(xlpn.xcore.c24sp))
wrdata carryover.txt strobe bp3_bpp lp3_bpp bp4_bpp lp4_bpp bp3_bpn lp3_bpn bp4_bpn lp4_bpn bp3_lpp lp3_lpp bp4_lpp lp4_lpp bp3_lpn lp3_lpn bp4_lpn lp4_lpn
.endc
.end
