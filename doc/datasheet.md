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
sweeps temperature. "Extracted core" means that the bench simulates ota_core from the extraction
of its layout (capacitance only), with the channels, drivers and bias as schematics with
estimated plate loads. "Model" means fbank_model with the parameters that the model bench fits at
that corner from DC sweeps, one-frame integrator steps and .noise of the extracted core. The
dynamic range is an estimate, because ngspice has no periodic noise analysis: it sets the 1 Vpp
sine against the kT/C noise of the switched capacitors and the OTA noise from .noise, integrated
over channel 1's -3 dB band.

<!-- characteristics table, written by `make tables` -->

From the signoff run of commit 128d109 (2026-12-24), written by `make tables`.

| Parameter | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|
| Centre frequency error, every channel, model | 0.1099 | 0.1099 | 0.1221 | % | model |
| Q error, every channel, model | 0.336 | 0.473 | 1.487 | % | model |
| THD at 1 Vpp differential on channel 4, model with fitted OTA transfer | -121.3 | -115.6 | -107.3 | dBc | model |
| Dynamic range in channel 1, 1 Vpp differential against in-band noise, model | 70.85 | 72.67 | 74.68 | dB | model |
| Dynamic range in channel 1, stretch | 70.85 | 72.67 | 74.68 | dB | model |
| Model against a 32-frame transistor step response on channel 4, share of peak | 0.07059 | 0.09623 | 0.3514 | % | model against extracted core |
| OTA open-loop gain, transistors | 78.51 | 80.61 | 82.32 | dB | extracted core |
| OTA phase margin at unity feedback with its heaviest load | 54.43 | 57.1 | 73.22 | deg | extracted core |
| Common-mode loop phase margin | 101.2 | 102.4 | 110.3 | deg | extracted core |
| Bias start-up time from power-down release, from the zero-current state | 0.9249 | 2.283 | 2.801 | us | schematic |
| Step response of all four channels against the ideal biquads, share of peak | 0.1533 | 0.3685 | 0.3685 | % | extracted core |
| Step response of all four channels against the ideal biquads, share of peak, every corner | 0.08189 | 0.3685 | 1.248 | % | extracted core |
| Supply current, analog and sequencer | 394.7 | 394.7 | 394.7 | uA | extracted core |
| Carryover from a 1 V differential step on channel 3 into channel 4 | 9.91e-05 | 9.91e-05 | 4.56e-04 | % | extracted core |
| Wake from bias off to output common mode within 10 mV and differential outputs within 1 mV | 12.64 | 12.65 | 12.65 | us | extracted core |
| Common-mode part of the wake, with mismatch | 12.64 | 12.65 | 12.65 | us | extracted core |
| Differential part of the wake, with mismatch | 12.64 | 22 | 22 | us | extracted core |
| Power-down current at 85 C, stretch | 0.003492 | 0.01261 | 0.06756 | uA | extracted core |
| First-stage common-mode loop phase margin, channel 4 and clear-state loads | 101 | 104.5 | 112 | deg | extracted core |
| Model against channel 4 ringing from +0.5 V differential for 32 frames, share of peak | 0.03135 | 0.03496 | 0.04467 | % | model against extracted core |
| Summing-bus residue when the reset ends, share of the previous differential output | 5.08e-05 | 6.82e-05 | 7.10e-05 |  | extracted core |
| Differential charge an idle channel's Cint loses in a frame, as volts on Cint | 0.006277 | 0.007341 | 0.00906 | uV | extracted core |
| Charge one side of an idle channel's Cint loses in a frame, as volts on Cint | 0.1055 | 0.1959 | 0.1959 | uV | extracted core |
| Output common-mode error of either OTA at the first valid sample after ready | 2.551 | 2.986 | 3.368 | mV | extracted core |
| Open-loop gain of the drawn OTA core, extracted | 78.51 | 80.71 | 82.4 | dB | extracted layout |

<!-- end of characteristics table -->

| Item | Value |
|---|---|
| vcm reference | 3/10 divider of 24 uA with 10 pF of decoupling |
| Integrating capacitors | 283 to 287 cap_mim_m3_1 units a side, about 14 pF, and 368 and 366 units in channel 1 (about 18 pF) |
| MIM in the channels | about 5,400 units of 24.5 um2 (about 265 pF) |
| K3 | predistorted to 90.9, 98.0, 98.8 and 99.4 % of the equations' capacitance (channels 1 to 4) |

Channel 1 has every capacitor scaled by 9/7 against the other channels' proportions, because its
kT/C noise sets the dynamic range. K3 takes up the damping that the model bench measured at tt
before the predistortion. Until the top cell is drawn, the netlist carries its wiring budget as
estimated loads (150 fF from each summing wire to ground and 3 fF of Cs a side). With them,
channels 1 to 4 lose 4.6, 6.0, 5.9 and 6.5 x 1e-4 of their state a frame beyond K3 at tt.
Channel 1's K3 was predistorted with these loads. Channels 2 to 4 were predistorted before them,
for 1.8, 2.0 and 2.1 x 1e-4, so their Q at tt is 4.3, 2.3 and 1.0 % low. The finite gain gives
part of the damping: the summing-node capacitance over the OTA gain (gsum/A, with a DC gain of
9,850 or 79.9 dB) costs 3.6, 5.1, 6.2 and 8.6 x 1e-5 a frame over both integrators, which alone
would lower Q by 0.74, 0.52, 0.32 and 0.22 %. The specification's estimate of 84/A gives 0.85 % at
that gain. The rest is Cs and the charge that the switches leave.

## Curves

The curves are drawn by `make plots` from the run folders of the signoff run named under each
one.

<!-- curves, written by `make plots` -->

From the signoff run of commit 128d109 (2026-12-24).

![Band-pass gain of the model at tt, ss_cold and ff_hot (model bench)](model_response.png)

![Channel 4 after a 1 V step and released from +0.5 V, model and extracted core (step bench at tt)](agreement_tt.png)

![Spectrum of channel 4 for a 1 Vpp tone at its centre (model bench at ff_hot)](thd_ff_hot.png)

![All four channels after a 1 V step, extracted core against the equations (step bench at tt)](step_tt.png)

<!-- end of curves -->

## OTA core

Each OTA is a two-stage Miller amplifier with a PMOS LVT input pair. The first stage holds its own
common mode through the sense pair Ms1 and Ms2, and the switched-capacitor CMFB drives the
second-stage sources through vc. The CMFB's reference vref is the gate voltage that a 4/13 copy of
the output branch needs with its drain held at vcm by a small servo amplifier, so the output
common mode tracks vcm over process and temperature.

![OTA schematic (cells/ota.sch)](ota_schematic.png)

ota_core (one OTA, its CMFB, the two reset switches and the sixteen select switches) is drawn in
Magic by layout/ota_core.tcl. The input pair is a common-centroid quad, the output stage and the
vref copy share one array, the CMFB capacitors form one common-centroid array inside a ring of
grounded dummies, and the select switches stand in channel order along the bottom edge. Every
bench of the filter bank simulates its extraction (capacitance only), which layout/extract.tcl
takes from the GDS with the parallel fingers of each transistor merged into one device.

![Layout of ota_core (build/layout/ota_core.gds, make layout_png)](ota_core_layout.png)

The bus capacitances below are the sums of the extracted capacitors between each pair of nets
(`make layout`, build/layout/ota_core_pex.spice, commit cddd799). The budget for Cs is 3 fF a
side.

| Capacitance | Value |
|---|---|
| Cs, summing bus to the output bus it faces (sn to op, sp to on) | 1.59 fF, 2.07 fF |
| Summing buses to vss (sn, sp) | 46.0 fF, 40.8 fF |
| Output buses to vss (op, on) | 108.8 fF, 91.6 fF |
| Summing bus to summing bus, output bus to output bus | 4.3 fF, 17.3 fF |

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
| chan1 | 368, 366 | 9, 1.63, 1.79, 9 | 227.2 x 481.6 um |
| chan2 | 286, 286 | 14, 2.74, 2.794, 14 | 227.2 x 406.2 um |
| chan3 | 287, 287 | 28, 5.53, 5.59, 28 | 196.8 x 494.6 um |
| chan4 | 283, 283 | 55, 10.84, 10.9, 55 | 227.2 x 458.4 um |

signoff/chan.toml judges the tiles' DRC and LVS, and the centre frequency that the capacitor
ratios of each extracted tile give (chan_f0).

![Layout of channel 4 (build/layout/chan4.gds, make layout_chan_png)](chan_layout.png)
