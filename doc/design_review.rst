Design review
=============

The plan was reviewed by reading and hand calculation before design, again over the revised plan,
and a third time over the layout of the macro. Each line gives the failing case, its severity, the
fix that the design carries and the test or run that covers it, and says whether that test exists
now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reset of one half-clock leaves about 1% of the output on the bus at ss_cold (0.13 to
       0.2% carryover).
     - Blocks carryover
     - rst spans h7 and h0 (244 ns), sel h1 to h6.
     - carryover and bus_residue rows at every corner (exist, met; residue 3.9e-5 at ss_cold).
   * - 2
     - The centre-frequency formula ignored K3 and put channel 4 at +1.0%.
     - Blocks centre_frequency
     - Unit counts from the exact response of the equations.
     - tests/test_biquad.py, centre_frequency on the model bench and fault_k2_short (exist).
   * - 3
     - Channel 4's own offset and start-up counted as carryover.
     - False failure of carryover
     - Two copies that differ only in channel 3's state; the coupling is propagated.
     - tests/test_measure.py and the carryover row (exist).
   * - 4
     - The finite-gain term of the Q budget was taken as 84/A.
     - Costs margin on q
     - About 4.8/A from the charge analysis; K3 predistorted from the one-frame steps at tt.
     - ota_gain and q rows (exist, met).
   * - 5
     - Summing-bus noise sampled twice a slot left 69.3 dB at ff_hot with 10 pF.
     - Blocks dynamic_range
     - Cint of 283 to 287 units (about 14 pF).
     - dynamic_range on the model bench at every corner (exists).
   * - 6
     - One select switch per Cint leaves the other plate on a bus (0.09% carryover at ff_hot).
     - Blocks carryover
     - A select switch on each plate, the summing side regular-Vt and opened first.
     - carryover, idle_leakage and idle_leakage_side rows (exist, met).
   * - 7
     - CI time underestimated at 2,000 to 4,500 time points a frame.
     - Costs the CI aim
     - RTL through d_cosim, kit cells only in idd, tight tolerance only in carryover.
     - CPU minutes printed by `make check` (exists); ci_time in signoff/pending until met on a
       clean clone.
   * - 8
     - Pulling the outputs low in power-down moved the CMFB charge (wake about 27 us).
     - Blocks wake
     - vc held in power-down, cmfb_a and cmfb_b alternate every clock of the clear.
     - wake and wake_cm_mismatch rows (exist, met; 12.65 us).
   * - 9
     - Stability judged on the lighter load.
     - Costs margin
     - ota_ac prints both margins, channel 4's load and the clear-state load.
     - ota_stability and cmfb_stability (exist).
   * - 10
     - With mismatch the differential wake settles at the OTA offsets (sigma about 1.5 mV).
     - Costs wake_dm_mismatch (stretch)
     - None; offset storage is a later mode.
     - wake_dm_mismatch with 8 seeds (exists, stretch missed).
   * - 11
     - A diode replica gives vref off by up to 22 mV at ff_hot.
     - Blocks wake_cm_mismatch
     - vref from a 4/13 copy of the output branch held at vcm by a servo, two dummies on vc.
     - wake_cm_error and wake_cm_mismatch (exist, met; 3.25 mV at tt, sigma 1.1 mV).
   * - 12
     - Eight frames of a stepped channel 3 cannot identify the carryover.
     - False pass or failure of carryover
     - Preset core bench, 1 V of difference between two copies, coupling propagated 64 frames.
     - carryover row (exists); `make carryover_full` outside CI.
   * - 13
     - A 12-frame two-copy whole-circuit carryover run takes 20 minutes a corner.
     - Costs the CI budget
     - The core bench has no sequencer or wake and runs three frames.
     - CPU minutes in `make check` (exists).
   * - 14
     - A 1 V step reaches only 0.17 V on channel 4, too small to test the transfer curve.
     - False pass or failure of thd
     - Ring bench from ±0.5 V, one-frame steps at full scale in both signs.
     - ring_agreement on the step bench and the model bench's steps (exist).
   * - 15
     - The stability bench was thought to close the loop through the reset switch.
     - None
     - ota_ac breaks the loop at the channel ports with channel 4's real select switches.
     - ota_stability (exists) and fault_miller_node.
   * - R1
     - The carryover bench stopped at 16 frames, while channel 4's difference peaks near 32.
     - Blocks carryover
     - Propagation over 64 frames.
     - carryover row (exists).
   * - R2
     - The inp-to-inn reset switch cut the reset loop's feedback to a third.
     - Blocks carryover
     - Removed; each OTA resets in unity feedback.
     - bus_residue and carryover rows (exist, met).
   * - R3
     - cmfb_a and cmfb_b missing from the frame table.
     - Blocks wake
     - cmfb_b in h7, cmfb_a in h1 and h2.
     - logic_bench (exists).
   * - R4
     - valid fell with the reset, leaving a sampler no hold time.
     - Costs the user's sample
     - valid falls at the start of h6, a half-clock before the reset.
     - logic_bench (exists).
   * - 16
     - ota_core's single select row gives tiles on both sides long private Cint wires, one
       channel's output plate beside another's summing plate (about 45 fF for 0.5 mm).
     - Blocks carryover
     - Floorplan below: A1 and A2 side by side with their select rows on the macro's middle
       line, channels 1 and 2 to the left, 3 and 4 to the right, one above and one below that
       line on each side, so that every private wire runs only in the channel along it (about
       200 um at most) and past no other tile. ota_core keeps its single select row.
     - Not yet: the top cell is drawn by the macro's own issue, and the carryover bench on the
       extracted macro then covers it. Open in signoff/pending.
   * - 17
     - 150 fF more summing bus leaves channel 1 about 70.5 dB at ff_hot.
     - Blocks dynamic_range margin
     - Every capacitor of channel 1 scaled by 9/7 (Cint 368 and 366, K2 = K5 = 9), K3
       predistorted again.
     - dynamic_range on the model bench with 150 fF a bus and 3 fF of Cs a side (exists); on the
       extracted macro once it is drawn.
   * - 18
     - 3 fF of top-level Cs adds alpha of 2.1e-4 (8.8% of channel 1's 1/Q), which the
       32-frame step cannot see.
     - Costs margin on q
     - The top level's extraction replaces fbank_core in every deck that holds a channel.
     - Estimated top-level loads in fbank_core until the top cell is drawn (exists); the
       extraction with the macro's issue.
   * - 19
     - CI time with the extraction estimated at 13 to 19 CPU-minutes a carryover run.
     - Costs the CI budget
     - CI time counted as CPU time; extracted runs timed before the budget is set.
     - CPU minutes in `make check` (exists).
   * - 20
     - The sequencer's taps join vssd to the substrate that vssa taps, so LVS merges them.
     - Blocks LVS of the macro
     - Join them in the LVS reference through the substrate, or deep n-well.
     - LVS of the macro, with the macro's issue (not yet).
   * - 21
     - Each switch opening freezes the OTA's closed-loop and output noise on the buses and K
       plates, which a kT/C estimate misses: 65.0 dB at ff_hot.
     - Blocks dynamic_range
     - 7.2 pF Miller capacitors, 80 uA tail, large loads, 4.6 pF output loads.
     - dynamic_range and dynamic_range_worst (exist, met).
   * - 22
     - The preset core bench reads carryover at tt and ss_cold below the bus residue's accumulated
       carry.
     - Overstates carryover margin
     - Documents name the bench and the implied carry.
     - carryover row; whole circuit at ss_cold not yet.
   * - 23
     - Benches biased by an ideal 10 uA; the drawn bias gives 45% more at ff, 85 C: 70.7 dB at
       1.71 V.
     - Blocks ota_gain
     - M6 L 3, M7 L 2, Rz L 3, smaller pair; drawn bias in benches.
     - ota_gain_ff_low_supply (exists).

Runs outside CI
---------------

The 37-frame whole-circuit carryover deck (`make carryover_full`) gave 0.0047% at tt and 0.00134%
at ff_hot at reltol 1e-5, against the core bench's propagated 0.00012% and 0.00030% on the
extracted core of commit aab7d3a. At reltol 1e-4 it gave 0.0119% at ff_hot, most of it numerical
error. The block benches, wake and carryover were run once at the crossings ff at 1.71 V and 85 C,
ss at -40 C with low passives and ff at 85 C with high passives. Every row held, the worst being
a bus residue of 1.3e-4 and a carryover of 0.0027% with high passives at ff_hot. The wake with 8
mismatch samples at ss_cold and ff_hot held wake_cm_error in every sample (largest 5.42 mV, sigma
1.20 mV), with OTA offsets of sigma 2.1 to 2.6 mV. These crossing runs were made on the OTA before its
redesign for the frozen noise (row 21). On the present OTA (rows 21 and 23) only ota_ac,
ota_residue and the model bench were run at the crossings, and signoff/pending (crossings) lists
what they gave.

Floorplan of the macro
----------------------

The two ota_core stand side by side in the middle of the macro, A1 on the left, with their select
rows facing down onto a wiring channel that runs along the macro's middle line. Channels 1 and 2
stand to the left of the OTAs, channel 1 above that line and channel 2 below it, and channels 3
and 4 to the right in the same way. Each tile's switch edge faces the wiring channel, with its
Cint plates at the end nearest the OTAs. A private Cint wire then runs from a select switch along
the channel to its tile, about 200 um at most (A2 to channel 1, A1 to channel 4), and passes under
the OTAs' own select rows but no other tile, with a grounded wire between the wires of two
channels. ota_core's single select row serves this, so it is not redrawn. The bias, the shared
drivers and the sequencer sit below the wiring channel between channels 2 and 4. With tiles of about 250 um
square the macro is about 0.8 by 0.5 mm.
