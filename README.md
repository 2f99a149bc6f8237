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

Every figure below is from the schematic (no block is drawn yet) and names the run that made it.
Model rows are not built yet and stay open. The full list of open rows is signoff/pending.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| function_tt, step error at tt | at most 3 % | 0.59 % (channel 1) | `signoff sim signoff/filterbank.toml step --corner tt` | schematic |
| function, step error, every corner | at most 15 % | see the CI run | `signoff run signoff/filterbank.toml` | schematic |
| ota_gain | at least 72 dB | 78.6 dB (tt, 85 C) | `signoff sim ... ota_ac --corner tt` | schematic |
| ota_stability | at least 45 deg | 62.0 deg (tt, clear-state load) | `signoff sim ... ota_ac --corner tt` | schematic |
| cmfb_stability | at least 45 deg | 105.8 deg (tt) | `signoff sim ... ota_ac --corner tt` | schematic |
| bias_startup | at most 5 us | 3.48 us (ss_cold, 85 C, supply ramp) | `signoff sim ... bias_start --corner ss_cold` | schematic |
| supply_current | at most 600 uA | 350 uA (tt) | `signoff sim ... idd --corner tt` | schematic, kit-cell sequencer |
| wake | at most 20 us | 12.67 us (tt) | `signoff sim ... wake --corner tt` | schematic |
| pd_current (stretch) | at most 1 uA at 85 C | 0.043 uA (ff_hot) | `signoff sim ... pd --corner ff_hot` | schematic |
| carryover | at most 0.01 % | see the CI run | `signoff run signoff/filterbank.toml` | schematic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | `make seq_sim` | RTL |
| centre_frequency, q, thd, dynamic_range, model_agreement | | not built | | model |
| logic_routed, logic_slack | | not built | | flow |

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
| zammux | measurements and the reference equations, in Python |
| signoff | the sign-off configuration, the locked limits and the open rows |
| doc | datasheet, design review, design failures |

The datasheet, doc/datasheet.md, gives the ports, the frame timing and the figures per corner. The design review table is doc/design_review.rst, and each
design failure met so far is in doc/failures.md.
