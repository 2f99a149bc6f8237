# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Transmission gates at mid-rail are off at ss_cold

A thin-oxide transmission gate (nfet_01v8 W 2 um with pfet_01v8 W 4 um, L 0.18 um) measured
230 kOhm at 0.9 V in the slow corner at 1.71 V and -40 C, and 7 to 12 kOhm at tt. At vdd/2 both
devices sit near threshold once body effect is counted, so no practical width reaches the 1.5 kOhm
that the select switches need. The internal common mode (summing buses, OTA outputs and the
reference plates) was moved to about 0.3 vdd, where an NMOS switch is strong. The input plates of
K4, which see the vdd/2 input common mode, use LVT gates, and they are shorted to each other in
phase 1 so that the input common mode delivers no charge.

## Channel 1 peaked 0.153% low

With 286 units on both integrating capacitors, 7 units in K2 and K5 and 1.4 units in K3 and K4,
the equations peak at 998.47 Hz, outside the 0.15% that the unit counts may take of the
centre-frequency budget. One whole unit either way moves the peak by 0.35%. The low-pass
integrating capacitor of channel 1 was made 285 units, which puts the peak at 1000.22 Hz with Q 5.003.

## CMFB loop of positive polarity

A passive switched-capacitor CMFB on the first-stage loads closes positive feedback through the
inverting second stage. The control node now drives the second-stage PMOS sources, and the first
stage holds its own common mode through a sense pair and a mirror that bias its loads.

## Output common mode 26 mV low

The one-finger sense devices and the 6 um fingers of the second stage did not ratio, because of the
narrow-width effect. Ratioed pairs now use equal finger widths (1 um for the sense pair against the
second stage, 4 um for the reference against the sources).

## OTA gain 65.6 dB at tt, then 74.1 dB at ff_hot

The LVT input pair at L 1 and the second stage at L 0.5 gave too little output resistance. The pair
went to L 2, the loads to L 4, the second stage to L 2 and its sources to L 1 (75.9 dB). At ff_hot
the input pair then had 0.36 V across it with its body on its source, so its body went to vdd,
which gives 78.5 dB at the worst corner.

## OTA bias pin at 0.43 V at ss_cold

A regular-Vt diode at the ibias pin left the bias sink no headroom. The diode and the tail are LVT,
which puts the pin at 0.86 V at ss_cold.

## Clear-state phase margin of 46 degrees

A 2.8 kOhm nulling resistor put the zero far above the second pole. It is now about 9.5 kOhm, with
8% more second-stage current, for 58.6 degrees at the worst corner. 12 kOhm reached 60 degrees but
made a pole-zero doublet that raised the bus residue at ss_cold to 1e-4, so it was not taken.

## CMFB offset of 7 to 10 mV

The charge of the control-side switches, divided by a refresh capacitor of 3 units, shifted the
common mode. The refresh capacitors are now equal to the sense capacitors (8 units), and the
reference device is 3% wide to take up the rest.

## Bias start-up latch released too early

The latch sensed the mirror gate that the kick itself pulls down, so it let go within nanoseconds
and left the core regrowing from nA. It now senses the NMOS gate through a copy of the unit device
against a weak keeper, and its node is tied to vdd by a MIM unit so that a supply ramp starts in
the kick state.

## vcm never settled to 1 mV in the instantaneous value

The switched plates leave 2.4 to 2.9 mV of periodic ripple on vcm. The bias bench judges vcm on
samples taken at the end of each load cycle, the instant at which the plates sample it. A larger
decoupling capacitor would lower the ripple but slow the settling.

## Power-down current of 253 nA at ff_hot

Short PMOS devices (L 0.15) leak 44 nA/um at ff_hot. Every PMOS that is off in power-down is now
L 0.5 in the bias and L 0.25 in the drivers, which gives 0.26 nA for the bias.

## Sequencer counted the clock twice in d_cosim

An input bridge with in_low 0.7 V and in_high 1.1 V gave an unknown level at every clock edge, and
Icarus took 0 to X and X to 1 as two rising edges. Both thresholds are now vdd/2.

## Sequencer never reset in d_cosim

d_cosim sets the inputs before the Verilog processes wait on them, so a pd that is high from time
zero gave no edge. The cosimulation wrapper passes pd through a gate that opens 1 ps after start.

## Second transient of a deck lost the sequencer

After `reset`, the d_cosim instance reports mismatched input and output counts and the sequencer
stops, so a deck can run only one transient. The carryover deck now drives two copies of the
analog part from one sequencer in a single run, and the wake deck runs both power-downs in one
transient.

## Whole-circuit decks took 12 s per simulated microsecond

SPARSE as the solver, a 2 ns maximum step and the trtol of 1 that XSPICE forces gave 255 s for
21 us at tt. KLU, a 50 ns maximum step and `set xtrtol=7` (the default trtol) give 61 s for the
same run.

## Output common mode 21 mV off with mismatch

The wake bench with 8 mismatch samples settles the output common mode up to 20.9 mV from vcm at
ss_cold and 16.3 mV at ff_hot, against 10 mV. A passive switched-capacitor CMFB makes the output
common mode equal to vcm plus the difference between the control voltage the second stage needs
and the reference from the replica branch, so the replica's mismatch appears one to one at the
output. Not fixed yet: the reference must come from larger replica devices or from the sense
branch itself. The wake_cm_mismatch row stays open.

## Time reversal in the Icarus shim

The wake bench at tt stopped with "time reversal in Icarus Shim VPI" at 11 to 39 points, each
0.54 to 0.82 ns, just after a clock edge: SPICE rejected a step after the RTL had already run to
its end. With a precision of 1 ps the shim takes any retreat of more than one tick as an error. The
sequencer files now use a timescale of 1 ns / 1 ns, and the cosimulation wrapper opens its pd gate
after 1 ns instead of 1 ps.

## Carryover at reltol 1e-5 did not fit

With both copies of the analog part in one run, reltol 1e-5 took about 40 s per simulated
microsecond at tt, about 110 minutes a corner, and signoff's 30-minute limit stopped it. At 1e-3
channel 4's difference reached 3.6 uV by the fifth frame after the step, 0.8 uV at 1e-4 and 0.03 uV
at 1e-5 (short runs at tt), so the deck runs at 1e-4 with a limit of 100 minutes, and its figure
carries numerical error of about a microvolt.

## Gate contacts of short devices below the first-metal area

The kit's transistor generator leaves each gate contact as its own small first-metal pad, and
for L of 0.15 to 0.18 um these pads are under the 0.083 um² minimum area of met1.6. The layout
script now joins the gate pads above and below the channel with a first-metal bar 0.26 um high,
0.14 um clear of the diffusion columns.

## Vias on diffusion columns failed via.5a and met2.5

A 0.26 um via on a 0.23 um diffusion column has no first metal beyond it on any pair of opposite
sides, and a second-metal strap that ends at the via edge has none either. Each column via now
gets a first-metal pad of 0.26 by 0.32 um that stays inside the column's height, and straps run
0.16 um past their last via.

## Abutted rings clashed at their corners

Rings contacted on first metal by the generator (viagb) clash in mcon spacing where two devices
abut, and devices of unequal height cannot share a ring at all, because their tap contacts
overlap in part across the two subcells. Rows of equal devices (the output stage quarters) abut
with the generator's contacts off and one contact line painted along the row. Rows of unequal
devices keep 0.6 um between rings, each ring with its own contact line, joined on first metal,
with one n-well painted over the PMOS row so that the wells do not break nwell.2a.

## Third-metal runs of two nets on one x

Vertical drops from a row into a channel and risers between channels are on third metal, and
two of them on the same x with overlapping spans short two nets without any DRC error. The
layout script keeps every run and reports each pair of nets closer than 0.75 um, and risers take
the next free x.

## Reset controls shorted to the select controls

The first LVS run found rst_l shorted to sel1_e, sel2_e and sel3_e, and rst_l_b to the early
complements. The channel under the switch row reuses four track heights for the controls of each
channel, and the reset controls took two of them, but they run from the reset switch at the left
end to the one at the right end, across every channel. They now have tracks of their own.

## MIM plates too close to each other and to other third metal

KLayout's deck asks 1.2 um between bottom plates (capm.2b, capm.2b_a) and Magic 1.34 um from the
MIM layer to unrelated third metal (capm.11). A plate also reaches 1.46 um past the right side of
the generator's abutment box, so the Miller capacitors placed 2 um apart were 0.54 um apart. The
capacitors now stand 3.5 um apart, the unit array has a row pitch of 6.55 um and 5.2 um gaps,
and every via that leaves a top plate lands 1.4 um clear of the MIM layer.

## Cs of 10.6 fF and 8.1 fF

The first extraction with every device drawn gave 10.6 fF from sn to op and 8.1 fF from sp to
on, against 3 fF a side. The bus channel was shielded, but the first-stage channel, into which the
pd clamps and the input pair connect, carried sp, sn, op and on on neighbouring tracks. That
channel now orders them sn, grounded wire, op, the other nets, on, grounded wire, sp, and the
extraction gives 1.6 fF and 2.0 fF.

## The control node of the CMFB has no DC path in an AC bench

Inside ota_core, vc meets only capacitors and the gates of the second stage, so the operating
point of an AC deck is singular, and a bench cannot hold the charge from outside as the OTA
bench does. The core_ac bench closes both top-plate switches of the refresh capacitors and the
bottom-plate switch to vcm, which ties vc to vref. The differential gain does not depend on it.

## Floating dummies of the CMFB array

With the extracted core in the filter bank's benches, the operating point failed with a singular
matrix at one of the dummy units, and gmin and source stepping failed too. Each dummy had its
plates joined and nothing else, so it was a node that met only capacitors. The dummy ring is now
tied to vss: the top row on fourth metal, the bottom row on third metal across the gaps, and the
side columns to a strap outside the array, which drops into a vss track under the array. The
strap on the left keeps 1.5 um from the array's edge, since at 1.2 um its drop came 1.25 um from
the nearest MIM plate (capm.11).

## Output common mode 3.3 mV low on the extracted core

With the drawn core in the ota_residue bench at tt, the output common mode ended the slot 3.3 mV
below vcm, against 1.0 mV on the schematic, and the plan allows 2 mV. Runs of the same deck with
parts of the extracted capacitance removed found the cause: without any wiring capacitance the
error was -0.96 mV, without the couplings of the CMFB controls to vc it was +1.1 mV. The gate
exits of the two dummies and of the PMOS switches on vc took cmb_e_b straight down over the vc
straps, 2.7 fF in all, and each edge of cmb_e_b left charge on vc that the dummies were not sized
for. The switches on vc now take their controls from the lower gate bars into C7 and vc up into
C8, which leaves 0.6 fF from cmb_e_b, and the same bench gives +0.54 mV (residue 7.9e-5).

## Bus residue of 1e-3 with the reset switches side by side

The reset switches moved from the ends of the select row to the middle, side by side, and the
extracted core then gave a bus residue of 1.0e-3 at tt in the ota_residue bench, against 3e-4.
The switch on the left had sn beside the reset controls of the other one, so rst_l coupled 0.23 fF
into sn and 0.13 fF into sp, and the edge at the end of the reset left that difference on the
summing buses. With those four couplings removed from the extracted netlist the residue fell to
1.0e-4. The two reset switches now stand before channels 2 and 4, each between an output switch
and a summing switch, so that both see the same neighbours, and rst_l couples 0.14 and 0.13 fF.

## Output common mode 10 to 30 mV from vcm with the diode replica

The first vref came from a diode replica (Mr, Mpr) that copied the first-stage load current into
a PMOS diode at 1/13 of M7. Its drain sat near vdd - Vsg rather than at vcm, and its current did
not follow the output branch, so vref missed the gate voltage that M7 needs by 12 to 33 mV. In an
OTA bench with the switched-capacitor CMFB refreshed every clock (block bench outside CI, before
any trim), the output common mode settled 21 mV low at tt, 30 mV low at ss_cold and 11 mV low at
ff_hot. vref now comes from a copy of the output branch at 4/13 scale (M6rp and M6rn with their
gates on d1p and d1n, M7r), whose drain a servo amplifier holds at vcm by driving M7r's gate.

## CMFB switch charge moved the common mode by 3.5 mV

With the new vref branch, the output common mode still sat 2.8 to 3.5 mV above vcm at the three
corners, and ideal switches in the CMFB brought it to 0.02 mV. The channel charge that the vc-side
switches (Xbpt, Xbnt) leave on vc as they open caused it; their PMOS halves are off at vc, so
nothing cancels it. Two shorted NMOS dummies on vc, W 2 L 0.18, switched by cmb_e_b, take up
that charge and leave 0.2 to 0.4 mV.

## Blackman's formula read the reset switch as part of the loop

A first version of the ota_ac deck killed the differential loop for AC with large capacitors on
the summing buses. The reset switches and select switches join the buses to the outputs directly,
so the killed impedance took them as loads and the clear-state margin read 18 degrees against 60.
The differential loop is now broken by series sources in every feedback branch at the channel
ports, with the clear state's reset closed through an identical pair outside ota_core. Only the
CMFB loop and the first stage's loop use Blackman's formula, with the kill on vc and cs, nodes
that only drive gates besides their own loop elements.

## Carryover of 0.0081% at ff_hot in the whole-circuit deck

The 37-frame whole-circuit run at ff_hot gave 0.0081%, and channel 4's difference grew like a
coupling after frame ten. The preset core bench at ff_hot, with ammeters on every summing-side
plate of channel 4 (both Cint and the shared plates of K2 to K5) and channel 3 held at 1 V
differential, found less than 0.001 uV a slot on each plate and 0.008 uV on channel 4 after three
frames at reltol 1e-4, a coupling of about 0.003 ppm a frame. With the internal common mode at
0.3 vdd every off switch has its gate 0.3 V or more beyond its source, so no select, reset or
channel switch leaks measurably. The whole-circuit figure is numerical: there the two copies
differ by a step, so their errors at reltol 1e-4 do not cancel (0.8 uV by the fifth frame at tt,
against 0.03 uV at 1e-5). No switch was changed. The carryover row is measured by the core bench,
and the whole-circuit deck is kept outside CI as `make carryover_full`.

## Carryover core bench with four copies never left its operating point

Four copies of the analog part in one run failed dynamic gmin stepping at ff_hot and sat in true
gmin stepping for more than ten minutes, while two copies converge at once. The bench now runs two
copies twice in one deck, the band-pass preset first and the low-pass preset after alterparam and
reset.

## Carryover core bench at reltol 1e-5 took minutes per microsecond

With reltol 1e-5 and vntol 1e-8 the clear took steps of 10 ps, and two copies reached 10.6 us in
21 minutes. At reltol 1e-4 one run of two copies takes 16 minutes, and at 1e-3 both runs take 16
minutes together. At 1e-3 channel 4's difference is about 0.1 uV a frame larger than at 1e-4, so
the bench runs at 1e-3 and its figure is an upper bound that carries about 0.1 ppm a frame of
numerical coupling.

## Whole-circuit carryover run stopped at 100 minutes

`make carryover_full CORNER=ff_hot` on the unchanged schematic ran past its 100-minute limit,
with a second simulation beside it, and signoff stopped it, so it gave no figure. Its
configuration now allows 180 minutes.

## Whole-circuit benches over 30 minutes on the extracted core

Magic extracts every finger of a multi-finger transistor as its own device, so each ota_core
becomes about 300 devices and 600 capacitors against some 60 devices in the schematic. With eight
runs in parallel on this machine the step bench then ran past signoff's 30-minute limit at every
corner, and the carryover core bench came within a minute of it. Dropping the coupling
capacitors made no difference to the run time of the bus-residue bench, so the cost is in the
device count. The long benches now carry a 60-minute limit, and the CI budget stays open.

## Power-down current of 20 to 33 uA with the vref servo

With the servoed vref branch, the pd bench on the extracted core gave 33.2 uA at ff_hot, 26.8 uA at
tt and 20.8 uA at ss_cold, all at 85 C, and the schematic gave 30.2 uA at ff_hot. An operating point
of the same deck, with the sequencer's outputs held low as in the run, put 16.6 uA in Mx3 of each
OTA, the device that pulls vref to vdd in power-down. There vcm falls to 0 V, so Mv2 conducts from
vref back into vt. Every device on dr is off, so dr floats near 0.7 V and Mv1 passes that current on
into the diode Mv3, while Mv4 sinks the mirrored share from vref. The current hardly depends on
temperature (30 to 33 uA at ff from -40 to 85 C on the schematic). A new pull-up, Mx11 (W 0.42 L
0.5, gate on pd_b), holds dr at vdd in power-down and turns Mv1 off. The schematic then gives 0.067
uA at ff_hot, 0.013 uA at tt and 0.0035 uA at ss_cold, the bus residue at tt stays 1.04e-5, and the
wake bench at tt without mismatch still settles 12.64 us after pd falls, with a common-mode error of
1.03 mV at ready against 0.98 mV before. Mx11 is now drawn in the PMOS row beside the other
power-down pull-ups.

## Merged devices need mult as well as m

Magic's merged extraction writes a merged transistor with M=n. ngspice then multiplies the device,
but the kit scales its mismatch by the subcircuit parameter mult, so each merged device drew the
mismatch of one finger. A wake run with mismatch gave offsets and common-mode errors about 1.8
times those of the same samples with mult, and 4 of 8 samples missed wake_cm_mismatch. The
extraction rule now writes m=n mult=n.

## Output common mode off by the ripple on vcm

On the extracted core the wake's common-mode error at ready was 3.4 to 3.6 mV on nominal devices
against about 1 mV on the schematic, and with the merged extraction 2 of 8 mismatch samples at tt
missed wake_cm_mismatch (9.9 mV at ready). Most of the nominal error was vcm's own ripple: each
slot's plates kick 4 to 5 mV into vcm, which recovers through the divider's 31 kOhm, and the
outputs, which follow vcm's mean through the CMFB, are compared with its value at the sampling
instant. The decoupling capacitor is now 10 pF and the divider's resistance half, at 24 uA, which
keeps the settling time. The error at ready fell to 2.7 to 3.3 mV, and all 8 samples at tt met the
row with 1.4 to 5.2 mV (sigma 1.1 mV).

## Whole-circuit benches over the CI budget on the extracted core

With the fingers merged the extracted ota_core holds 88 transistors against about 240, and a
whole-circuit run takes about 1.7 times less. The wake bench spent about 30% of its time in its
50 us power-down, where the clock still ran. Its clock now stops eight clocks into that
power-down and starts again before the wake, and it runs through the short first power-down
instead, so both cases are still simulated. Device bypass (bypass=1) saved 22% of the time but
moved the outputs' common mode by up to 1 mV, and gear integration took 40% more time points, so
neither is used. Sequencer output edges of 1 ns instead of 0.2 ns saved 8% and moved the common
mode at the sampling instants by 0.7 mV, and were not kept either. The CI run of commit cddd799
took 213 CPU-minutes, against 436 before these changes and the plan's 150.

The switch drivers take most of the rest. Of 1,085 transistors in a whole-circuit run, the
fifteen drivers hold 570 (38 each, for their delay chains, gates and matched true and complement
outputs). A 5-frame step run at ss_cold took 167 s, and 67 s with every driver replaced by ideal
digital delays of the same timing, at the same number of time points (12,200 and 12,400). That
replacement only measured the drivers' share and is not a fix, because no ideal delay may stand in
for one of the macro's blocks. A driver with half the transistors (skewed inverters with a
capacitor for each delay instead of four-stage chains) would bring the 213 CPU-minutes to about
150, before the model and ring benches are added.

The driver now holds 24 transistors and one MIM capacitor. One ramp node of 85 fF, pulled down
by a long nfet and up by a narrow pfet, gives both delays, and a wide inverter restores it to a
tap that rises 3.1 ns after the input and falls 1.5 ns after it at tt. A NAND of the tap and the
input gives the early pair. Each pair leaves its node through an inverter and through an
always-on gate of the same delay into two equal output stages, as before, so its true and
complement outputs stay together whatever they drive. Drivers of 20 and 22 transistors, whose
complement came one inverter later and was matched by sizing, met the skew of the driver_tr bench
but not with the loads that fbank_core puts on the outputs (four tgate or eight tgate_lvt gates
and no wire), where their true and complement outputs were 120 to 140 ps apart against 50 to
80 ps for the old and the new driver. The driver_tr bench gives these figures on the schematic:

| Figure | tt, old | tt, new | ss_cold, old | ss_cold, new | ff_hot, old | ff_hot, new |
|---|---|---|---|---|---|---|
| Early pair off after the fall (e_fall_ns) | 0.67 | 0.76 | 0.81 | 0.93 | 0.56 | 0.65 |
| Early pair on after the rise (e_rise_ns) | 2.91 | 3.24 | 4.17 | 4.00 | 2.12 | 2.63 |
| Late pair off after the fall (l_fall_ns) | 1.52 | 1.52 | 2.04 | 2.17 | 1.18 | 1.18 |
| Late pair on after the rise (l_rise_ns) | 2.91 | 3.10 | 4.17 | 3.84 | 2.12 | 2.51 |
| Break-before-make (make_ns) | 1.05 | 1.27 | 1.67 | 1.24 | 0.65 | 1.06 |
| True to complement skew (skew_ns) | 0.019 | 0.011 | 0.046 | 0.039 | 0.013 | 0.009 |
| Slowest 10-90 edge (edge_ns) | 0.38 | 0.37 | 0.47 | 0.46 | 0.34 | 0.32 |

Simulator settings were tried once more on the wake deck at tt, against a run with chgtol 3e-15
as the reference. A whole-circuit run spends about three quarters of its time in device loads at
some 17,000 time points, most of them within 6 ns of each clock edge. A charge tolerance of 3e-14
or 1e-13 instead of 1e-14 took 21% or 37% fewer time points in the wake and 24% or 41% in the step,
but moved the second wake's common-mode error by 0.35 or 0.52 mV from the reference (3.12 mV, with
2.99 mV at the default) and the channels' step errors by up to 0.11 points of peak. A largest step of 120 ns
saved 3% of the points and moved that error by 0.13 mV. Trapezoidal integration in the one-frame
steps took 30% fewer iterations, but raised the fit's error from 3.7 to 13.2 uV rms and moved
channel 1's damping by 40%. None of these is used.
| Supply charge per edge (q_edge_pc) | 0.63 | 0.51 | 0.62 | 0.48 | 0.66 | 0.55 |
| Static current (idd_static_na) | 0.066 | 0.028 | 0.034 | 0.023 | 1.41 | 0.35 |

The two delays now come from an nfet and a pfet, so their ratio follows the corner. The
break-before-make is smallest at ff_hot (1.06 ns), and at ss_cold it is 1.24 ns against 1.67 ns
before. The fifteen drivers hold 360 of 875 transistors. The 5-frame step run at ss_cold, with
the old and the new driver run side by side, took 234 s and 214 s with the old driver and 166 s
and 159 s with the new one, at 12,248 and 11,773 time points. Single runs of `signoff sim` with
the new driver gave these figures. Their minutes come from each run's files and depend on what
else ran on the machine at the time.

| Bench and corner | Figure, new driver | Figure before | Minutes |
|---|---|---|---|
| step, tt | 0.80 % (channel 1) | 0.91 % | 11.9 (16.4 with the old driver) |
| carryover, ff_hot | 0.00031 % | 0.00030 % | 6.0 |
| wake, tt | 12.65 us, cm_err_mv 2.98 | 12.65 us, 3.25 mV | 3.4 (3.8 with the old driver) |
| idd, tt | 392 uA | 394 uA | 10.4 |
| pd, ff_hot | 0.068 uA | 0.067 uA | 0.3 |
| ota_residue, ss_cold | bus_residue 5.1e-05 | 5.2e-05 | 0.6 |

The step error and the common-mode error at ready moved with the driver's timing. The old driver
on the same commit gave 0.91 % and 3.25 mV, and with the new one channel 1's error fell to
0.80 % while channel 4's rose from 0.14 % to 0.19 %. Every other figure is within 3 % of the
table in the README. The step at tt took 27 % less time and the wake at tt 11 % less. At those
shares the 213 CPU-minutes would come to about 160 to 170. The CI run of commit 984323f, the
first with the new driver, also runs the model, ring and step benches with the model's block
benches in each, and took 210 CPU-minutes in its benches and 24 in its planted faults. Its longest
run was the step at ss_cold (26 minutes), where three of the six one-frame steps of the block
benches lose their operating point and take 2.5 minutes each instead of 0.6.

With the block benches' operating point solved once (see 'Block benches lost their operating
point at ss_cold'), each set of block benches takes about 2.5 minutes at every corner, and the CI
run of commit 5509033 took 139 CPU-minutes in its benches and 7 in its planted faults, 146 in all,
with its longest run 13.5 minutes and the filter bank's sign-off 25.5 minutes on 8 cores. The
run of commit 128d109, with the same benches, took 201.5 CPU-minutes, 19.3 and 35 minutes, every
bench 25 to 45% slower, while a 590-second sleep beside it took 25 minutes. The wake, which did
not change since 984323f, took 37, 50 and 53 CPU-minutes in the three runs. The minutes are each
run's time on the clock, so they follow the machine's load, and the budget holds only on a quiet
machine, with little margin.

## Channel 1's centre gain 0.9% high

The model bench's one-frame steps gave channel 1's K3 and K4 0.96% and 0.89% above their unit
ratios, because the smaller square that carries the fraction of 1.4 units has more fringe than its
area gives. Once K3 was predistorted for the damping, the extra K4 showed as a step error of 1.22%
on channel 1 at tt. K4's counts are now trimmed so that the drawn capacitance is the equations'
(1.386, 2.794 and 5.59 units on channels 1 to 3).

## Block benches lost their operating point at ss_cold

With signoff's ngspice settings (HSPICE compatibility) every one-frame step of the model's block
benches failed gmin and source stepping at ss_cold and fell back to a transient start, and the
BSIM4 parameter check is fatal there without ng_nomodcheck. The block decks now run with
num_threads, ng_nomodcheck and norefvalue only. Three of the six steps still lose their operating
point at ss_cold and take 2.5 minutes instead of 0.6. A trial with noopiter and spice3 gmin
stepping was faster but settled with the plates near 1.7 V, so it is not used.

The cause is the bias, which also has a state with no current, in which vcm sits near vdd. From
the presets' own operating point Newton's method fails, and ngspice's transient fallback takes
two to three minutes. Several of the cures that were tried land in the state with no current:
noopiter, rshunt of 1e12 Ohm, and a transient fallback entered straight after a failed Newton
iteration. The six steps now start from one operating point, since their presets rise from zero
only after time zero. The model bench solves that point once with gmin raised to 1e-10 (found in
seconds, within 0.2 mV of the transient fallback's point at ss_cold), checks that vcm is at its
share of the supply and otherwise solves it again the slow way, and gives it to each step as
nodesets, from which Newton's method converges at the normal gmin. The presets are written into
each deck instead of set by alterparam, which cost a second parse. The model bench at ss_cold took
2.8 minutes instead of 9.3, with the same figures (Q error 1.487% against 1.488%).
