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
to 287 units (about 14 pF).

## Results

The figures below come from the CI run of `bash .ci/run` on a clean clone of commit cddd799
(2026-12-23), with two whole-circuit carryover runs of 37 frames going on beside it on the same
machine. Every bench that holds the OTA core simulates the extraction of its drawn layout
(capacitance only, parallel fingers merged by Magic); the channels, drivers, bias and sequencer
are schematics. The figures are the worst of each corner: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C, high passives) and ff_hot (ff, 1.89 V, 85 C, low passives), and rows marked "temp" also
run at -40, 27 and 85 C at each corner. Rows that are not met or not built stay open in
signoff/pending, which CI prints, so the run ends in SIGNOFF OPEN and nothing is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Step error, tt (function_tt) | at most 3 % | 0.91 % |  |  | extracted core | met |
| Step error, every corner (function) | at most 15 % | 0.91 % | 1.16 % | 0.57 % | extracted core | met |
| OTA open-loop gain (ota_gain), temp | at least 72 dB | 78.7 dB | 78.8 dB | 78.5 dB | extracted core | met |
| Phase margin, both loads (ota_stability), temp | at least 45 deg | 56.7 deg | 58.3 deg | 54.4 deg | extracted core | met |
| CMFB loop phase margin, both loads (cmfb_stability), temp | at least 45 deg | 102.2 deg | 102.8 deg | 101.2 deg | extracted core | met |
| First-stage CM loop margin (cm1_stability, project row), temp | at least 45 deg | 103.5 deg | 105.7 deg | 101.0 deg | extracted core | met |
| Bias start-up (bias_startup), temp | at most 5 us | 2.32 us | 2.80 us | 1.91 us | schematic | met |
| Supply current, kit-cell sequencer (supply_current) | at most 600 uA | 394 uA |  |  | extracted core | met |
| Carryover, channel 3 into 4 (carryover) | at most 0.01 % | 0.00012 % | 0.00052 % | 0.00030 % | extracted core | met on the core bench; the whole-circuit deck is open (carryover_full_ff_hot) |
| Wake, full scale and long pd (wake) | at most 20 us | 12.65 us | 12.65 us | 12.65 us | extracted core | met |
| Output CM error at ready (wake_cm_error, project row) | at most 10 mV | 3.25 mV | 2.85 mV | 2.99 mV | extracted core | met |
| Wake, common mode, 8 mismatch samples (wake_cm_mismatch) | at most 20 us | 12.65 us |  |  | extracted core | met |
| Wake, differential, 8 mismatch samples (wake_dm_mismatch, stretch) | at most 20 us | 22.0 us |  |  | extracted core | not met, stretch |
| Power-down current at 85 C (pd_current, stretch) | at most 1 uA | 0.013 uA | 0.0037 uA | 0.067 uA | extracted core | met |
| Bus residue when rst falls (bus_residue, project row) | at most 3e-4 | 5.4e-05 | 5.2e-05 | 4.6e-05 | extracted core | met |
| Idle Cint loss a frame, differential (idle_leakage, project row) | at most 2 uV | 0.0069 uV | 0.0102 uV | 0.0056 uV | extracted core | met |
| Idle Cint loss a frame, one side (idle_leakage_side, project row) | at most 2 uV | 0.199 uV | 0.191 uV | 0.110 uV | extracted core | met |
| Sequencer bench failures (logic_bench) | 0 | 0 |  |  | RTL | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 |  |  | RTL | met |
| Drawn core gain (core_gain, ota_core configuration), temp | at least 72 dB | 78.7 dB | 78.7 dB | 78.5 dB | extracted core | met |
| Centre frequency, Q, THD, dynamic range, model agreement | | | | | | not built: the model comes later, open |
| Sequencer routed and its slack (logic_routed, logic_slack) | | | | | | built after that run, see the sequencer's flow below; still in signoff/pending |

The step error is the largest distance, over the 32 frames after a 1 V differential step into
every channel, between the sampled band-pass output and the equations driven by the sampled input,
as a share of that channel's peak. Carryover comes from the preset core bench: the coupling from
channel 3's two states into channel 4's, fitted over three frames and propagated through the
equations for 64 frames. The whole-circuit deck runs outside CI with `make carryover_full
CORNER=tt`. On commit aab7d3a it gave 0.0047% at tt and 0.0119% at ff_hot, over the limit and
about 40 times the core bench. Over the first 8 frames at reltol 1e-5 channel 4's difference
was 6 to 9 times smaller than at 1e-4, so most of that figure is numerical error, but the 37
frames at 1e-5 have not been run and the question stays open in signoff/pending
(carryover_full_ff_hot). With mismatch the output common-mode error at ready was 1.4 to 5.2 mV (sigma 1.1 mV)
in the 8 samples, and the differential part of the wake settles at the OTA offsets (sigma 2.2 mV
for A1 and 2.5 mV for A2), as the design review expects for wake_dm_mismatch.

### Sequencer flow

The sequencer goes through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`,
platform sky130hd) by one script, flow/seq_flow.sh, which the command bench seq_flow runs and
`make seq` runs to write the routed block as kit cells with OpenROAD's write_cdl
(build/seq/seq.cdl). The flow reads rtl/seq.sv through Yosys's read_slang and repairs at the kit's
slow Liberty (ss, 100 C, 1.60 V) and fast Liberty (ff, -40 C, 1.95 V), with the 5% derate of
flow/seq.sdc. The script then times the final layout in OpenSTA with one corner loaded at a time,
on wires that OpenRCX extracts with the PDK's max rules at the slow corner and min rules at the
fast one. Every output must settle within 10 ns of the clock edge that launched it, and pd, which
is asynchronous, must reach every register within 10 ns.

`signoff sim signoff/filterbank.toml seq_flow`, run outside CI on the commit that added the
flow, took 1.4 minutes on 2 cores (1.2 to 1.4 minutes for the script alone) and gave these
figures, so logic_routed and logic_slack are met there but stay in signoff/pending until a CI run
shows them:

| Corner | Setup slack | Hold slack | Routing DRC | Antenna |
|---|---|---|---|---|
| slow (ss, 100 C, 1.60 V, max RC) | 6.914 ns | 0.936 ns | 0 | 0 |
| fast (ff, -40 C, 1.95 V, min RC) | 9.007 ns | 0.289 ns | | |

The setup slack is that of the output budget, since paths between registers have half a clock of
122 ns. The same timing script on the same layout at the two other ends of the kit's range, ss at
-40 C and ff at 100 C, gave setup slacks of 6.665 ns and 8.948 ns and hold slacks of 0.948 ns and
0.301 ns, so the cold slow corner is 0.25 ns worse in setup than the flow's slow corner. Those two
are not part of the bench. The violation count is the router's DRC and OpenROAD's antenna check;
KLayout's DRC of the GDS is not run.

The idd bench simulates the routed netlist, tap and fill cells included (the kit's tap and fill
cells hold no devices, and the flow places no decap cells). `signoff sim signoff/filterbank.toml
idd --corner tt` on the same commit gave 396.2 uA, of which 4.96 uA is the sequencer's, against
394 uA and 2.5 uA with the synthesised netlist and its own output buffers in the CI run of
commit cddd799. The routed block adds a clock tree and the flow's port buffers.

signoff's tables (spec/table.md, spec/values.csv) label the filter bank's rows "schematic"
because that configuration is of kind models, but every run that holds ota_core loads the
extraction of it that `make layout` writes (build/layout/ota_core_pex.spice, named in the
configuration's `extracted` key). In that run every row was met but for the stretch row
wake_dm_mismatch and the rows of the model and the sequencer's flow, which are not built. The drawn
core's own configuration, signoff/ota_core.toml, ended in SIGNOFF PASS (DRC, LVS, core_gain and
its planted fault), and both planted faults of the filter bank were caught.

The filter bank's sign-off took 28 minutes on 8 cores and the whole CI 33 minutes, but 213
CPU-minutes against the plan's 150, and its longest run 25 minutes against 20 (open row ci_time).
These are the minutes of each bench, from the times of each run's files:

| bench | runs | minutes | longest |
|---|---|---|---|
| wake | 11 | 75.7 | 8.0 |
| step | 3 | 73.9 | 25.4 |
| carryover | 3 | 43.8 | 16.8 |
| idd | 1 | 12.1 | 12.1 |
| ota_leak | 3 | 3.2 | 1.1 |
| ota_residue | 3 | 1.6 | 0.6 |
| ota_ac | 9 | 1.1 | 0.2 |
| pd | 3 | 1.0 | 0.4 |
| bias_start | 9 | 0.8 | 0.1 |
| seq_sim | 1 | 0.0 | 0.0 |
| all | 46 | 213.2 |  |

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
self-checking bench, around the real-number model with the ideal equations), `flow/seq_flow.sh build/seq/flow` (the sequencer's flow and its figures), `make carryover_full CORNER=ff_hot` (the whole-circuit carryover run, over 100
minutes), `make layout` (draws ota_core with Magic into build/layout and extracts it), `make layout_png` (the
layout picture, with KLayout's Python module in `$PYTHON_EXE`), `make doc/ota_schematic.png` (the
OTA schematic, which needs rsvg-convert from Debian's librsvg2-bin) and `make plots` (the
datasheet curves, which need matplotlib).

The real-number model (model/fbank_model.sv) runs in Icarus around the sequencer's RTL. It reads
its coefficients from a parameter file given as `+params=PATH`. `python3 -m zammux.model ideal
PATH` writes the file of the ideal equations, and `python3 -m zammux.model response PATH` runs a
file for 4096 frames of an impulse and prints each channel's centre frequency and Q.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, drawn by hand: ota, cmfb, tgate, tgate_lvt, driver, bias |
| spice | hand-written SPICE above the leaves: ota_core, chan, fbank, and the two sequencer wrappers |
| layout | the Magic scripts that draw and extract ota_core, and the script of its picture |
| rtl, tb, synth | sequencer RTL, its self-checking bench, the model's bench, synthesis script |
| model | fbank_model, the real-number model of the four multiplexed biquads |
| flow | the sequencer's OpenROAD flow: settings, constraints, timing and netlist scripts |
| benches | ngspice decks, one per bench |
| zammux | measurements, reference equations, plots and the flow's figures, in Python |
| tests | unit tests; tests/faults holds the planted faults |
| signoff | the sign-off configurations (filter bank, drawn OTA core), the locked limits and the open rows |
| mk | make fragments and the configuration of the whole-circuit carryover run |
| doc | datasheet, design review, design failures |

The datasheet, doc/datasheet.md, gives the ports, the frame timing and the main curves. The design
review table is doc/design_review.rst, and each design failure met so far is in doc/failures.md.
