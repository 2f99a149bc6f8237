Charge that each switch opening leaves in the integrators, every channel
.include model_fixture.spice

* Capacitances in units of cap_mim_m3_1, which the model bench sets: each summing bus as it
* stands at 100 MHz, and each channel's K2 to K5 by their unit counts.
.param bus_bp=0 bus_lp=0
.param k2_1=0 k3_1=0 k4_1=0 k5_1=0 k2_2=0 k3_2=0 k4_2=0 k5_2=0
.param k2_3=0 k3_3=0 k4_3=0 k5_3=0 k2_4=0 k3_4=0 k4_4=0 k5_4=0

* summing buses, differential
bbus1 bus1 0 v = v(xcore.s1p)-v(xcore.s1n)
bbus2 bus2 0 v = v(xcore.s2p)-v(xcore.s2n)

* Charge on each channel's summing plates of K2 to K4 (q1) and of K5 (q2), each side and then
* differential, in unit capacitors times volts
bq1p_1 q1p_1 0 v = {k2_1}*(v(xcore.xch1.r1p)-v(xcore.xch1.k2n)) + {k3_1}*(v(xcore.xch1.r1p)-v(xcore.xch1.k3p)) + {k4_1}*(v(xcore.xch1.r1p)-v(xcore.xch1.k4n))
bq1n_1 q1n_1 0 v = {k2_1}*(v(xcore.xch1.r1n)-v(xcore.xch1.k2p)) + {k3_1}*(v(xcore.xch1.r1n)-v(xcore.xch1.k3n)) + {k4_1}*(v(xcore.xch1.r1n)-v(xcore.xch1.k4p))
bq1_1 q1_1 0 v = v(q1p_1)-v(q1n_1)
bq2_1 q2_1 0 v = {k5_1}*(v(xcore.xch1.r2p)-v(xcore.xch1.k5p)-v(xcore.xch1.r2n)+v(xcore.xch1.k5n))
bq1p_2 q1p_2 0 v = {k2_2}*(v(xcore.xch2.r1p)-v(xcore.xch2.k2n)) + {k3_2}*(v(xcore.xch2.r1p)-v(xcore.xch2.k3p)) + {k4_2}*(v(xcore.xch2.r1p)-v(xcore.xch2.k4n))
bq1n_2 q1n_2 0 v = {k2_2}*(v(xcore.xch2.r1n)-v(xcore.xch2.k2p)) + {k3_2}*(v(xcore.xch2.r1n)-v(xcore.xch2.k3n)) + {k4_2}*(v(xcore.xch2.r1n)-v(xcore.xch2.k4p))
bq1_2 q1_2 0 v = v(q1p_2)-v(q1n_2)
bq2_2 q2_2 0 v = {k5_2}*(v(xcore.xch2.r2p)-v(xcore.xch2.k5p)-v(xcore.xch2.r2n)+v(xcore.xch2.k5n))
bq1p_3 q1p_3 0 v = {k2_3}*(v(xcore.xch3.r1p)-v(xcore.xch3.k2n)) + {k3_3}*(v(xcore.xch3.r1p)-v(xcore.xch3.k3p)) + {k4_3}*(v(xcore.xch3.r1p)-v(xcore.xch3.k4n))
bq1n_3 q1n_3 0 v = {k2_3}*(v(xcore.xch3.r1n)-v(xcore.xch3.k2p)) + {k3_3}*(v(xcore.xch3.r1n)-v(xcore.xch3.k3n)) + {k4_3}*(v(xcore.xch3.r1n)-v(xcore.xch3.k4p))
bq1_3 q1_3 0 v = v(q1p_3)-v(q1n_3)
bq2_3 q2_3 0 v = {k5_3}*(v(xcore.xch3.r2p)-v(xcore.xch3.k5p)-v(xcore.xch3.r2n)+v(xcore.xch3.k5n))
bq1p_4 q1p_4 0 v = {k2_4}*(v(xcore.xch4.r1p)-v(xcore.xch4.k2n)) + {k3_4}*(v(xcore.xch4.r1p)-v(xcore.xch4.k3p)) + {k4_4}*(v(xcore.xch4.r1p)-v(xcore.xch4.k4n))
bq1n_4 q1n_4 0 v = {k2_4}*(v(xcore.xch4.r1n)-v(xcore.xch4.k2p)) + {k3_4}*(v(xcore.xch4.r1n)-v(xcore.xch4.k3n)) + {k4_4}*(v(xcore.xch4.r1n)-v(xcore.xch4.k4p))
bq1_4 q1_4 0 v = v(q1p_4)-v(q1n_4)
bq2_4 q2_4 0 v = {k5_4}*(v(xcore.xch4.r2p)-v(xcore.xch4.k5p)-v(xcore.xch4.r2n)+v(xcore.xch4.k5n))

* Charge that each opening moves into a state, the summing side opening first. A1's bus at
* the reset's end; its K plates when phase 1 ends, which return with the charge that phase 2
* leaves on them; its bus when the selects open. A2's bus at the reset's end and, with the K5
* plates, when phase 2 and the selects end; the K5 plates when phase 1 ends. In the band the
* bus charges of the reset and of the selects cancel, so the K plates' charge in phase 2 is also
* written alone (band_bp, band_lp).
breset_bp reset_bp 0 v = {bus_bp}*v(bus1)
breset_lp reset_lp 0 v = {bus_lp}*v(bus2)
bphase1_bp_1 phase1_bp_1 0 v = -v(q1_1)
bphase1_lp_1 phase1_lp_1 0 v = v(q2_1)
bphase2_bp_1 phase2_bp_1 0 v = v(q1_1) - {bus_bp}*v(bus1)
bphase2_lp_1 phase2_lp_1 0 v = -{bus_lp}*v(bus2) - v(q2_1)
bband_bp_1 band_bp_1 0 v = v(q1_1)
bband_lp_1 band_lp_1 0 v = -v(q2_1)
bphase1_bp_2 phase1_bp_2 0 v = -v(q1_2)
bphase1_lp_2 phase1_lp_2 0 v = v(q2_2)
bphase2_bp_2 phase2_bp_2 0 v = v(q1_2) - {bus_bp}*v(bus1)
bphase2_lp_2 phase2_lp_2 0 v = -{bus_lp}*v(bus2) - v(q2_2)
bband_bp_2 band_bp_2 0 v = v(q1_2)
bband_lp_2 band_lp_2 0 v = -v(q2_2)
bphase1_bp_3 phase1_bp_3 0 v = -v(q1_3)
bphase1_lp_3 phase1_lp_3 0 v = v(q2_3)
bphase2_bp_3 phase2_bp_3 0 v = v(q1_3) - {bus_bp}*v(bus1)
bphase2_lp_3 phase2_lp_3 0 v = -{bus_lp}*v(bus2) - v(q2_3)
bband_bp_3 band_bp_3 0 v = v(q1_3)
bband_lp_3 band_lp_3 0 v = -v(q2_3)
bphase1_bp_4 phase1_bp_4 0 v = -v(q1_4)
bphase1_lp_4 phase1_lp_4 0 v = v(q2_4)
bphase2_bp_4 phase2_bp_4 0 v = v(q1_4) - {bus_bp}*v(bus1)
bphase2_lp_4 phase2_lp_4 0 v = -{bus_lp}*v(bus2) - v(q2_4)
bband_bp_4 band_bp_4 0 v = v(q1_4)
bband_lp_4 band_lp_4 0 v = -v(q2_4)

.control
set wr_singlescale
set wr_vecnames

* Write the density of each charge in the state just before its switch opens. The bias also has
* a state with no current, so vcm is written at each state's operating point.
echo "model_noise: both OTAs in reset"
alter @vchan1[dc] = 0
alter @vphase1[dc] = 0
alter @vreset[dc] = 1
op
print v(xcore.vcm) > model_noise_points.txt
noise v(reset_bp) vdrive dec 20 100 10g
setplot previous
wrdata model_noise_reset_bp.txt onoise_spectrum
noise v(reset_lp) vdrive dec 20 100 10g
setplot previous
wrdata model_noise_reset_lp.txt onoise_spectrum
alter @vreset[dc] = 0

foreach channel 1 2 3 4
  echo "model_noise: channel $channel in phase 1 and phase 2"
  alter @vchan{$channel}[dc] = 1
  alter @vphase1[dc] = 1
  op
  print v(xcore.vcm) >> model_noise_points.txt
  noise v(phase1_bp_{$channel}) vdrive dec 20 100 10g
  setplot previous
  wrdata model_noise_phase1_bp_{$channel}.txt onoise_spectrum
  noise v(phase1_lp_{$channel}) vdrive dec 20 100 10g
  setplot previous
  wrdata model_noise_phase1_lp_{$channel}.txt onoise_spectrum
  alter @vphase1[dc] = 0
  alter @vphase2[dc] = 1
  op
  print v(xcore.vcm) >> model_noise_points.txt
  noise v(phase2_bp_{$channel}) vdrive dec 20 100 10g
  setplot previous
  wrdata model_noise_phase2_bp_{$channel}.txt onoise_spectrum
  noise v(phase2_lp_{$channel}) vdrive dec 20 100 10g
  setplot previous
  wrdata model_noise_phase2_lp_{$channel}.txt onoise_spectrum
  noise v(band_bp_{$channel}) vdrive dec 20 500 10k
  setplot previous
  wrdata model_noise_band_bp_{$channel}.txt onoise_spectrum
  noise v(band_lp_{$channel}) vdrive dec 20 500 10k
  setplot previous
  wrdata model_noise_band_lp_{$channel}.txt onoise_spectrum
  alter @vphase2[dc] = 0
  alter @vchan{$channel}[dc] = 0
end
.endc
