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
