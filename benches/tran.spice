thaboost tran: the whole LNA from a supply ramp, a -40 dBm 2.44 GHz tone through 50 ohm, tuning code 3, trim code {trim} (8)
* Figure (benches/lib/post.tcl tran): gain_db = 20 log of the 2.44 GHz Fourier amplitudes of v(OUT) over
* v(RFIN) over the last 40 periods (16.4 ns), refused if it moves by more than 0.2 dB from the 40 before.
* Rails ramp in 0.2 us; the run ends 0.4 us later: R_G C_C (~30-40 ns) many times over, and the bias settles
* within 0.25 us of a 1 us ramp's end at every corner (the startup bench). A gain still moving shows as a
* difference of the two windows and voids the figure. The step is held at 1/100 of a period: with the gear
* integration the configuration sets, a 1/40 step read the gain 0.5 dB high on a stand-in of the core (1/80:
* +0.1 dB, 1/160: -0.03 dB against the .ac gain plus the tone's +0.08 dB of expansion). The cost goes with the
* number of steps: 146k here against 488k for the earlier schedule (a 1 us ramp, 2 us in all), which read
* 13.445 dB at tt in the CI run of cb66294 where this one reads 13.443 dB (hand run, extracted core; the slow and
* fast corners in doc/failures.md). Only the last 85 periods are written.
* tests/cases/fourier_rc.spice reads a known gain through the same measurement.
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer

* rails, tuning code, trim code and EN (benches/drive.spice: code 3, trim code 8, EN tied to VDDB)
.include drive.spice
.param ramp=1 tramp=0.2u

* -40 dBm available into 50 ohm: 6.3 mV EMF amplitude behind 50 ohm
vs EMF 0 dc 0 sin(0 6.3m 2.44e9)
rs EMF RFIN 50

.control
set wr_singlescale
set wr_vecnames
save v(out) v(rfin)
* 4.098 ps = 1/100 period; output from 0.6 us less 85 periods
tran 4.098p 0.6u 0.565u 4.098p
wrdata tran_tran.txt v(out) v(rfin)
.endc
.end
