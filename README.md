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

Every figure below is from the schematic, since no block is drawn yet. The figures are the worst
of each corner in the CI run of `bash .ci/run` on a clean clone (commit e1ac61e, 2026-12-23); the corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 85 C), and rows marked "temp"
also run at -40, 27 and 85 C at each corner. Rows that are not met or not built stay open in
signoff/pending, which CI prints, so the run ends in SIGNOFF OPEN and nothing is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Step error, tt (function_tt) | at most 3 % | 0.58 % |  |  | met |
| Step error, every corner (function) | at most 15 % | 0.58 % | 1.44 % | 0.48 % | met |
| OTA open-loop gain (ota_gain), temp | at least 72 dB | 78.6 dB | 78.5 dB | 78.5 dB | met |
| Phase margin, both loads (ota_stability), temp | at least 45 deg | 62.0 deg | 64.4 deg | 58.6 deg | met |
| CM loop phase margin, both loads (cmfb_stability), temp | at least 45 deg | 105.8 deg | 107.2 deg | 104.2 deg | met |
| Bias start-up, pd release and supply ramp (bias_startup), temp | at most 5 us | 2.84 us | 3.48 us | 2.30 us | met |
| Supply current, kit-cell sequencer (supply_current) | at most 600 uA | 350 uA |  |  | met |
| Carryover, channel 3 into 4 (carryover) | at most 0.01 % | 0.0015 % | 0.0014 % | 0.0081 % | met |
| Wake, full scale and long pd (wake) | at most 20 us | 12.66 us | 12.66 us | 12.66 us | met |
| Wake, common mode, 8 mismatch samples (wake_cm_mismatch) | at most 20 us | 22.0 us |  |  | not met, open |
| Wake, differential, 8 mismatch samples (wake_dm_mismatch, stretch) | at most 20 us | 22.0 us |  |  | not met, stretch |
| Power-down current at 85 C (pd_current, stretch) | at most 1 uA | 0.008 uA | 0.003 uA | 0.042 uA | met, stretch |
| Bus residue when rst falls (bus_residue, project row) | at most 3e-4 | 1.0e-05 | 3.9e-05 | 1.3e-06 | met |
| Idle Cint loss a frame, differential (idle_leakage, project row) | at most 2 uV | 0.0000 uV | 0.0020 uV | 0.0014 uV | met |
| Idle Cint loss a frame, one side (idle_leakage_side, project row) | at most 2 uV | 0.202 uV | 0.193 uV | 0.098 uV | met |
| Sequencer bench failures (logic_bench) | 0 | 0 |  |  | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 |  |  | met |
| Centre frequency, Q, THD, dynamic range, model agreement | | | | | not built: the model comes later, open |
| Sequencer routed and its slack (logic_routed, logic_slack) | | | | | not built: the flow script comes later, open |

The step error is the largest distance, over the 32 frames after a 1 V differential step into
every channel, between the sampled band-pass output and the equations driven by the sampled input,
as a share of that channel's peak. The carryover figures in the table come from the 37-frame
whole-circuit deck of that CI run. CI now measures carryover with the preset core bench, whose
figures from single runs are in the design review, and the whole-circuit deck runs outside CI
with `make carryover_full CORNER=tt`. With mismatch the output common mode settles up to 21 mV from vcm in some
samples, so wake_cm_mismatch is open (22 us is the window's length: those samples never settle), and the differential part settles at the OTA offsets, as
the design review expects for wake_dm_mismatch.

The CI run took 63 minutes on 8 cores, over the 30 minutes aimed at (open row ci_time).
These are the minutes of each bench, from the times of each run's files, one run per core:

| bench | runs | minutes | longest |
|---|---|---|---|
| carryover | 3 | 182.9 | 63.2 |
| wake | 11 | 46.6 | 4.7 |
| step | 3 | 33.4 | 11.3 |
| idd | 1 | 7.2 | 7.2 |
| ota_leak | 3 | 2.3 | 0.8 |
| ota_residue | 3 | 0.8 | 0.3 |
| bias_start | 9 | 0.6 | 0.1 |
| pd | 3 | 0.5 | 0.2 |
| ota_ac | 9 | 0.2 | 0.0 |
| seq_sim | 1 | 0.0 | 0.0 |
| all | 46 | 274.6 |  |

## Getting started

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys with read_slang, Python 3 and the SKY130 PDK under
`$PDK_ROOT`. Only a run whose
last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which is not a sign-off.

Set up a fresh machine and run the main job, the whole-circuit step response at tt:

    bash .ci/setup && make step

Set up a fresh machine and run the tests (the unit tests, then `signoff run` on every
configuration in signoff/, then the open rows):

    bash .ci/setup && make check

`make check` is the command that CI runs. Other targets are `make seq_sim` (the sequencer's
self-checking bench), `make carryover_full CORNER=ff_hot` (the whole-circuit carryover run, over 100
minutes), `make layout` (draws ota_core with Magic into build/layout), `make layout_png` (the
layout picture, with KLayout's Python module in `$PYTHON_EXE`), `make doc/ota_schematic.png` (the
OTA schematic, which needs rsvg-convert from Debian's librsvg2-bin) and `make plots` (the
datasheet curves, which need matplotlib).

## Layout of the project

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, drawn by hand: ota, cmfb, tgate, tgate_lvt, driver, bias |
| spice | hand-written SPICE above the leaves: ota_core, chan, fbank, and the two sequencer wrappers |
| layout | the Magic script that draws ota_core, and the script of its picture |
| rtl, tb, synth | sequencer RTL, its self-checking bench, synthesis script |
| benches | ngspice decks, one per bench |
| zammux | measurements, reference equations and plots, in Python |
| tools | the kit-cell netlist writer and the bench-minutes report |
| tests | unit tests; tests/faults holds the planted faults |
| signoff | the sign-off configurations (filter bank, drawn OTA core), the locked limits and the open rows |
| mk | make fragments and the configuration of the whole-circuit carryover run |
| doc | datasheet, design review, design failures |

The datasheet, doc/datasheet.md, gives the ports, the frame timing and the main curves. The design
review table is doc/design_review.rst, and each design failure met so far is in doc/failures.md.
