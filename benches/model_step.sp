One-frame integrator steps of the four channels, preset core bench
.options klu method=gear reltol=1e-3

* The model bench puts the corner, the cells and the levels above them before this body, sets the
* presets below for each run and adds the control block that runs one frame.

* Every channel is preset and runs one slot of one frame in its own order. The presets go through
* ideal switches that open at tpreset, before the first slot: .ic on the floating plates with the
* bias on made the operating point fail at ss_cold. Presets and inputs rise from zero in the
* first half of tpreset, so that every run starts from one operating point, which the model bench
* solves once and gives each run as nodesets.
.param tclk={1/4.096meg} thalf={tclk/2} tslot={8*thalf} tframe={32*thalf}
.param tpreset=10n tstart={thalf} tstop={tstart+4*tslot}
.param level={0.3*vdd} mid={vdd/2}
.param bp1=0 lp1=0 held1=0 in1=0 bp2=0 lp2=0 held2=0 in2=0
.param bp3=0 lp3=0 held3=0 in3=0 bp4=0 lp4=0 held4=0 in4=0

* supplies, bias on from the start
vdda vdda 0 {vdd}
vbias bias_en 0 {vdd}

* Hold the reset through h7 and h0 of each slot. Both CMFB phases are high at the operating point,
* which ties vc to vref and charges the sense and refresh capacitors as a settled CMFB holds them.
vrst rst_source 0 pulse({vdd} 0 {tstart+thalf} 1n 1n {6*thalf-1n} {tslot})
rrst rst_source rst 100
vcmaop cma_start 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+1n} 0)
vcma cma_source cma_start pulse(0 {vdd} {tstart+thalf} 1n 1n {thalf-1n} {tslot})
rcma cma_source cmfb_a 100
vcmb cmb_source 0 pulse({vdd} 0 {thalf} 1n 1n {7*thalf-1n} {tslot})
rcmb cmb_source cmfb_b 100

* slot k: select h1 to h6, phase 1 h1 to h3, phase 2 h4 to h6 as the sequencer makes it
.subckt slot sel ph1 ph2 k=1
.param t0={tstart+(k-1)*tslot}
vsel sel_source 0 pulse(0 {vdd} {t0+thalf} 1n 1n {6*thalf-1n} {tframe})
rsel sel_source sel 100
vph1 ph1_source 0 pulse(0 {vdd} {t0+thalf} 1n 1n {3*thalf-1n} {tframe})
rph1 ph1_source ph1 100
vph2 ph2_source 0 pulse(0 {vdd} {t0+4*thalf} 1n 1n {3*thalf-1n} {tframe})
rph2 ph2_source ph2 100
.ends slot
xslot1 sel0 ph1_0 ph2_0 slot k=1
xslot2 sel1 ph1_1 ph2_1 slot k=2
xslot3 sel2 ph1_2 ph2_2 slot k=3
xslot4 sel3 ph1_3 ph2_3 slot k=4

* presets rise from zero to their value by tpreset/2
vrise rise 0 pwl(0 0 {tpreset/2} 1)

* inputs held at their preset, common mode vdd/2, through 1 kOhm
.subckt input p n rise mid diff=0
ep sp mid vol='diff/2*v(rise)'
en sn mid vol='-diff/2*v(rise)'
rp sp p 1k
rn sn n 1k
.ends input
xin1 in1p in1n rise mid input diff={in1}
xin2 in2p in2n rise mid input diff={in2}
xin3 in3p in3n rise mid input diff={in3}
xin4 in4p in4n rise mid input diff={in4}

* analog part, 1 pF per side at the band-pass output
xcore vdda 0 in1p in1n in2p in2n in3p in3n in4p in4n outp outn
+ sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en fbank_core
coutp outp 0 1p
coutn outn 0 1p

* Preset one channel's two Cint, K3 with the held band-pass state and K4 with the held input;
* K2 and K5 empty and every summing plate at level, as phase 2 leaves them.
vhold hold 0 pwl(0 1 {tpreset} 1 {tpreset+1n} 0)
vlevel level 0 {level}
vmid mid 0 {mid}
.model preset sw vt=0.5 vh=0.1 ron=10 roff=1e15
.subckt preset sn1 op1 sp1 on1 sn2 op2 sp2 on2 r1p r1n k2p k2n k3p k3n k4p k4n r2p r2n k5p k5n
+ hold level mid rise bp=0 lp=0 held=0 in=0
ebpp bpp level vol='bp/2*v(rise)'
ebpn bpn level vol='-bp/2*v(rise)'
elpp lpp level vol='lp/2*v(rise)'
elpn lpn level vol='-lp/2*v(rise)'
ehp heldp level vol='held/2*v(rise)'
ehn heldn level vol='-held/2*v(rise)'
eip inp mid vol='in/2*v(rise)'
ein inn mid vol='-in/2*v(rise)'
s1 sn1 level hold 0 preset
s2 op1 bpp hold 0 preset
s3 sp1 level hold 0 preset
s4 on1 bpn hold 0 preset
s5 sn2 level hold 0 preset
s6 op2 lpp hold 0 preset
s7 sp2 level hold 0 preset
s8 on2 lpn hold 0 preset
s9 r1p level hold 0 preset
s10 r1n level hold 0 preset
s11 k2p level hold 0 preset
s12 k2n level hold 0 preset
s13 k3p heldp hold 0 preset
s14 k3n heldn hold 0 preset
s15 k4p inp hold 0 preset
s16 k4n inn hold 0 preset
s17 r2p level hold 0 preset
s18 r2n level hold 0 preset
s19 k5p level hold 0 preset
s20 k5n level hold 0 preset
.ends preset
xpreset1 xcore.c11sn xcore.c11op xcore.c11sp xcore.c11on xcore.c21sn xcore.c21op xcore.c21sp xcore.c21on
+ xcore.xch1.r1p xcore.xch1.r1n xcore.xch1.k2p xcore.xch1.k2n xcore.xch1.k3p xcore.xch1.k3n xcore.xch1.k4p xcore.xch1.k4n
+ xcore.xch1.r2p xcore.xch1.r2n xcore.xch1.k5p xcore.xch1.k5n hold level mid rise preset bp={bp1} lp={lp1} held={held1} in={in1}
xpreset2 xcore.c12sn xcore.c12op xcore.c12sp xcore.c12on xcore.c22sn xcore.c22op xcore.c22sp xcore.c22on
+ xcore.xch2.r1p xcore.xch2.r1n xcore.xch2.k2p xcore.xch2.k2n xcore.xch2.k3p xcore.xch2.k3n xcore.xch2.k4p xcore.xch2.k4n
+ xcore.xch2.r2p xcore.xch2.r2n xcore.xch2.k5p xcore.xch2.k5n hold level mid rise preset bp={bp2} lp={lp2} held={held2} in={in2}
xpreset3 xcore.c13sn xcore.c13op xcore.c13sp xcore.c13on xcore.c23sn xcore.c23op xcore.c23sp xcore.c23on
+ xcore.xch3.r1p xcore.xch3.r1n xcore.xch3.k2p xcore.xch3.k2n xcore.xch3.k3p xcore.xch3.k3n xcore.xch3.k4p xcore.xch3.k4n
+ xcore.xch3.r2p xcore.xch3.r2n xcore.xch3.k5p xcore.xch3.k5n hold level mid rise preset bp={bp3} lp={lp3} held={held3} in={in3}
xpreset4 xcore.c14sn xcore.c14op xcore.c14sp xcore.c14on xcore.c24sn xcore.c24op xcore.c24sp xcore.c24on
+ xcore.xch4.r1p xcore.xch4.r1n xcore.xch4.k2p xcore.xch4.k2n xcore.xch4.k3p xcore.xch4.k3n xcore.xch4.k4p xcore.xch4.k4n
+ xcore.xch4.r2p xcore.xch4.r2n xcore.xch4.k5p xcore.xch4.k5n hold level mid rise preset bp={bp4} lp={lp4} held={held4} in={in4}

* plates of each channel's Cint (c1k band-pass, c2k low-pass), K3 and K4
.save xcore.c11sn xcore.c11op xcore.c11sp xcore.c11on xcore.c21sn xcore.c21op xcore.c21sp xcore.c21on
+ xcore.xch1.r1p xcore.xch1.r1n xcore.xch1.k3p xcore.xch1.k3n xcore.xch1.k4p xcore.xch1.k4n
.save xcore.c12sn xcore.c12op xcore.c12sp xcore.c12on xcore.c22sn xcore.c22op xcore.c22sp xcore.c22on
+ xcore.xch2.r1p xcore.xch2.r1n xcore.xch2.k3p xcore.xch2.k3n xcore.xch2.k4p xcore.xch2.k4n
.save xcore.c13sn xcore.c13op xcore.c13sp xcore.c13on xcore.c23sn xcore.c23op xcore.c23sp xcore.c23on
+ xcore.xch3.r1p xcore.xch3.r1n xcore.xch3.k3p xcore.xch3.k3n xcore.xch3.k4p xcore.xch3.k4n
.save xcore.c14sn xcore.c14op xcore.c14sp xcore.c14on xcore.c24sn xcore.c24op xcore.c24sp xcore.c24on
+ xcore.xch4.r1p xcore.xch4.r1n xcore.xch4.k3p xcore.xch4.k3n xcore.xch4.k4p xcore.xch4.k4n
.tran 1n {tstop} 0 20n
