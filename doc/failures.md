# Design failures

Each note gives a failure met while designing, its cause, the fix and the figure after it.

## Transmission gates at mid-rail are off at ss_cold

A thin-oxide gate (nfet W 2, pfet W 4, L 0.18) measured 230 kOhm at 0.9 V at ss_cold, because both
devices sit near threshold at vdd/2. The internal common mode moved to 0.3 vdd, where an NMOS
switch is strong, and the K4 input plates, which see vdd/2, use LVT gates shorted to each other in
phase 1. The select switches now meet 1.5 kOhm at ss_cold.

## Channel 1 peaked 0.153% low

With 286 units on both integrating capacitors the equations peak at 998.47 Hz, and one unit
either way moves the peak by 0.35%. Channel 1's low-pass Cint is one unit smaller, which puts the
peak at 1000.22 Hz with Q 5.003.

## CMFB loop of positive polarity

A passive switched-capacitor CMFB on the first-stage loads closed positive feedback through the
inverting second stage. The control node now drives the second-stage PMOS sources, and the first
stage holds its own common mode through a sense pair and a mirror.

## Output common mode 26 mV low

One-finger sense devices and 6 um second-stage fingers did not ratio, because of the narrow-width
effect. Ratioed pairs now use equal finger widths (1 um sense pair, 4 um reference).

## OTA gain 65.6 dB at tt

The input pair at L 1 and the second stage at L 0.5 gave too little output resistance, and at
ff_hot the pair had its body on its source. Longer devices (pair L 2, loads L 4, second stage L 2)
and the pair's body on vdd give 78.5 dB at the worst corner.

## OTA bias pin at 0.43 V at ss_cold

A regular-Vt diode at the ibias pin left the bias sink no headroom. The diode and the tail are LVT,
which puts the pin at 0.86 V.

## Clear-state phase margin of 46 degrees

A 2.8 kOhm nulling resistor put the zero far above the second pole. About 9.5 kOhm and 8% more
second-stage current give 58.6 degrees. 12 kOhm made a doublet that raised the bus residue to 1e-4.

## CMFB offset of 7 to 10 mV

The control-side switch charge over a 3-unit refresh capacitor shifted the common mode. The
refresh capacitors now equal the sense capacitors (8 units).

## Bias start-up latch released too early

The latch sensed the gate that the kick itself pulls down, so it let go within nanoseconds. It now
senses the NMOS gate through a copy of the unit device against a weak keeper, and a MIM unit holds
its node at vdd through a supply ramp. Start-up is 2.8 us at ss_cold.

## vcm ripple of 2.4 to 2.9 mV

The switched plates kick vcm every slot. The bias bench samples vcm at the end of each load cycle,
the instant at which the plates sample it, instead of its instantaneous value.

## Power-down current of 253 nA at ff_hot

Short PMOS devices (L 0.15) leak 44 nA/um at ff_hot. Every PMOS that is off in power-down is L 0.5
in the bias and L 0.25 in the drivers, which leaves 0.26 nA in the bias.

## Sequencer counted the clock twice in d_cosim

An input bridge with thresholds of 0.7 and 1.1 V gave X at every clock edge, and Icarus took 0 to X
and X to 1 as two edges. Both thresholds are now vdd/2.

## Sequencer never reset in d_cosim

d_cosim sets the inputs before the Verilog processes wait on them, so a pd high from time zero gave
no edge. The wrapper passes pd through a gate that opens 1 ns after start.

## Second transient of a deck lost the sequencer

After `reset` a d_cosim instance stops. Each deck that uses it runs one transient: the carryover
deck drives both copies from one sequencer, and the wake deck runs both power-downs in one run.

## Whole-circuit decks took 12 s per simulated microsecond

SPARSE, a 2 ns largest step and XSPICE's forced trtol of 1 gave 255 s for 21 us. KLU, a 50 ns
largest step and `set xtrtol=7` give 61 s.

## Time reversal in the Icarus shim

With a 1 ps precision the shim took SPICE's sub-ns rollbacks after a clock edge as errors. The
sequencer files use a timescale of 1 ns / 1 ns.

## Carryover run at reltol 1e-5 took 110 minutes a corner

Two copies of the analog part at reltol 1e-5 took about 40 s per simulated microsecond. The
carryover row now comes from the preset core bench, whose copies share their time points, and the
37-frame whole-circuit deck stays outside CI (`make carryover_full`): 0.00134% at ff_hot at
reltol 1e-5, against 0.0119% at 1e-4, which is mostly numerical error.

## Carryover of 0.0081% at ff_hot in the whole-circuit deck

Ammeters on every summing-side plate of channel 4 in the core bench found less than 0.001 uV a
slot with channel 3 at 1 V, so no switch leaks measurably at the 0.3 vdd common mode. The figure
was numerical (copies that differ by a step don't cancel their errors at reltol 1e-4). No circuit
change. The core bench gives 0.00030% at ff_hot.

## Carryover core bench with four copies never left its operating point

Four copies failed gmin stepping at ff_hot for more than ten minutes, while two converge at once.
The bench runs two copies twice in one deck, with alterparam and reset between.

## Carryover core bench at reltol 1e-5 took minutes per microsecond

Two copies reached 10.6 us in 21 minutes. The bench runs at reltol 1e-3, which adds about 0.1 ppm
a frame of numerical coupling, so its figure is an upper bound.

## Gate contacts of short devices below the first-metal area

The kit's generator leaves each gate contact as a met1 pad under the 0.083 um2 of met1.6 for L of
0.15 to 0.18 um. The script joins the pads above and below the channel with a met1 bar 0.26 um high.

## Vias on diffusion columns failed via.5a and met2.5

A 0.26 um via on a 0.23 um column had no met1 enclosure. Each column via gets a 0.26 by 0.32 um
met1 pad, and straps run 0.16 um past their last via.

## Abutted rings clashed at their corners

Generator-contacted rings of unequal devices overlapped in mcon. Rows of equal devices abut with
one painted contact line, and rows of unequal devices keep 0.6 um between rings under one n-well.

## Third-metal runs of two nets on one x

Two vertical met3 runs on one x short two nets without a DRC error. The script records every run
and reports any two nets closer than 0.75 um, and risers take the next free x.

## Reset controls shorted to the select controls

The first LVS run found rst_l on sel1_e to sel3_e, because the reset controls shared the
channels' track heights across the whole row. They now have tracks of their own.

## MIM plates too close to each other and to other third metal

KLayout asks 1.2 um between bottom plates (capm.2b) and Magic 1.34 um from the MIM layer to other
met3 (capm.11), and a plate reaches 1.46 um past the generator's abutment box. Capacitors stand
3.5 um apart, the unit array's row pitch is 6.55 um, and top-plate vias land 1.4 um clear.

## Cs of 10.6 fF and 8.1 fF

The first-stage channel carried sp, sn, op and on on neighbouring tracks. It now orders them sn,
ground, op, the other nets, on, ground, sp, which gives 1.6 and 2.0 fF.

## The control node of the CMFB has no DC path in an AC bench

vc meets only capacitors and gates. The core_ac bench closes the refresh switches to tie vc to
vref, which the differential gain does not depend on.

## Floating dummies of the CMFB array

Dummies with joined plates and nothing else made the operating point singular. The dummy ring is
tied to vss, its left strap 1.5 um from the array (capm.11).

## Output common mode 3.3 mV low on the extracted core

The gate exits of the vc-side switches took cmb_e_b over the vc straps (2.7 fF). They now take
their controls from the lower gate bars, which leaves 0.6 fF, and the common mode is +0.54 mV.

## Bus residue of 1e-3 with the reset switches side by side

One reset switch had sn beside the other's controls, so rst_l coupled 0.23 fF into sn and 0.13 fF
into sp. The reset switches stand before channels 2 and 4 with the same neighbours (0.14 and
0.13 fF), and the residue is 7.9e-5 at tt.

## Output common mode 10 to 30 mV from vcm with the diode replica

A 1/13 diode replica sat at a drain near vdd - Vsg and missed M7's gate voltage by 12 to 33 mV.
vref comes from a 4/13 copy of the output branch whose drain a servo holds at vcm, and the block
bench's error fell below 1 mV.

## CMFB switch charge moved the common mode by 3.5 mV

The vc-side switches left their channel charge on vc. Two shorted NMOS dummies (W 2, L 0.18) on
cmb_e_b take it up and leave 0.2 to 0.4 mV.

## Output common mode 21 mV off with mismatch

The diode replica's mismatch appeared one to one at the output (20.9 mV at ss_cold with 8 samples).
The servoed vref branch of the previous note fixed it: 1.4 to 5.2 mV at ready, sigma 1.1 mV.

## Blackman's formula read the reset switch as part of the loop

Large capacitors on the buses killed the loop for AC, but the reset and select switches join the
buses to the outputs, so the clear-state margin read 18 degrees. The differential loop is broken
by series sources at the channel ports, and only the CMFB and first-stage loops use Blackman's
formula.

## Whole-circuit benches over 30 minutes on the extracted core

Magic extracted every finger as a device (about 300 per ota_core). The extraction merges parallel
fingers (88 transistors), which runs a whole-circuit bench 1.7 times faster.

## Power-down current of 20 to 33 uA with the vref servo

In power-down vcm falls to 0 V and the floating node dr let Mv1 pass 16.6 uA per OTA. A pull-up
Mx11 (W 0.42, L 0.5, gate on pd_b) holds dr at vdd, which gives 0.067 uA at ff_hot.

## Merged devices need mult as well as m

A merged device with M=n drew the mismatch of one finger, since the kit scales mismatch by mult,
and 4 of 8 wake samples missed wake_cm_mismatch. The extraction rule writes m=n mult=n.

## Output common mode off by the ripple on vcm

Each slot's plates kicked vcm by 4 to 5 mV through the divider's 31 kOhm, and the outputs were
compared with vcm's value at the sampling instant. A 10 pF decoupling capacitor and half the
divider's resistance give 2.7 to 3.3 mV at ready on nominal devices.

## Whole-circuit benches over the CI budget on the extracted core

The CI run of commit cddd799 took 213 CPU-minutes. The switch drivers held 570 of 1,085
transistors. A driver of 24 transistors and one MIM ramp capacitor replaced the 38-transistor
one, with the same timing at every corner (break-before-make 1.06 ns at ff_hot, true-to-complement
skew 39 ps at ss_cold), and the wake's clock stops in its long power-down. Device bypass, gear
integration, 1 ns sequencer edges, a looser charge tolerance, a longer largest step and
trapezoidal one-frame steps each moved a figure and were not kept. The run of commit 5509033 took
146 CPU-minutes, but that of 128d109 took 201.5 on a loaded machine, because the minutes were
each run's time on the clock. CI time is now counted as CPU time.

## Channel 1's centre gain 0.9% high

The square that carries K4's fraction has more fringe than its area gives, so K4 was 0.89% high,
a step error of 1.22% once K3 was predistorted. K4's counts are trimmed (1.386, 2.794 and 5.59
units on channels 1 to 3).

## Block benches lost their operating point at ss_cold

The bias also has a state with no current, and from the presets' own point Newton's method failed
into a 2.5-minute transient start. The model bench solves one operating point with gmin 1e-10,
checks vcm, and gives it to every one-frame step as nodesets. The bench took 2.8 minutes at
ss_cold instead of 9.3, with the same figures.

## Bias resistors of widths the kit cannot draw

The kit's generator draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so RS (W 1) and
the divider (W 2) had no layout. A first sizing against the kit's standalone library put RS 6% low
(ib 11.0 uA), because its fixed-width models differ from signoff's. RS is now res_high_po_0p69 at
L 74.18 and each divider segment res_high_po_1p41 at L 31.38, sized under signoff's models: ib is
9.940 uA against 9.941 uA before, and 9.963 uA extracted at tt.

## Driver pfets of two fingers with one gate bar

The upper gate bar reached only one finger, so LVS saw 18 pfets against 12 with floating gates.
The gate now leaves through both bars.

## Driver straps on L 0.15 fingers

Drain and source straps at one height were 0.12 um apart (13 met2.2 markers). They sit at the top
and bottom of the diffusion, 0.16 um inside its edge.

## Bias vdd open at the start-up capacitor

The vdd drop started 0.43 um below the bottom plate of the 4.95 um unit, so LVS saw vdd open and
DRC a capm.2b marker. The drop lands on the plate.

## Bias third-metal runs 0.29 um apart

The clash search skipped runs of its own net, so two vss runs stood 0.29 um apart (met3.2). The
bias script's column search counts same-net runs too.

## Tile straps and vias on short switches

On single-finger switches of L 0.15 the drain and source straps sat 0.12 um apart (met2.2, 117
markers on chan1), and source ties to the ring had no strap around their vias (met2.5). The straps
are offset up and down by w/2 - 0.16 um, and each tie has its own strap piece.

## Wide top plates beside exit wires

A unit's top plate is over 3 um wide, so other met4 needs 0.4 um from it, and the exit wires had
0.355 um at a column pitch of 7.95 um (met4.5b, 860 Magic markers). The column pitch is 8.0 um, and
each exit via sits 0.8 um lower with a 0.4 um jog (met4.2).

## Coupling between columns of the channel array

Each column's bottom-plate strip faced the next column's top plates 1.6 um away: 51 fF from a1sp
to a1op and 12.4 fF from r1p to a1on in chan4, 2.7 and 4.9 fF a side of damping-sense coupling
against the 3 fF budget. A grounded met4 wire in every column gap brings them to 0.33 and 0.8 fF.

## Summing plates of unequal load

The last summing track ran beside the grounded track, so a2sp had 195 fF to vss against 135 fF on
a2sn in chan4. Tracks and ports of each group are in mirror order, which gives 137 and 134 fF.

## Channel 1's peak 1.68% high from the K chunks' exits

Each K chunk's exit adds about 1 fF between its plates, and chan1 had five chunks a side for K2
and four for K5, so chan_f0 read 1.68% at tt and 1.93% at ff_hot. At most two chunks a side, with
spare dummies at the end of the Cint group, give 0.41% at tt and 0.47% at ff_hot.

## Channel 1's Q 4.76 with K3 at the scaled count

With every capacitor of channel 1 scaled by 9/7 (K3 1.723) and 3 fF of top-level Cs, alpha rose
from about 6e-5 to 2.1e-4, so the damping beyond K3 came to 9.3% of K3 and Q to 4.76 at tt. K3 is
predistorted again to 1.63 units, which gives Q 5.001. Channels 2 to 4 were then 4.3, 2.3 and 1.0%
low and are predistorted the same way (2.63, 5.42 and 10.72 units), for a Q error of 0.66% at tt.

## Dynamic range at ff_hot short of the plan's estimate

The plan expected 72.0 to 72.6 dB from the 9/7 scale, but the noise estimate samples the bus as it
stands at 100 MHz (0.386 pF), to which the 150 fF of the wiring budget adds 40%, so the bus's kT/C
fell only from 70.3 to 64.0 uV. Channel 1 reaches 71.80 dB at ff_hot, and the wiring budget has no
slack left.

## Whole-circuit runs nine times slower on the extracted tiles

With the four tiles, the bias and the driver from their extractions, a one-frame step of the model
bench took 2.64 minutes at tt against 0.29 with the channels as schematics, and Newton's method
took three to seven times the iterations. No coupling is to blame, and no driver chatters (every
driver node crosses mid-supply once per input edge): KLU's solves are at fault. Which couplings
under 0.1 fF are left out moved its iterations on a 1 us cut from 1,850 to 94,000 with no pattern,
and with the MIM units merged KLU stopped at 9.18 ns on the preset sources' branches. Sparse takes
1,833 iterations on the same cut with every coupling, as on the schematic channels, and runs a
whole step in 0.6 to 0.76 minutes. Magic's merge also leaves the 1,700 MIM units of a tile apart;
a few lines of awk in the extraction rule fold them into one device with m and mult (1,719 to 20
in chan1, the same capacitance per net pair). These two changes ran on a branch of their own
(model bench at tt on the extracted tiles, every model row met), but the whole-circuit decks,
which use KLU because it was four times faster on the schematic, were not run with them, so the
tiles stay out of the filter bank's benches for now. Until then the bias and driver extractions
leave out couplings under 0.1 fF (at most 0.42 fF on any net), which costs a one-frame step 0.38
minutes against 0.29.

## Dynamic range of 65 dB once the frozen noise was counted

The noise estimate counted the kT of the bus switch on the summing bus and the OTA's density in
the band, but each switch opening freezes the whole closed-loop and output noise of the OTA on the
bus and on the K plates, and the next phase moves that charge into Cint. Counted from .noise of
each charge before its opening, the first OTA gave channel 1 67.2 dB at tt, 69.9 dB at ss_cold and
65.0 dB at ff_hot, and 65.0 dB for the worst channel at ff_hot (model bench on the extracted core,
runs of commit 6b41f3c). The second stage and the output node made about half of it, peaking near
40 MHz, and the NMOS loads' 1/f noise made most of the noise in the band. Four attempts followed,
each on the model bench's noise deck with the extraction edited to the new sizes:

- Miller capacitors of 4.4 pF, loads W 6 L 12 and 2 pF output loads at the old 20 uA tail:
  70.7 dB for the worst channel at tt, 69.0 dB at ff_hot.
- Miller capacitors of 4.4 to 7.3 pF with 6 pF output loads at 20 uA: up to 70.6 dB at ff_hot,
  but the loop's crossover fell to 2 to 3 MHz. With 7.3 pF the one-frame steps no longer fitted
  (103 uV rms at tt, 297 uV at ss_cold) and channel 4's Q fell to 2.4 at ss_cold; with 4.4 pF the
  reset left 4.6e-3 of the previous output on the bus against 3e-4. Rejected.
- The crossover restored by an 80 uA tail, Miller capacitors of 7.3 pF, loads W 12 L 6, the pair
  at W 48 L 1.5 and 3.9 pF output loads: 69.7 dB at ff_hot (channel 2), 71.7 dB at tt, 73.8 dB at
  ss_cold, bus residue 2.7e-5.
- The pair at W 40 L 1.25, whose smaller gate takes 0.1 pF off each bus, and 5.8 pF output loads.
  Drawn and extracted, this gave 70.36 dB for the worst channel at ff_hot (model bench through
  signoff at each corner, commit 4b6f255), but in the CI run of that commit the model missed the
  transistors on channel 4 at ss_cold by 1.08% (step) and 1.01% (ring) against 1%, since A1 now
  recovered too slowly from channel 4's K5 in phase 2. Output loads of 4.6 pF bring both to 0.58%
  and 0.55% and leave 70.18 dB for channel 2 at ff_hot (commit 01d2997).

Scaling channels 2 to 4 by 9/7 was estimated at 1.5 dB more at ff_hot, but it grows the tiles to
about 0.6 mm2 and was not done.

## Core benches ended phase 2 a half-clock early

The one-frame steps, the ring deck and the carryover bench held phase 2 for h4 and h5, while the
sequencer holds it to the end of h6 with the selects. With the fast first OTA this cost nothing,
but with the third attempt above the steps fitted to 20.5 uV rms at ss_cold and gave channel 4 a Q
of 4.70. Phase 2 now ends with the selects in every core bench, which fits to 3.7 uV.

## Bus residue of 3.2e-4 at ff_hot after the redraw

The taller ota_core put sn's side riser 5 um further out than sp's, with vss beside one and vdd
beside the other, so sn carried 8 fF more to the supplies than sp. The reset's opening kicks both
buses alike, and the imbalance turned 0.16 mV of that kick differential (3.2e-4 of the output,
against 3e-4). The side risers now stand in mirror order at matched distances (117.5 and 117.4 fF),
which gives 4.6e-5 at ff_hot.

## Miller capacitor drawn at 30 um

The kit's Magic generator draws a cap_mim_m3_1 plate over 30 um as 30 um and says so only on
stderr, so a 60.4 um Miller capacitor came out a quarter of its size. Each Miller capacitor is four
30 um units and each output load four 24 um units, which LVS matches against m=4.

## Carryover documented from the preset core bench alone

The README and the datasheet gave the preset core bench's carryover (4.05e-4 % at ss_cold) as the
macro's. That bench fits channel 3's coupling into channel 4 over three frames, and at tt and
ss_cold it reads well below what the bus residue row implies: 1.91e-4 of channel 3's output on
about 0.46 pF of bus is 5.2e-6 of that output into channel 4's 17 pF Cint each frame, which
accumulates over many frames. A whole-circuit run with channel 3's step inverted, reported in an
issue, gave 0.0070 % at ss_cold over 28 frames. The documents now name the bench and the implied
carry, and say that the whole circuit was not run at ss_cold here on the present OTA.

## OTA gain of 70.7 dB at ff, 1.71 V, 85 C with the drawn bias

The OTA benches fed ibias from an ideal 10 uA source at every corner. The drawn bias gives 14.5 uA
at ff, 1.71 V, 85 C with low passives, about 45% above tt, mostly from the mobility's fall with
temperature, and every current of the OTA follows it. There the input pair (L 1.25, 0.50 V from
drain to source) and M6 (L 2, 0.52 V) had Early voltages of 6.7 V and 12.7 V, and the gain was
70.68 dB (ota_ac on the extracted core and bias, signoff sim, commit 1700dfc). The benches now take
ibias from the drawn bias, and the row ota_gain_ff_low_supply reads that crossing. Attempts, each
on ota_ac and the model bench at ff_hot with the extraction edited to the new sizes, against the
worst channel's 70.18 dB of dynamic range:

- M6 at L 3 alone: 72.91 dB, but 69.90 dB of range, since the larger gate on d1 lowered the
  second pole and more of the OTA's noise was frozen. The pair at L 1.5 (71.47 dB, 69.89 dB) and the
  loads at W 24 (71.62 dB, 70.02 dB) cost range too. Rejected.
- M7 at L 2 alone: 71.74 dB with 70.20 dB of range, so the output stage's load can grow.
- M6 at W 52 L 3 with M7 at L 2, which cut the second stage's current by a third: 74.15 dB and
  70.19 dB, but the reset left 2.2e-3 of the output on the bus at ss_cold against 3e-4. Rejected.
- M6 at W 78 L 3, M7 at L 2 and Rz at L 3: 74.32 dB and 70.07 dB, a residue of 1.8e-5 at ss_cold,
  since the shorter Rz adds less noise, and 0.43% and 0.41% of model agreement (step and ring) at
  ss_cold. Drawn with the pair at W 36.8 L 1.15 for a smaller gate on the buses: 73.79 dB, 55.7
  degrees, a second stage of 78 uA a side at tt.
- M6 at W 65 to draw less supply current (second stage 64 uA a side, 524.9 uA in all at tt): with
  Rz at L 3 its zero moved near the second pole at ss_cold (residue 7.8e-4); with Rz at L 4,
  drawn (commit 1f7deb8), 73.72 dB, 70.26 dB and a residue of 7.8e-5, but in the clean-clone CI
  run A1 recovered too slowly at ss_cold: model agreement 1.85% and ring agreement 1.75% against
  1%, and the preset core bench's carryover 0.035% against 0.01%. Rejected, back to M6 at W 78
  with Rz at L 3.
