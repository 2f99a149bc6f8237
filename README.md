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
the worst figure at each corner and where it comes from. The OTA benches (ota_ac, ota_residue,
ota_leak and core_ac) bias ota_core from the drawn bias's extraction, as fbank_core does, and the
row ota_gain_ff_low_supply reads the gain at ff with 1.71 V and 85 C, where the bias gives the
most current and the gain is least. "Extracted core" stands for benches that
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

From the signoff run of commit 42e6ffe (2026-12-25), written by `make tables`.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Centre frequency error, every channel, model (centre_frequency) | at most 2 % | 0.1221 % | 0.1038 % | 0.1282 % | model | met |
| Q error, every channel, model (q) | at most 10 % | 0.2806 % | 0.5947 % | 0.3524 % | model | met |
| THD at 1 Vpp differential on channel 4, model with fitted OTA transfer (thd) | at most -60 dBc | -114.7 dBc | -119.7 dBc | -107.6 dBc | model | met |
| Dynamic range in channel 1, 1 Vpp differential against in-band noise, model (dynamic_range) | at least 70 dB | 72.6 dB | 74.69 dB | 70.69 dB | model | met |
| Dynamic range in channel 1, stretch (dynamic_range_stretch) | at least 76 dB | 72.6 dB | 74.69 dB | 70.69 dB | model | missed (stretch) |
| Model against a 32-frame transistor step response on channel 4, share of peak (model_agreement) | at most 1 % | 0.04666 % | 0.4265 % | 0.07148 % | model against extracted core | met |
| OTA open-loop gain, transistors (ota_gain) | at least 72 dB | 77.92 dB | 78.78 dB | 76.14 dB | extracted core | met |
| OTA phase margin at unity feedback with its heaviest load (ota_stability) | at least 45 deg | 57.22 deg | 58.6 deg | 55.74 deg | extracted core | met |
| Common-mode loop phase margin (cmfb_stability) | at least 45 deg | 88.42 deg | 88.98 deg | 87.57 deg | extracted core | met |
| Bias start-up time from power-down release, from the zero-current state (bias_startup) | at most 5 us | 2.379 us | 2.865 us | 1.967 us | schematic | met |
| Step response of all four channels against the ideal biquads, share of peak (function_tt) | at most 3 % | 0.7253 % |  |  | extracted core | met |
| Step response of all four channels against the ideal biquads, share of peak, every corner (function) | at most 15 % | 0.7253 % | 0.7863 % | 0.8818 % | extracted core | met |
| Supply current, analog and sequencer (supply_current) | at most 600 uA | 591.1 uA |  |  | extracted core | met |
| Carryover from a 1 V differential step on channel 3 into channel 4 (carryover) | at most 0.01 % | 4.40e-04 % | 0.0042 % | 2.19e-04 % | preset core bench, extracted core | met |
| Wake from bias off to output common mode within 10 mV and differential outputs within 1 mV (wake) | at most 20 us | 12.65 us | 12.65 us | 12.65 us | extracted core | met |
| Common-mode part of the wake, with mismatch (wake_cm_mismatch) | at most 20 us | 12.65 us |  |  | extracted core | met |
| Differential part of the wake, with mismatch (wake_dm_mismatch) | at most 20 us | 22 us |  |  | extracted core | missed (stretch) |
| Power-down current at 85 C, stretch (pd_current) | at most 1 uA | 0.02724 uA | 0.005381 uA | 0.1703 uA | extracted core | met (stretch) |
| Self-checking sequencer bench around the model, failures (logic_bench) | at most 0 | 0 |  |  | RTL | met |
| Unknown sequencer outputs after reset, in Icarus (logic_reset) | at most 0 | 0 |  |  | RTL | met |
| Routing violations of the sequencer in the stock OpenROAD flow (logic_routed) | at most 0 | 0 |  |  | routed sequencer | met |
| Setup and hold slack of the sequencer at slow and fast corners with a 5% derate (logic_slack) | at least 0 ns | 0.2893 ns |  |  | routed sequencer | met |
| OTA open-loop gain, transistors, fast at 1.71 V and 85 C (ota_gain_ff_low_supply) | at least 72 dB |  |  | 73.79 dB | extracted core | met |
| First-stage common-mode loop phase margin, channel 4 and clear-state loads (cm1_stability) | at least 45 deg | 90.38 deg | 92.06 deg | 88.56 deg | extracted core | met |
| Model against channel 4 ringing from +0.5 V differential for 32 frames, share of peak (ring_agreement) | at most 1 % | 0.08421 % | 0.4114 % | 0.06259 % | model against extracted core | met |
| Dynamic range of the worst channel, 1 Vpp differential against in-band noise, model (dynamic_range_worst) | at least 70 dB | 71.66 dB | 73.37 dB | 70.22 dB | model | met |
| Summing-bus residue when the reset ends, share of the previous differential output (bus_residue) | at most 0.0003 | 8.99e-08 | 1.82e-05 | 4.46e-05 | extracted core | met |
| Differential charge an idle channel's Cint loses in a frame, as volts on Cint (idle_leakage) | at most 2 uV | 0.006448 uV | 0.007544 uV | 0.006394 uV | extracted core | met |
| Charge one side of an idle channel's Cint loses in a frame, as volts on Cint (idle_leakage_side) | at most 2 uV | 0.1314 uV | 0.03781 uV | 0.08886 uV | extracted core | met |
| Output common-mode error of either OTA at the first valid sample after ready (wake_cm_error) | at most 10 mV | 3.219 mV | 3.26 mV | 2.991 mV | extracted core | met |
| Open-loop gain of the drawn OTA core, extracted (core_gain) | at least 72 dB | 77.78 dB | 78.61 dB | 76.01 dB | extracted layout | met |

<!-- end of results table -->

The step error is the largest distance, over the 32 frames after a 1 V differential step into
every channel, between the sampled band-pass output and the equations driven by the sampled
input, as a share of that channel's peak. The model agreement compares fbank_model, fitted at the
same corner, with channel 4 of the same step, and the ring agreement does the same for channel 4
released from +0.5 V differential on the core bench. Carryover comes from the preset core bench:
the coupling from channel 3's two states into channel 4's, fitted over three frames and
propagated through the equations for 64 frames. At ss_cold it fits 6.4e-6 of channel 3's
band-pass state into channel 4's a frame, more than the bus residue row's carry there (1.8e-5 of
the output on about 0.46 pF of bus, 4.9e-7 of it into channel 4's 17 pF Cint a frame). The whole
circuit has not been run for carryover at ss_cold on the present OTA. The dynamic range is an estimate from .noise of
the charge that each switch opening freezes, for each channel (datasheet, Noise).

The tables come from `bash .ci/run` on a clean clone of commit 42e6ffe (CI=true, an empty HOME,
../shared beside it), which ended with exit 0. Every configuration ended in SIGNOFF PASS. In
signoff/filterbank.toml every row above is met but for the two stretch rows dynamic_range_stretch
and wake_dm_mismatch, which gate nothing, and the three planted faults (reset_late,
fault_miller_node, fault_k2_short) were caught; signoff/ota_core.toml passed DRC, LVS, core_gain
and its planted fault fault_cmfb_unit. The commits after 42e6ffe change only documents, plots and
signoff/pending.

Outside CI, the 37-frame whole-circuit carryover deck (`make carryover_full`) gave 0.0047% at tt
and 0.0119% at ff_hot at reltol 1e-4, and 0.00134% at ff_hot at reltol 1e-5 (commit 58f64af), so
most of the 1e-4 figure is numerical error. doc/design_review.rst records these runs beside the
core bench's propagated figures. Those runs were made on earlier OTAs; on the present one the deck
has not been run at any corner.

CI must fit 150 CPU-minutes of simulation with no run over 20 minutes, and the filter bank's
sign-off should take under 30 minutes on 8 cores. `make signoff` times each `signoff run` with
/usr/bin/time, and `make check` prints the user and system CPU minutes of each configuration,
which the kernel counts for signoff and every process that it waited for, planted faults
included. They depend far less on the machine's load than minutes on the clock. `make check`
fails when their sum is over 150 CPU-minutes, unless signoff/pending holds the row ci_time.

The bench table below gives each run's minutes on the clock instead, from its netlist to its last
log, with eight runs side by side on the 8 cores, so they follow the machine's load. The run of
commit 42e6ffe took 187.5 CPU-minutes, 33.7 minutes on the clock, its longest bench run 17.9
minutes; for its first seven minutes a step bench and a few block-bench runs of this OTA ran
beside it. The budget stays open in signoff/pending (ci_time).

<!-- bench minutes, written by `make tables` -->

From the signoff run of commit 42e6ffe (2026-12-25), written by `make tables`.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| step | 3 | 51.7 | 17.9 |
| wake | 11 | 49.4 | 5.9 |
| carryover | 3 | 26.8 | 9.4 |
| model | 3 | 19.2 | 9.3 |
| idd | 1 | 12.5 | 12.5 |
| ota_leak | 3 | 2.6 | 0.9 |
| bias_start | 9 | 1.6 | 0.3 |
| seq_flow | 1 | 1.5 | 1.5 |
| ota_ac | 10 | 1.4 | 0.2 |
| ota_residue | 3 | 1.1 | 0.4 |
| pd | 3 | 0.9 | 0.3 |
| seq_sim | 1 | 0.0 | 0.0 |
| model (planted fault_k2_short) | 3 | 11.1 | 5.0 |
| ota_ac (planted fault_miller_node) | 9 | 0.9 | 0.1 |
| seq_sim (planted reset_late) | 1 | 0.0 | 0.0 |
| all | 64 | 180.7 | |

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
