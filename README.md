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
of each corner in the CI run of `bash .ci/run` on a clean clone ({ci_run}); the corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 85 C), and rows marked "temp"
also run at -40, 27 and 85 C at each corner. Rows that are not met or not built stay open in
signoff/pending, which CI prints, so the run ends in SIGNOFF OPEN and nothing is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
{table}

The step error is the largest distance, over the 32 frames after a 1 V differential step into
every channel, between the sampled band-pass output and the equations driven by the sampled input,
as a share of that channel's peak. The carryover deck runs at reltol 1e-4, not 1e-5 (open row
carryover_reltol). With mismatch the output common mode settles up to 21 mV from vcm in some
samples, so wake_cm_mismatch is open, and the differential part settles at the OTA offsets, as
the design review expects for wake_dm_mismatch.

The CI run took {ci_minutes} minutes on 8 cores, over the 30 minutes aimed at (open row ci_time).
These are the minutes of each bench, from the times of each run's files, one run per core:

{minutes}

## Getting started

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, xschem, Icarus
Verilog, Yosys with read_slang, Python 3 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose
last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which is not a sign-off.

Set up a fresh machine and run the main job, the whole-circuit step response at tt:

    bash .ci/setup && make step

Set up a fresh machine and run the tests (the unit tests, then `signoff run` on every
configuration in signoff/, then the open rows):

    bash .ci/setup && make check

`make check` is the command that CI runs. Other targets are `make seq_sim` (the sequencer's
self-checking bench), `make schematics` (rewrites the leaf schematics from tools/schematics) and
`make plots` (the datasheet curves, which need matplotlib).

## Layout of the project

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: ota, cmfb, tgate, tgate_lvt, driver, bias |
| spice | hand-written SPICE above the leaves: ota_core, chan, fbank, and the two sequencer wrappers |
| rtl, tb, synth | sequencer RTL, its self-checking bench, synthesis script |
| benches | ngspice decks, one per bench |
| zammux | measurements, reference equations and plots, in Python |
| tools | schematic generators, the kit-cell netlist writer and the bench-minutes report |
| tests | unit tests; tests/faults holds the planted faults |
| signoff | the sign-off configuration, the locked limits and the open rows |
| doc | datasheet, design review, design failures |

The datasheet, doc/datasheet.md, gives the ports, the frame timing and the main curves. The design
review table is doc/design_review.rst, and each design failure met so far is in doc/failures.md.
