# zammuxbank

zammuxbank is a four-channel audio band-pass filter bank for SKY130, built as a hard macro for a
wearable voice-wake chip. Its channels are centred at 1, 2, 4 and 8 kHz with a Q of 5 and unity
gain at the centre. Two fully differential OTAs are shared by four switched-capacitor biquads
(op-amp multiplexing): a 4.096 MHz clock runs frames of four slots, one per channel, so each
channel is sampled at 256 kHz while keeping its own integrating capacitors. Between slots each OTA
is reset in unity feedback, which clears the summing bus and the stray capacitance Cs of the
previous channel (Design Techniques for Multiplexed Switched Capacitor Filters, section 3). The
macro powers down between listening windows and wakes with its integrators cleared.

```
 in1..in4 ──► chan1..chan4 (Cint, K2..K5, switches) ◄──► ota_core A1 (band-pass) ──► outp/outn
                                                    ◄──► ota_core A2 (low-pass)
 clk, pd ──► seq ──► driver ×15 ──► switch controls         bias ──► ibias ×2, vcm, pd
```

Each channel solves the lossless-discrete-integrator equations

    BP[n] = BP[n-1] - K2·LP[n-1] - K3·BP[n-1] + K4·IN[n-1]
    LP[n] = LP[n-1] + K5·BP[n]

with every K a count of cap_mim_m3_1 units of about 49 fF over an integrating capacitor of 283
to 287 units (about 14 pF). Channel 1 is scaled by 9/7, to 368 and 366 units, for its dynamic
range.

## Results

Every row of the specification and the project's own rows are judged by `signoff run
signoff/filterbank.toml` at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high
passives) and ff_hot (ff, 1.89 V, 85 C, low passives). Rows that sweep temperature also run at
-40, 27 and 85 C at each corner, and the mismatch rows take 8 fixed seeds at tt. The table gives
the worst figure at each corner and where it comes from: "extracted core" for benches that
simulate ota_core, the bias and the switch drivers from the extractions of their drawn layouts
(capacitance only, parallel fingers merged by Magic) with the channels as schematics with
estimated plate loads and the top level's wiring budget as estimated loads, "model" for fbank_model with
the parameters that the model bench fits at that corner on the extracted core, "RTL" and "routed
sequencer" for the logic. signoff's own tables (spec/table.md, spec/values.csv) call the filter
bank's figures "schematic", because that configuration is of kind models, but every run that
holds a drawn block loads its extraction (build/layout/*_pex.spice) through the configuration's
`extracted` key. The four channel tiles, the bias and the driver are drawn too, and
signoff/chan.toml and signoff/bias.toml judge their DRC, LVS and one row each on their
extractions, but the filter bank's benches do not yet simulate the tiles' extraction, which makes
a whole-circuit run about nine times longer. A row, cell or fault that is not met or not built
stays open in signoff/pending, which CI prints, and a run that ends in SIGNOFF OPEN is not a
sign-off.

<!-- results table, written by `make tables` -->

From the signoff run of commit bd52ab7 (2026-12-25), written by `make tables`.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Centre frequency error, every channel, model (centre_frequency) | at most 2 % | 0.1221 % | 0.1221 % | 0.1404 % | model | met |
| Q error, every channel, model (q) | at most 10 % | 0.4926 % | 1.186 % | 0.5866 % | model | met |
| THD at 1 Vpp differential on channel 4, model with fitted OTA transfer (thd) | at most -60 dBc | -114.4 dBc | -120 dBc | -107.1 dBc | model | met |
| Dynamic range in channel 1, 1 Vpp differential against in-band noise, model (dynamic_range) | at least 70 dB | 72.57 dB | 74.69 dB | 70.59 dB | model | met |
| Dynamic range in channel 1, stretch (dynamic_range_stretch) | at least 76 dB | 72.57 dB | 74.69 dB | 70.59 dB | model | missed (stretch) |
| Model against a 32-frame transistor step response on channel 4, share of peak (model_agreement) | at most 1 % | 0.027 % | 0.5782 % | 0.08117 % | model against extracted core | met |
| OTA open-loop gain, transistors (ota_gain) | at least 72 dB | 75.66 dB | 75.59 dB | 75.57 dB | extracted core | met |
| OTA phase margin at unity feedback with its heaviest load (ota_stability) | at least 45 deg | 68.44 deg | 71.55 deg | 64.44 deg | extracted core | met |
| Common-mode loop phase margin (cmfb_stability) | at least 45 deg | 92.33 deg | 93.95 deg | 90.19 deg | extracted core | met |
| Bias start-up time from power-down release, from the zero-current state (bias_startup) | at most 5 us | 2.379 us | 2.865 us | 1.967 us | schematic | met |
| Step response of all four channels against the ideal biquads, share of peak (function_tt) | at most 3 % | 0.7636 % |  |  | extracted core | met |
| Step response of all four channels against the ideal biquads, share of peak, every corner (function) | at most 15 % | 0.7636 % | 0.7758 % | 0.9419 % | extracted core | met |
| Supply current, analog and sequencer (supply_current) | at most 600 uA | 541.3 uA |  |  | extracted core | met |
| Carryover from a 1 V differential step on channel 3 into channel 4 (carryover) | at most 0.01 % | 0.001023 % | 4.05e-04 % | 8.37e-04 % | preset core bench, extracted core | met |
| Wake from bias off to output common mode within 10 mV and differential outputs within 1 mV (wake) | at most 20 us | 12.65 us | 12.65 us | 12.65 us | extracted core | met |
| Common-mode part of the wake, with mismatch (wake_cm_mismatch) | at most 20 us | 12.65 us |  |  | extracted core | met |
| Differential part of the wake, with mismatch (wake_dm_mismatch) | at most 20 us | 22 us |  |  | extracted core | missed (stretch) |
| Power-down current at 85 C, stretch (pd_current) | at most 1 uA | 0.02717 uA | 0.005343 uA | 0.1701 uA | extracted core | met (stretch) |
| Self-checking sequencer bench around the model, failures (logic_bench) | at most 0 | 0 |  |  | RTL | met |
| Unknown sequencer outputs after reset, in Icarus (logic_reset) | at most 0 | 0 |  |  | RTL | met |
| Routing violations of the sequencer in the stock OpenROAD flow (logic_routed) | at most 0 | 0 |  |  | routed sequencer | met |
| Setup and hold slack of the sequencer at slow and fast corners with a 5% derate (logic_slack) | at least 0 ns | 0.2893 ns |  |  | routed sequencer | met |
| First-stage common-mode loop phase margin, channel 4 and clear-state loads (cm1_stability) | at least 45 deg | 86.2 deg | 89.51 deg | 82.34 deg | extracted core | met |
| Model against channel 4 ringing from +0.5 V differential for 32 frames, share of peak (ring_agreement) | at most 1 % | 0.0205 % | 0.5509 % | 0.07333 % | model against extracted core | met |
| Dynamic range of the worst channel, 1 Vpp differential against in-band noise, model (dynamic_range_worst) | at least 70 dB | 71.85 dB | 73.58 dB | 70.18 dB | model | met |
| Summing-bus residue when the reset ends, share of the previous differential output (bus_residue) | at most 0.0003 | 1.97e-05 | 1.91e-04 | 4.65e-05 | extracted core | met |
| Differential charge an idle channel's Cint loses in a frame, as volts on Cint (idle_leakage) | at most 2 uV | 0.006513 uV | 0.007684 uV | 0.006316 uV | extracted core | met |
| Charge one side of an idle channel's Cint loses in a frame, as volts on Cint (idle_leakage_side) | at most 2 uV | 0.1879 uV | 0.1693 uV | 0.106 uV | extracted core | met |
| Output common-mode error of either OTA at the first valid sample after ready (wake_cm_error) | at most 10 mV | 2.921 mV | 3.382 mV | 2.621 mV | extracted core | met |
| Open-loop gain of the drawn OTA core, extracted (core_gain) | at least 72 dB | 75.56 dB | 75.45 dB | 75.55 dB | extracted layout | met |

<!-- end of results table -->

The step error is the largest distance, over the 32 frames after a 1 V differential step into
every channel, between the sampled band-pass output and the equations driven by the sampled
input, as a share of that channel's peak. The model agreement compares fbank_model, fitted at the
same corner, with channel 4 of the same step, and the ring agreement does the same for channel 4
released from +0.5 V differential on the core bench. Carryover comes from the preset core bench:
the coupling from channel 3's two states into channel 4's, fitted over three frames and
propagated through the equations for 64 frames. At tt and ss_cold this bench reads well below
the carry that the bus residue row implies: at ss_cold a residue of 1.91e-4 of channel 3's output
on about 0.46 pF of bus puts 5.2e-6 of that output into channel 4's 17 pF Cint each frame, and this
carry accumulates over many frames, so the margin to the limit is smaller than the carryover row
shows. The whole circuit has not been run for carryover at ss_cold on the present OTA. The dynamic range is an estimate from .noise of
the charge that each switch opening freezes, for each channel (datasheet, Noise).

The tables come from `bash .ci/run` on a clean clone of commit bd52ab7 (CI=true, an empty HOME,
../shared beside it), which ended with exit 0. Every configuration ended in SIGNOFF PASS. In
signoff/filterbank.toml every row above is met but for the two stretch rows dynamic_range_stretch
and wake_dm_mismatch, which gate nothing, and the three planted faults (reset_late,
fault_miller_node, fault_k2_short) were caught; signoff/ota_core.toml passed DRC, LVS, core_gain
and its planted fault fault_cmfb_unit. The commits after bd52ab7 change only documents, plots and
signoff/pending.

Outside CI, the 37-frame whole-circuit carryover deck (`make carryover_full`) gave 0.0047% at tt
and 0.0119% at ff_hot at reltol 1e-4, and 0.00134% at ff_hot at reltol 1e-5 (commit 58f64af), so
most of the 1e-4 figure is numerical error. doc/design_review.rst records these runs beside the
core bench's propagated figures.

CI must fit 150 CPU-minutes of simulation with no run over 20 minutes, and the filter bank's
sign-off should take under 30 minutes on 8 cores. `make signoff` times each `signoff run` with
/usr/bin/time, and `make check` prints the user and system CPU minutes of each configuration,
which the kernel counts for signoff and every process that it waited for, planted faults
included. They depend far less on the machine's load than minutes on the clock. `make check`
fails when their sum is over 150 CPU-minutes, unless signoff/pending holds the row ci_time.

The bench table below gives each run's minutes on the clock instead, from its netlist to its last
log, with eight runs side by side on the 8 cores, so they follow the machine's load. The run of
commit bd52ab7 took 200.9 CPU-minutes, 37.1 minutes on the clock, its longest bench run 19.5
minutes; for its first quarter hour nine block-bench runs of the crossings (see the design review)
ran beside it. The budget stays open in signoff/pending (ci_time).

<!-- bench minutes, written by `make tables` -->

From the signoff run of commit bd52ab7 (2026-12-25), written by `make tables`.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| step | 3 | 57.5 | 19.5 |
| wake | 11 | 46.9 | 5.5 |
| carryover | 3 | 30.6 | 11.2 |
| model | 3 | 26.0 | 12.3 |
| idd | 1 | 15.3 | 15.3 |
| ota_leak | 3 | 2.4 | 0.8 |
| ota_ac | 9 | 1.6 | 0.3 |
| bias_start | 9 | 1.5 | 0.2 |
| seq_flow | 1 | 1.5 | 1.5 |
| ota_residue | 3 | 0.8 | 0.3 |
| pd | 3 | 0.6 | 0.2 |
| seq_sim | 1 | 0.0 | 0.0 |
| model (planted fault_k2_short) | 3 | 12.3 | 5.0 |
| ota_ac (planted fault_miller_node) | 9 | 0.9 | 0.1 |
| seq_sim (planted reset_late) | 1 | 0.0 | 0.0 |
| all | 63 | 198.0 | |

<!-- end of bench minutes -->

## Getting started

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with PyYAML for the flow's scripts and the SKY130 PDK under
`$PDK_ROOT`. Only a run whose
last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which is not a sign-off.

Set up a fresh machine and run the main job, the whole-circuit step response at tt:

    bash .ci/setup && make step

Set up a fresh machine and run the tests (the unit tests, then `signoff run` on every
configuration in signoff/, then the open rows):

    bash .ci/setup && make check

`make check` is the command that CI runs. Other targets are `make seq_sim` (the sequencer's
self-checking bench, around the real-number model with the ideal equations), `flow/seq_flow.sh
build/seq/flow` (the sequencer's flow and its figures), `make carryover_full CORNER=ff_hot` (the
whole-circuit carryover run, over 100 minutes), `make layout` (draws ota_core, the four channel
tiles, the bias and the switch driver with Magic into build/layout and extracts them), `make
layout_png`, `make layout_chan_png` and `make bias_png` (the layout pictures of ota_core, channel 4
and the bias, with KLayout's Python module in `$PYTHON_EXE`), `make doc/ota_schematic.png` (the OTA schematic, which needs rsvg-convert from
Debian's librsvg2-bin), `make tables` (writes the results and bench-minutes tables of this README
and the datasheet's characteristics table from the signoff run in build/signoff, or in `RUN=`)
and `make plots` (the datasheet curves from the same run, which need matplotlib).

The real-number model (model/fbank_model.sv) runs in Icarus around the sequencer's RTL. It reads
its coefficients from a parameter file given as `+params=PATH`. `python3 -m zammux.model ideal
PATH` writes the file of the ideal equations, and `python3 -m zammux.model response PATH` runs a
file for 4096 frames of an impulse and prints each channel's centre frequency and Q.

The model bench (`python3 -m zammux.model_bench`) runs at each corner, on the extracted core, DC
sweeps of both OTAs with their loads (benches/model_dc.sp), six one-frame integrator steps of all
four channels at up to full scale in both signs (benches/model_step.sp), the summing islands and
the sampling networks' kT (benches/model_caps.sp), and .noise of the charge that each switch
opening moves into a state, for every channel (benches/model_noise.sp). zammux/fits.py fits the
model's parameters into the run folder, and the bench then measures the model's centre frequency,
Q, THD and the dynamic range of each channel. Benches share no results, so the step bench runs the
same blocks but the noise deck at its own corner, beside the whole-circuit step deck, and then the
ring deck on the core bench. The model
that it fits once is compared with both.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, drawn by hand: ota, cmfb, tgate, tgate_lvt, driver, bias |
| spice | hand-written SPICE above the leaves: ota_core, the channel (parameterised for the benches, and the tiles chan1 to chan4 for LVS), fbank, and the two sequencer wrappers |
| layout | the Magic scripts that draw ota_core, the channel tiles, the bias and the driver (with their shared procedures in draw.tcl) and extract them, and the script of their pictures |
| rtl, tb, synth | sequencer RTL, its self-checking bench, the model's bench, synthesis script |
| model | fbank_model, the real-number model of the four multiplexed biquads |
| flow | the sequencer's OpenROAD flow: settings, constraints, timing and netlist scripts |
| benches | ngspice decks, one per bench |
| zammux | measurements, reference equations, plots and the flow's figures, in Python |
| tests | unit tests; tests/faults holds the planted faults |
| signoff | the sign-off configurations (filter bank, drawn OTA core, channel tiles, bias and driver), the locked limits and the open rows |
| mk | make fragments and the configuration of the whole-circuit carryover run |
| doc | datasheet, design review, design failures |

The datasheet, doc/datasheet.md, gives the ports, the frame timing and the main curves. The design
review table is doc/design_review.rst, and each design failure met so far is in doc/failures.md.
