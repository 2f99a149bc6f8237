# zammuxbank datasheet

zammuxbank filters one audio input, or four, into four band-pass channels at 1, 2, 4 and 8 kHz with
a Q of 5 and unity gain at the centre. The channels share one differential output, which carries
the band-pass output of each channel in turn. You read a channel by sampling outp and outn at the
falling edge of valid while slot names that channel. Each channel is sampled every 3.9 us
(256 kHz).

The internal common mode vcm is about 0.3 vdd (0.51 V at 1.71 V, 0.57 V at 1.89 V), not vdd/2.
At vdd/2 a thin-oxide transmission gate is off in the slow corner at -40 C, so the summing buses,
the outputs and the reference plates sit low, where the NMOS switches are strong. The inputs keep
the usual vdd/2 common mode. Output swing is vcm +-0.25 V per side for 1 Vpp differential.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.71 to 1.89 V |
| vccd, vssd | supply | Sequencer supply, the same voltage as vdda |
| inNp, inNn (N = 1 to 4) | input | Channel N input, differential, common mode vdd/2, 1 Vpp full scale |
| outp, outn | output | Band-pass output of the channel in the current slot. Drives 1 pF per side. Common mode is vcm, about 0.3 vdd |
| clk | input | 4.096 MHz. It may stop while pd is high |
| pd | input | Power-down, asynchronous, active high. It also resets the sequencer |
| slot0, slot1 | output | Current slot, 0 to 3 for channels 1 to 4 (slot1 is the high bit) |
| valid | output | High in h4 and h5 of each slot. Sample the outputs at its falling edge |
| ready | output | High from the first frame after the wake |

## Frame timing

A slot is eight half-clocks of 122 ns, h0 to h7. rst shorts each OTA's outputs to its inputs, sel
connects the slot's integrating capacitors, and ph1 and ph2 are the slot's two phases. A1
integrates in phase 1 and holds in phase 2 while A2 integrates, so the band-pass output is valid
in h4 and h5.

| Half-clock | h0 | h1, h2 | h3 | h4, h5 | h6 | h7 |
|---|---|---|---|---|---|---|
| rst | high | low | low | low | low | high |
| sel[k] | low | high | high | high | high | low |
| ph1[k] | low | high | high | low | low | low |
| ph2[k] | low | low | low | high | high | low |
| valid | low | low | low | high | low | low |
| cmfb_a | low | high | low | low | low | low |
| cmfb_b | low | low | low | low | low | high |

Each sequencer output passes a driver that opens the summing-side switches at its falling edge,
the output-side switches 1.5 ns later, and closes every switch 3 ns after its rising edge.

## Power-down and wake

While pd is high the bias, the OTAs and the vcm divider are off, every integrating capacitor is
shorted, and the OTA signal nodes are pulled low. The clock may stop. After pd falls the clock
must run: the sequencer keeps the clear state for 48 clocks (11.7 us) while the bias starts and
the CMFB refreshes, then starts frames at slot 0 and raises ready. The first valid sample comes
about 0.7 us later.

The outputs settle at the OTA offsets, which are not stored. With mismatch the differential part
of the wake does not always reach 1 mV, and the differential output carries the offset of A1.
In the wake bench of the CI run of commit cddd799 (8 mismatch samples at tt, extracted core) the
offset read during the clear has a sigma of 2.2 mV for A1 and 2.5 mV for A2, which includes the
mismatch of the reset and CMFB switches. A block bench of one OTA at unity feedback
(benches/ota_dc.sp, schematic, 8 mismatch samples) gives an input offset sigma of 1.5 mV at tt,
ss_cold and ff_hot.

## Characteristics

The table gives each figure of the specification's rows as its least, typical (tt, 27 C) and
greatest value over the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high
passives) and ff_hot (ff, 1.89 V, 85 C, low passives), and over -40, 27 and 85 C where a row
sweeps temperature. "Extracted core" means that the bench simulates ota_core, the bias and the
switch drivers from the extractions of their layouts (capacitance only), with the channels as
schematics with estimated plate loads and the top level's wiring budget as estimated loads. The
drawn channel tiles are signed off on their own (see Channel tiles) and are not yet in these
benches, because on their extraction a whole-circuit run takes about nine times longer. "Model" means fbank_model with the parameters that the model bench fits at
that corner from DC sweeps, one-frame integrator steps and .noise of the extracted core. The
dynamic range is an estimate, because ngspice has no periodic noise analysis: it sets the 1 Vpp
sine against the noise that the switches freeze, taken from .noise, integrated over each channel's
-3 dB band (see Noise). The carryover figures come from the preset core bench, which fits the
coupling from channel 3's states into channel 4's over three frames and propagates it for 64
frames: 0.0042 % at ss_cold, where it fits 6.4e-6 of channel 3's band-pass state into channel 4's
a frame. The bus residue row's carry there is smaller (1.8e-5 of the output on about 0.46 pF of
bus, 4.9e-7 of it into channel 4's 17 pF Cint a frame). The whole circuit has not been run for
carryover at ss_cold on the present OTA.

<!-- characteristics table, written by `make tables` -->

From the signoff run of commit 42e6ffe (2026-12-25), written by `make tables`.

| Parameter | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|
| Centre frequency error, every channel, model | 0.1038 | 0.1221 | 0.1282 | % | model |
| Q error, every channel, model | 0.2806 | 0.2806 | 0.5947 | % | model |
| THD at 1 Vpp differential on channel 4, model with fitted OTA transfer | -119.7 | -114.7 | -107.6 | dBc | model |
| Dynamic range in channel 1, 1 Vpp differential against in-band noise, model | 70.69 | 72.6 | 74.69 | dB | model |
| Dynamic range in channel 1, stretch | 70.69 | 72.6 | 74.69 | dB | model |
| Model against a 32-frame transistor step response on channel 4, share of peak | 0.04666 | 0.04666 | 0.4265 | % | model against extracted core |
| OTA open-loop gain, transistors | 76.14 | 80.24 | 81.79 | dB | extracted core |
| OTA phase margin at unity feedback with its heaviest load | 55.74 | 58.25 | 68.25 | deg | extracted core |
| Common-mode loop phase margin | 87.57 | 88.79 | 89.65 | deg | extracted core |
| Bias start-up time from power-down release, from the zero-current state | 0.9248 | 2.343 | 2.865 | us | schematic |
| Step response of all four channels against the ideal biquads, share of peak | 0.08356 | 0.7253 | 0.7253 | % | extracted core |
| Step response of all four channels against the ideal biquads, share of peak, every corner | 0.08356 | 0.7253 | 0.8818 | % | extracted core |
| Supply current, analog and sequencer | 591.1 | 591.1 | 591.1 | uA | extracted core |
| Carryover from a 1 V differential step on channel 3 into channel 4 | 2.19e-04 | 4.40e-04 | 0.0042 | % | preset core bench, extracted core |
| Wake from bias off to output common mode within 10 mV and differential outputs within 1 mV | 12.64 | 12.65 | 12.65 | us | extracted core |
| Common-mode part of the wake, with mismatch | 12.64 | 12.65 | 12.65 | us | extracted core |
| Differential part of the wake, with mismatch | 12.64 | 22 | 22 | us | extracted core |
| Power-down current at 85 C, stretch | 0.005381 | 0.02724 | 0.1703 | uA | extracted core |
| OTA open-loop gain, transistors, fast at 1.71 V and 85 C | 73.79 |  | 73.95 | dB | extracted core |
| First-stage common-mode loop phase margin, channel 4 and clear-state loads | 88.56 | 91.8 | 103 | deg | extracted core |
| Model against channel 4 ringing from +0.5 V differential for 32 frames, share of peak | 0.06259 | 0.08421 | 0.4114 | % | model against extracted core |
| Dynamic range of the worst channel, 1 Vpp differential against in-band noise, model | 70.22 | 71.66 | 73.37 | dB | model |
| Summing-bus residue when the reset ends, share of the previous differential output | 8.99e-08 | 8.99e-08 | 4.46e-05 |  | extracted core |
| Differential charge an idle channel's Cint loses in a frame, as volts on Cint | 0.006394 | 0.006448 | 0.007544 | uV | extracted core |
| Charge one side of an idle channel's Cint loses in a frame, as volts on Cint | 0.03781 | 0.1314 | 0.1314 | uV | extracted core |
| Output common-mode error of either OTA at the first valid sample after ready | 2.173 | 3.219 | 3.26 | mV | extracted core |
| Open-loop gain of the drawn OTA core, extracted | 76.01 | 80.25 | 81.78 | dB | extracted layout |

<!-- end of characteristics table -->

| Item | Value |
|---|---|
| vcm reference | 3/10 divider of 24 uA with 10 pF of decoupling |
| Integrating capacitors | 283 to 287 cap_mim_m3_1 units a side, about 14 pF, and 368 and 366 units in channel 1 (about 18 pF) |
| MIM in the channels | about 5,400 units of 24.5 um2 (about 265 pF) |
| K3 | predistorted to 90.5, 93.4, 96.7 and 98.4 % of the equations' capacitance (channels 1 to 4), with the estimated top-level loads |

Channel 1 has every capacitor scaled by 9/7 against the other channels' proportions, because its
kT/C noise sets the dynamic range. Until the top cell is drawn, the netlist carries its wiring
budget as estimated loads (150 fF from each summing wire to ground and 3 fF of Cs a side). With
them, channels 1 to 4 lose 4.6, 5.9, 6.0 and 5.8 x 1e-4 of their state a frame beyond K3 at tt
(model bench at tt on the extracted core, bias and driver, in the clean-clone CI run of commit
42e6ffe). K3 is predistorted to take up the damping that the OTA before commit 1f7deb8 gave (4.9,
6.4, 6.3 and 6.6 x 1e-4); with the present OTA's higher gain the Q error at tt is 0.28 %, so K3
was left. The finite gain gives part of the damping: the summing-node capacitance over the OTA
gain (gsum/A, with a gain of 10,280 or 80.2 dB at zero output, ota_ac at tt) costs 2.8, 3.9, 5.1
and 7.4 x 1e-5 a frame over both integrators. The specification's estimate of 84/A gives 0.82 % at
that gain. The rest is Cs and the charge that the switches leave.

## Noise

Each switch opening freezes the charge on the node that it isolates, and the next phase moves
that charge into Cint: the summing bus when the reset ends, the K plates when phase 1 ends, and
the bus and the K plates when phase 2 and the selects end. The model bench runs .noise of each
such charge in the state just before its opening (benches/model_noise.sp), so the OTA's
closed-loop and output noise counts with the switches' own, and takes the samples as white from
frame to frame. Where the kit's switch model gives a plate less than kT/C (0.85 kT on 1 pF), the
rest up to Boltzmann's is added for each K. The OTA's noise in the band, which is not white,
enters through the K plates alone, since the bus charges of the reset and of the selects cancel
there.

In-band noise of each channel over its -3 dB band, in uVrms, from the model bench at each corner
(extracted core, schematic channels with the estimated top-level loads, clean-clone CI run of
commit 42e6ffe):

| Channel | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 82.90 (72.60 dB) | 65.15 (74.69 dB) | 103.23 (70.69 dB) |
| 2 | 89.25 (71.96 dB) | 71.21 (73.92 dB) | 108.96 (70.22 dB) |
| 3 | 87.89 (72.09 dB) | 71.73 (73.86 dB) | 104.90 (70.55 dB) |
| 4 | 92.40 (71.66 dB) | 75.86 (73.37 dB) | 108.37 (70.27 dB) |

Channel 2 at ff_hot, the least range, splits into 103.77 uV frozen by the openings, 26.96 uV of
kT/C beyond what .noise gives the switches and 19.41 uV of the OTA in the band. Its charges in
attocoulombs rms are 80.8 and 83.0 at the two resets' ends, 122.4 and 71.5 when phase 1 ends and
110.7 and 146.7 when phase 2 ends (band-pass and low-pass). With the first OTA, which had 1.5 pF
Miller capacitors and a 20 uA tail, the same estimate gave 65.0 dB at ff_hot.

## Curves

The curves are drawn by `make plots` from the run folders of the signoff run named under each
one.

<!-- curves, written by `make plots` -->

From the signoff run of commit 42e6ffe (2026-12-25).

![Band-pass gain of the model at tt, ss_cold and ff_hot (model bench)](model_response.png)

![Channel 4 after a 1 V step and released from +0.5 V, model and extracted core (step bench at tt)](agreement_tt.png)

![Spectrum of channel 4 for a 1 Vpp tone at its centre (model bench at ff_hot)](thd_ff_hot.png)

![All four channels after a 1 V step, extracted core against the equations (step bench at tt)](step_tt.png)

<!-- end of curves -->

## OTA core

Each OTA is a two-stage Miller amplifier with a PMOS LVT input pair. The first stage holds its own
common mode through the sense pair Ms1 and Ms2, and the switched-capacitor CMFB drives the
second-stage sources through vc. Its noise is sized for what the switches sample: Miller
capacitors of 7.2 pF a side set the first stage's kT/C-like term, an 80 uA tail keeps the loop's
crossover at 4.9 to 8.3 MHz in the clear state (ota_ac over the corners, temperatures and both
supply ends) so that the reset still clears the bus, long NMOS loads of 72 um2 hold down
the 1/f noise in the band, and 4.6 pF from each output to vss lowers the output noise that the K
plates take. The bias's current, and every current of the OTA with it, is about 45% above tt at
ff and 85 C, which lowers gm·ro; M6 at L 3 and M7 at L 2 keep the open-loop gain at 73.79 dB or
more at every crossing of tt, ss and ff with 1.71 and 1.89 V and -40, 27 and 85 C, biased by the
drawn bias (ota_ac on the extracted core and bias, signoff sim, commit 42e6ffe, outside CI; least
at ff, 1.71 V, 85 C, least phase margin 55.7 degrees). M6's larger gate lowers the second pole and
freezes more of the OTA's noise, which a shorter Rz (L 3, about 1.9 kOhm, less thermal noise in
series with Cc) and a smaller input pair (W 36.8 L 1.15, less gate on the buses) give back. The
second stage carries 78 uA a side at tt; at 64 uA A1 recovered too slowly at ss_cold. The CMFB's reference vref is the gate voltage that a 4/13 copy of
the output branch needs with its drain held at vcm by a small servo amplifier, so the output
common mode tracks vcm over process and temperature.

![OTA schematic (cells/ota.sch)](ota_schematic.png)

ota_core (one OTA, its CMFB, the two reset switches and the sixteen select switches) is drawn in
Magic by layout/ota_core.tcl. The input pair is a common-centroid quad, the output stage and the
vref copy share one array, the Miller capacitors and output loads are 2x2 arrays of 30 um and 24 um
units, the CMFB capacitors form one common-centroid array inside a ring of
grounded dummies, and the select switches stand in channel order along the bottom edge. Every
bench of the filter bank simulates its extraction (capacitance only), which layout/extract.tcl
takes from the GDS with the parallel fingers of each transistor merged into one device.

![Layout of ota_core (build/layout/ota_core.gds, make layout_png)](ota_core_layout.png)

The bus capacitances below are the sums of the extracted capacitors between each pair of nets
(`make layout`, build/layout/ota_core_pex.spice, commit 42e6ffe). The budget for Cs is 3 fF a
side.

| Capacitance | Value |
|---|---|
| Cs, summing bus to the output bus it faces (sn to op, sp to on) | 1.57 fF, 1.92 fF |
| Summing buses to vss (sn, sp) | 68.5 fF, 69.6 fF |
| Output buses to vss (op, on), beside the 4.6 pF loads | 388.0 fF, 386.1 fF |
| Summing bus to summing bus, output bus to output bus | 3.9 fF, 21.5 fF |

## Channel tiles

Each channel is one tile, drawn in Magic by layout/chan.tcl from the channel's unit counts. The
counts are set once in mk/layout_chan.mk, and the tile's subcircuit in spice/chan.spice (chan1 to
chan4, the LVS reference) repeats them, so LVS reports any difference. Every capacitor of the
channel is a cap_mim_m3_1 unit of 4.95 um in one array of columns inside a ring of grounded
dummies. A column holds one Cint kind and, at its top or bottom, a chunk of one K of the same
integrator, and the Cint kinds alternate ABBA across the columns while the K chunks alternate p
and n, so that both halves of every capacitor share one centroid along the rows. Each K has at
most two chunks a side, because every chunk's exit from the array adds about 1 fF between its
plates, and the spare places of a column are dummies at the end where its Cint group leaves. K3 and K4 end
in one smaller square cap of side 4.95 um times the square root of the fraction. Units of one
kind share their bottom plate 5.8 um apart, other neighbours are 6.49 um apart and the columns
8 um, and a grounded wire runs beside every column between its bottom plates and the next
column's top plates. The switches stand in a row over three instances of the drawn driver cell
(sel, ph1, ph2), which sit side by side on the pin edge with their inputs as the tile's ports.
The ports of the summing buses and the Cint plates sit in a gap right of the drivers near the
middle of that edge, with a grounded wire on either side of the summing ports. Every channel of tracks and
every group of ports holds one side's nets and then the other side's in mirror order, so that
both nets of a pair see the same neighbours.

| Tile | Cint BP, LP | K2, K3, K4, K5 | Size |
|---|---|---|---|
| chan1 | 368, 366 | 9, 1.625, 1.79, 9 | 227.2 x 481.6 um |
| chan2 | 286, 286 | 14, 2.61, 2.794, 14 | 227.2 x 406.2 um |
| chan3 | 287, 287 | 28, 5.41, 5.59, 28 | 196.8 x 494.6 um |
| chan4 | 283, 283 | 55, 10.72, 10.9, 55 | 227.2 x 458.4 um |

signoff/chan.toml judges the tiles' DRC and LVS, and the centre frequency that the capacitor
ratios of each extracted tile give (chan_f0).

![Layout of channel 4 (build/layout/chan4.gds, make layout_chan_png)](chan_layout.png)

## Bias and switch driver

The bias (cells/bias.sch) is drawn in Magic by layout/bias.tcl in 127.7 x 141.5 um. The beta
multiplier's mirror halves and the OTA bias mirrors stand as W 2, L 4 units in one row at one
pitch, in common centroid with a dummy at each end. The vcm divider is one array of twelve
res_high_po_1p41 segments whose outer two are grounded dummies, and its decoupling is an array of
12 x 17 MIM units. The kit's generator draws res_high_po only at fixed widths, so the divider's
segments are W 1.41, L 31.38 and the start-up resistor W 0.69, L 74.18, sized for the same
current as before (ib 9.940 uA on the schematic, 9.963 uA extracted, at tt).

The switch driver (cells/driver.sch) is drawn by layout/driver.tcl in 38.3 x 31.4 um, its input
at the lower edge and its four outputs at the upper edge, with supplies that join when drivers
stand side by side. Each channel tile places three of them, and the rst, cmfb_a and cmfb_b
drivers will stand beside the bias in the top cell.

signoff/bias.toml judges both cells' DRC and LVS and the start-up of the extracted bias. Every
bench of the filter bank simulates both extractions, which leave out couplings under 0.1 fF (at
most 0.42 fF on any net of the bias): with them and the extracted channel tiles, ngspice's KLU
solver needed seven times the Newton iterations on a transient. From runs of the benches of bias.toml (`signoff sim signoff/bias.toml BENCH`):

| Figure | Value | Source |
|---|---|---|
| Start-up after pd release, worst (bias_startup_drawn) | 2.87 us at ss_cold, 85 C (limit 5 us) | extracted bias |
| Noise at vcm, 10 Hz to 10 MHz (bias_noise bench, tt, full extraction) | 18.67 uVrms, 99.85 % from the poly resistors | extracted bias |
| Driver, early pair on after the rise (driver_tr, tt, commit c500f58) | 4.00 ns against 3.24 ns on the schematic | extracted driver |
| Driver, break-before-make (driver_tr, tt, commit c500f58) | 1.55 ns against 1.27 ns on the schematic | extracted driver |

![Layout of the bias (build/layout/bias.gds, make bias_png)](bias_layout.png)
