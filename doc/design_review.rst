Design review
=============

The plan was reviewed before design by reading and hand calculation, and again in a second pass
over the plan and the specification. Each line below gives the failing case, its severity, the
fix that the design carries (or the reason for none), and the test or run that covers it. The
last column also says whether that test or run exists now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reset of one half-clock leaves about 1% of the previous output on the summing bus at
       ss_cold, and channel 4 integrates Cp/Cint of it every frame (0.13 to 0.2% carryover).
     - Blocks carryover
     - rst spans h7 and h0 (244 ns) and sel spans h1 to h6. The inp-to-inn switch of this fix was
       later removed (case R2), so the bus discharges through the OTA in unity feedback.
     - carryover row at every corner (exists, met). The bus_residue row of this configuration
       reads the residue when rst falls at every corner (exists): 3.9e-5 at ss_cold against the
       3e-4 budget.
   * - 2
     - The centre-frequency formula ignored K3 and put channel 4 at +1.0%.
     - Blocks centre_frequency
     - Unit counts from the exact response of the equations. The unit test also showed that
       channel 1 peaked 0.153% low with 286 units on both Cint, so its low-pass Cint is 285 units.
     - tests/test_biquad.py (exists, passes). centre_frequency row on the model bench at every
       corner (exists), and the planted fault fault_k2_short, which the row must catch (exists).
   * - 3
     - Channel 4's own offset, start-up and reltol error counted as carryover.
     - False failure of carryover
     - Carryover is measured as a coupling between copies that share their start, their switch
       controls and their time points, and differ only in channel 3's state, so channel 4's own
       offset and start-up cancel. The coupling is then propagated through the equations.
     - tests/test_measure.py carryover tests (exist, pass): a planted coupling on top of a 1 mV
       offset is returned, copies in either order give the same, an opposite coupling gives
       opposite terms, a missing or short run fails. carryover row (exists).
   * - 4
     - The finite-gain term of the Q budget was taken as 84/A.
     - Costs margin on q
     - The charge analysis gives about 4.8/A on channel 1. K3 is predistorted from the damping
       that the model bench's one-frame integrator steps measured at tt (95.8 to 99.4% of the
       equations' capacitance). The OTA is designed for 76 dB.
     - ota_gain row (exists). q row on the model bench at every corner (exists), with the
       measured finite-gain damping beside the 84/A estimate in the datasheet.
   * - 5
     - Summing-bus noise is sampled twice a slot, which left 69.3 dB at ff_hot with 10 pF.
     - Blocks dynamic_range
     - Cint of 283 to 287 units (about 14 pF).
     - dynamic_range row on the model bench at every corner (exists), an estimate from .noise
       that counts both samplings of each bus.
   * - 6
     - With one select switch per Cint, the other plate stays on a bus and the switch leakage
       gives about 0.09% carryover at ff_hot.
     - Blocks carryover
     - Sixteen select switches, one on each plate, the summing side opening first. Only the
       summing-side plate holds the charge that returns, so that switch is regular-Vt and
       sits with almost no voltage across it.
     - carryover row at ff_hot (exists, met). The idle_leakage rows drive the output bus to
       +-0.25 V past an idle channel for one frame at every corner (exist): 0.0014 uV
       differential and 0.098 uV on one side at ff_hot, against 2 uV. A run of the carryover
       bench at ff_hot with ammeters on every summing-side plate of channel 4 (outside CI)
       found less than 0.001 uV a slot on each, with channel 3 at 1 V differential.
   * - 7
     - CI time was underestimated at 2,000 to 4,500 time points a frame.
     - Costs the CI aim
     - RTL through d_cosim in the whole-circuit decks, the kit-cell sequencer only in idd,
       tight tolerance only in the carryover deck.
     - CPU minutes of each sign-off run, which `make check` prints and judges against 150, and
       the minutes of each bench and planted fault on the clock, recorded in the README. On the
       clock the CI run of commit 5509033 took 146 minutes against 150, its longest run 13.5
       minutes against 20, and the filter bank's sign-off 25.5 minutes on 8 cores against 30,
       but the run of commit 128d109 took 201.5, 19.3 and 35 minutes on a slower machine (open
       row ci_time).
   * - 8
     - Pulling the outputs low in power-down moved the CMFB sense charge, and with one refresh a
       slot the common mode took about 27 us.
     - Blocks wake
     - The CMFB control node is held in power-down, cmfb_a and cmfb_b alternate every clock
       through the 48-clock clear, and the refresh capacitors are at least a third of the sense
       capacitors.
     - wake row at every corner, from full-scale outputs and from a 50 us power-down (exists,
       met at 12.65 us on the extracted core). wake_cm_mismatch with 8 samples at tt (exists,
       met, common-mode error at ready 1.4 to 5.2 mV).
   * - 9
     - Stability was judged on the lighter load.
     - Costs margin on ota_stability and cmfb_stability
     - ota_ac prints both margins with channel 4's load and with the clear-state load.
     - ota_stability and cmfb_stability rows on both loads (exist).
   * - 10
     - With mismatch, the differential wake settles at the OTA offsets (sigma about 1.5 mV).
     - Costs wake_dm_mismatch (stretch)
     - None in this design: the differential part is met on nominal devices and the stretch row
       stays printed. Offset storage during rst is a later mode.
     - wake_dm_mismatch with 8 seeds at tt (exists): 6 of the 8 samples stay outside
       1 mV, as expected.
   * - 11
     - A diode replica gives vref at a drain near vdd - Vsg, not at vcm, which moves the output
       common mode by up to 22 mV at ff_hot, and up to 21 mV with mismatch.
     - Blocks wake_cm_mismatch
     - vref comes from a 4/13 copy of the output branch (M6rp, M6rn, M7r) whose drain a servo
       holds at vcm, and two dummies on vc take up the charge of the vc-side CMFB switches.
     - wake_cm_error row at every corner (exists, met): 3.25 mV at tt, 2.85 mV at ss_cold and
       2.99 mV at ff_hot on the extracted core, above the 2 mV budget of the plan, most of it
       vcm's own ripple at the sampling instant (failure notes, "Output common mode off by the
       ripple on vcm"). wake_cm_mismatch with 8 samples at tt (exists, met): 1.4 to 5.2 mV at
       ready, sigma 1.1 mV, and outside CI 4.9 mV at most at ss_cold and 5.4 mV at ff_hot.
   * - 12
     - Eight frames of a stepped channel 3 cannot identify the carryover coupling: channel 4
       receives 0.4 to 2.6 uV a frame against about 1 uV of numerical error, and the
       propagated figure has a sigma of five times the limit.
     - False pass or false failure of carryover
     - The carryover bench is a core bench. Channel 3's band-pass Cint, then its low-pass Cint,
       is preset to +0.5 V and -0.5 V differential in two copies for three frames, which gives
       1 V of difference and about 6 uV a frame at the limit. The 2 x 2 coupling is fitted and
       propagated with channel 3's 1 V step response for 64 frames.
     - carryover row at every corner (exists). The 37-frame whole-circuit deck, run with
       `make carryover_full` at tt and ff_hot (see below).
   * - 13
     - A 12-frame two-copy whole-circuit carryover run still takes about 20 minutes a corner.
     - Costs the CI budget
     - The preset core bench of case 12 has no sequencer and no wake, and runs three frames.
     - Minutes of each bench, printed by every CI run. In the CI run of commit 5509033 the three
       core runs took 20 CPU-minutes, the longest 7.1 minutes.
   * - 14
     - A 1 V step drives channel 4 to only 0.17 V, so the step cannot show the OTA transfer curve
       that THD depends on, and a DC sweep misses the phase-2 settling.
     - False pass or false failure of thd
     - A ring bench (channel 4 preset to +-0.5 V and released for 32 frames, the model from the
       same state) as a project row of at most 1%, and one-frame integrator steps at full scale
       in both signs.
     - ring_agreement row on the step bench at every corner, and the one-frame steps of the
       model bench at up to full scale in both signs (both exist).
   * - 15
     - The stability bench was thought to close the loop through the reset switch.
     - None (already handled)
     - ota_ac breaks the loop with channel 4 selected through its real select switches, which
       lag up to 19 degrees near crossover. ota_ac now holds ota_core itself, so on the filter
       bank's configuration it simulates the extraction of the drawn core.
     - ota_stability on both loads at every corner and temperature (exists): 56.7 deg worst at
       tt on the extracted core (`signoff sim signoff/filterbank.toml ota_ac --corner tt`).
       The planted fault fault_miller_node must fail it.
   * - R1
     - The carryover bench stopped at 16 frames, while channel 4's difference peaks near frame 32
       (17.7 times the per-frame share, against 2.4 times at frame 16).
     - Blocks carryover
     - Both carryover runs go on for 37 frames after the step.
     - carryover row (exists).
   * - R2
     - The inp-to-inn reset switch cuts the reset loop's feedback to a third, so the reset time
       constant at ss_cold grows to 78 ns or more and the bus keeps about 1.5% of the output.
     - Blocks carryover
     - The inp-to-inn switch is removed. The two output-to-input switches reset each OTA in
       unity feedback.
     - bus_residue row at every corner and the carryover row (exist, met).
   * - R3
     - cmfb_a and cmfb_b were missing from the frame table, so the CMFB control node could float
       while frames run.
     - Blocks wake and long listening
     - The frame table gives cmfb_b in h7 (inside the reset) and cmfb_a in h1 and h2, one refresh
       a slot and clear of the valid window. seq_sim checks both in every half-clock.
     - logic_bench row (exists).
   * - R4
     - valid fell on the same edge that starts the reset, so a sampler that holds on valid's
       falling edge had no hold time.
     - Costs the user's sample
     - valid is high in h4 and h5 and falls at the start of h6, which is the sampling instant,
       a half-clock before the reset.
     - logic_bench row (exists). The frame measurements sample at valid's falling edge.

Carryover, propagated and whole circuit
---------------------------------------

The carryover row comes from the preset core bench (benches/carryover.sp), whose coupling is
propagated through the equations for 64 frames. The 37-frame whole-circuit deck runs outside CI
with `make carryover_full CORNER=...` at reltol 1e-4. The tt and ff_hot rows below come from
runs of both on commit aab7d3a, on the extracted core with its fingers merged
(`signoff sim signoff/filterbank.toml carryover --corner ...` and `make carryover_full`). The
core bench took 9 minutes a corner and the whole-circuit deck 90 minutes at ff_hot and 95 at tt.
The ss_cold core-bench figure comes from the CI run of commit cddd799.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core bench, propagated
     - Whole circuit, 37 frames
   * - tt
     - 0.00012%
     - 0.0047%
   * - ss_cold
     - 0.00052% (CI run of commit cddd799)
     - not run (0.0014% in the CI run of commit e1ac61e, schematic)
   * - ff_hot
     - 0.00030%
     - 0.0119% at reltol 1e-4, 0.00134% at reltol 1e-5

The whole-circuit figure is the largest difference of channel 4 between the stepped and the
quiet copy over the largest difference of channel 3, which peaks at 0.17 V at frame 16. The table
gives channel 4's difference at every fourth frame after the step.

.. list-table::
   :header-rows: 1

   * - Frame
     - tt (uV)
     - ff_hot (uV)
   * - 4
     - -1.83
     - +2.36
   * - 8
     - -0.25
     - -3.51
   * - 12
     - +4.45
     - -4.32
   * - 16
     - +7.47
     - +4.52
   * - 20
     - +5.81
     - +10.28
   * - 24
     - +0.85
     - +6.16
   * - 28
     - -4.46
     - -6.08
   * - 32
     - -7.96
     - -17.40
   * - 36
     - -7.61
     - -19.67
   * - Largest
     - -8.22 at frame 34
     - -20.57 at frame 35

The core bench's couplings at tt were 0.044 ppm a frame from channel 3's band-pass into channel
4's band-pass, -0.067 ppm from its low-pass into channel 4's band-pass, -0.100 ppm from its
band-pass into channel 4's low-pass and 0.057 ppm between the low-pass states. At ff_hot they
were -0.059, -0.040, -0.109 and -0.208 ppm. At the limit the core bench would see about 6 uV a
frame, and its fit residual was 0.03 to 0.05 uV.

The two decks differ by about 40 times at both corners. The core bench presets channel 3's Cint
in two copies that share their time points, so that their numerical errors cancel, and holds
every input at zero differential. The whole-circuit deck steps channel 3's input by 1 V, so the
limit there is 17 uV on channel 4, and the copies' numerical errors at reltol 1e-4 do not
cancel. In short runs at tt on the schematic, channel 4's difference reached 0.8 uV by the fifth
frame at 1e-4 against 0.03 uV at 1e-5. In these runs channels 1 and 2 differed by 0.17 uV at
most, while channel 4's difference changed smoothly from frame to frame. These runs cannot tell
whether channel 4's 8 and 21 uV are numerical error tied to channel 3's large signal, or a
coupling through channel 3's input path that the core bench does not exercise. To test the input
path, a scratch copy of the core bench at ff_hot (commit cddd799, not committed) held channel 3's
inputs at +0.25 V and -0.25 V per side in one copy and the opposite in the other, with every Cint
at zero. Channel 3's band-pass difference grew by 19.5 mV a frame, as K4 gives, while channel 4's
difference stayed within 0.033 uV over three frames, about 0.015 uV a frame for 1 V of input
difference, against the 4 to 5 uV a frame that would explain the whole-circuit figure. The input
path therefore shows no coupling of that size. Channel 4 carries the largest K2 and K5 (55 units)
and so takes the most charge from each Newton error on the buses, which fits a numerical cause.
A scratch copy of the whole-circuit deck at ff_hot with reltol 1e-5, run for the first 8 frames
after the step only (commit 58f64af, not committed, about 60 minutes), gave channel 4 differences
of +0.43 uV at frame 4 and +0.38 uV at frame 8, against +2.36 and -3.51 uV at reltol 1e-4. Most
of the 1e-4 figure is therefore numerical error. The same copy run for all 37 frames at reltol
1e-5 (the extracted core of commit 58f64af with the driver and unit counts of that commit, 143
minutes on one core, outside CI) gave 0.00134% at ff_hot, a largest difference of -2.32 uV at
frame 24, below the limit and the plan's 0.005% budget. That is 4.5 times the core bench's
propagated 0.00030%, and the rest of the difference is not separated from the numerical error
that remains at 1e-5.

An earlier run of the core bench at ff_hot on the schematic gave 0.00023%, with couplings of
-0.105, 0.028, -0.014 and -0.135 ppm in the same order at reltol 1e-3. A run of its band-pass
pair at reltol 1e-4 gave about 0.003 ppm a frame, so most of those terms were the numerical error
of reltol 1e-3, and the core bench's figure is an upper bound.

Crossings outside CI
--------------------

The block benches were run once, outside CI, at the crossings that the specification's ranges
allow beyond the three signoff corners: ff at 1.71 V and 85 C (ff_hot_low), ss at 1.71 V and
-40 C with low passives (ss_cold_passive_low), and ff at 1.89 V and 85 C with high passives
(ff_hot_passive_high). Each ran with `signoff sim` at the corner temperature only, from a scratch
configuration with these corners, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_passive_low
     - ff_hot_passive_high
   * - OTA gain (dB)
     - 76.6
     - 82.1
     - 78.5
   * - Phase margin, worst load (deg)
     - 58.9
     - 56.6
     - 67.1
   * - CM phase margin, worst load (deg)
     - 104.4
     - 104.0
     - 108.0
   * - Bus residue when rst falls
     - 1.5e-6
     - 1.5e-7
     - 1.3e-4
   * - Idle Cint loss a frame, one side (uV)
     - 0.079
     - 0.193
     - 0.099
   * - Bias start-up, worst case (us)
     - 2.28
     - 2.22
     - 3.56
   * - Step error, worst channel (whole circuit)
     - 0.57 %
     - 0.44 %
     - 1.34 %

Every block holds its rows at these crossings, and so does the whole circuit's step response. The bus residue is largest with high passives at
ff_hot, at 45% of its budget, and the phase margin is lowest with low passives at ss_cold.

The wake and carryover benches were then run at the same crossings on the extracted core, which
is Magic's extraction of the drawn ota_core with its parallel fingers merged, the other cells
from their schematics. Each ran once outside CI on commit aab7d3a with `signoff sim` from a
scratch configuration with these corners, wake with `--samples 0`. The wake bench wakes twice,
from full-scale outputs and after a 50 us power-down, and the table gives the larger figure of
the two.

.. list-table::
   :header-rows: 1

   * - Figure, extracted core
     - ff_hot_low
     - ss_cold_passive_low
     - ff_hot_passive_high
   * - Wake (us)
     - 12.65
     - 12.65
     - 12.65
   * - Common-mode part of the wake (us)
     - 12.65
     - 12.65
     - 12.65
   * - Differential part of the wake (us)
     - 12.65
     - 12.65
     - 12.65
   * - Common-mode error at the first valid sample after ready (mV)
     - 2.77
     - 3.59
     - 2.38
   * - Carryover, core bench propagated (%)
     - 0.00039
     - 0.00021
     - 0.0027

Both benches hold their rows at every crossing. The wake ends at the first valid sample after pd
falls at every crossing, as at the signoff corners. The carryover is largest with high passives at
ff_hot, at 27% of its limit, where the bus residue is also largest.

Mismatch of the output common mode
----------------------------------

The whole-circuit wake bench (benches/wake.sp) was run outside CI on commit aab7d3a with 8
mismatch samples at ss_cold and at ff_hot, on the extracted core with its fingers merged
(`signoff sim signoff/filterbank.toml wake --corner ss_cold --samples 8`, and the same at
ff_hot). Each sample wakes twice, so each figure below is over 16 values, and the sigma is the
one that signoff prints. The common-mode error is taken at the first valid sample after ready
rises. The offset is each OTA's differential output just before ready rises, while the clear
holds it in unity feedback.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode, mean (mV)
     - Common mode, sigma (mV)
     - Common mode, largest (mV)
     - A1 offset, sigma (mV)
     - A2 offset, sigma (mV)
   * - ss_cold
     - 2.95
     - 1.11
     - 4.87
     - 2.24
     - 2.61
   * - ff_hot
     - 3.35
     - 1.20
     - 5.42
     - 2.09
     - 2.43

Every sample holds the 10 mV of wake_cm_error, and the common-mode sigma is within the 2 mV
budget at both corners. The common-mode part of the wake is 12.65 us in every sample. The offset
sigma is larger than the block-level estimate below, and the largest offsets are 3.6 mV on A1
and 6.7 mV on A2, both at ss_cold. In every sample one OTA or both stay outside 1 mV, so the
stretch row wake_dm_mismatch reads the 22 us window as a lower bound (case 10).

Before these runs, as a block-level estimate, benches/ota_dc.sp (one OTA and its CMFB at unity
feedback, the CMFB refreshed every clock) was run outside CI with 8 mismatch samples at each
corner, on the schematic with the estimated loads of ota_core. The table gives the output
common-mode error, averaged over one refresh period 13.5 us after pd falls, and the differential
output in unity feedback, which is the OTA's input offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode, mean (mV)
     - Common mode, sigma (mV)
     - Common mode, largest (mV)
     - Offset, mean (mV)
     - Offset, sigma (mV)
   * - tt
     - -0.22
     - 2.13
     - 2.97
     - -0.99
     - 1.53
   * - ss_cold
     - -0.22
     - 2.14
     - 2.99
     - -1.00
     - 1.56
   * - ff_hot
     - -0.84
     - 2.13
     - 2.84
     - -0.97
     - 1.50

Every sample holds 10 mV at every corner. The sigma of 2.1 mV is slightly over the 2 mV budget.
