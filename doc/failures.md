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
