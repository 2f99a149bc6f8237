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

Every row of the specification and the project's own rows are judged by `signoff run
signoff/filterbank.toml` at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high
passives) and ff_hot (ff, 1.89 V, 85 C, low passives). Rows that sweep temperature also run at
-40, 27 and 85 C at each corner, and the mismatch rows take 8 fixed seeds at tt. The table gives
the worst figure at each corner and where it comes from: "extracted core" for benches that
simulate ota_core from the extraction of its drawn layout (capacitance only, parallel fingers
merged by Magic) with the channels, drivers and bias as schematics, "model" for fbank_model with
the parameters that the model bench fits at that corner on the extracted core, "RTL" and "routed
sequencer" for the logic. signoff's own tables (spec/table.md, spec/values.csv) call the filter
bank's figures "schematic", because that configuration is of kind models, but every run that
holds ota_core loads build/layout/ota_core_pex.spice through the configuration's `extracted` key.
A row that is not met or not built stays open in signoff/pending, which CI prints, and a run
that ends in SIGNOFF OPEN is not a sign-off.

<!-- results table, written by `make tables` -->
<!-- end of results table -->

The step error is the largest distance, over the 32 frames after a 1 V differential step into
every channel, between the sampled band-pass output and the equations driven by the sampled
input, as a share of that channel's peak. The model agreement compares fbank_model, fitted at the
same corner, with channel 4 of the same step, and the ring agreement does the same for channel 4
released from +0.5 V differential on the core bench. Carryover comes from the preset core bench:
the coupling from channel 3's two states into channel 4's, fitted over three frames and
propagated through the equations for 64 frames. The dynamic range is an estimate from .noise.

CI must fit 150 CPU-minutes of simulation with no run over 20 minutes (open row ci_time). These
are the minutes of each bench of the filter bank, from the times of each run's files:

<!-- bench minutes, written by `make tables` -->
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
whole-circuit carryover run, over 100 minutes), `make layout` (draws ota_core with Magic into
build/layout and extracts it), `make layout_png` (the layout picture, with KLayout's Python module
in `$PYTHON_EXE`), `make doc/ota_schematic.png` (the OTA schematic, which needs rsvg-convert from
Debian's librsvg2-bin), `make tables` (writes the results and bench-minutes tables of this README
and the datasheet's characteristics table from the signoff run in build/signoff, or in `RUN=`)
and `make plots` (the datasheet curves from the same run, which need matplotlib).

The real-number model (model/fbank_model.sv) runs in Icarus around the sequencer's RTL. It reads
its coefficients from a parameter file given as `+params=PATH`. `python3 -m zammux.model ideal
PATH` writes the file of the ideal equations, and `python3 -m zammux.model response PATH` runs a
file for 4096 frames of an impulse and prints each channel's centre frequency and Q.

The model bench (`python3 -m zammux.model_bench`) runs at each corner, on the extracted core, DC
sweeps of both OTAs with their loads (benches/model_dc.sp), six one-frame integrator steps of all
four channels at up to full scale in both signs (benches/model_step.sp), and .noise of the
sampling networks and the OTA (benches/model_noise.sp). zammux/fits.py fits the model's
parameters into the run folder, and the bench then measures the model's centre frequency, Q, THD
and dynamic range. The step and ring benches run the same blocks at their own corner before they
run the model, since benches share no results.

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
