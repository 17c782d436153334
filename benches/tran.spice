thaboost tran: the whole LNA from a supply ramp, a -40 dBm 2.44 GHz tone through 50 ohm, tuning code 3, trim code {trim} (8)
* Figure (benches/lib/post.tcl tran): gain_db = 20 log of the 2.44 GHz Fourier amplitudes of v(OUT) over
* v(RFIN) over the last 40 periods (16.4 ns), refused if it moves by more than 0.2 dB from the 40 before.
* Rails ramp in 0.2 us; the run ends 0.8 us later. At slow the gain is still rising 0.4 us after the ramp (the
* bias settling from the start-up, a time constant of about 60 ns): a hand run of this deck to 1.2 us read 10.129
* dB over the window ending at 0.6 us, 10.299 at 0.8 us, 10.3068 at 1.0 us and 10.3072 at 1.2 us. A gain still
* moving fast shows as a difference of the two windows and voids the figure; a slow drift does not. The step is held at 1/100 of a period: with the gear
* integration the configuration sets, a 1/40 step read the gain 0.5 dB high on a stand-in of the core (1/80:
* +0.1 dB, 1/160: -0.03 dB against the .ac gain plus the tone's +0.08 dB of expansion). The cost goes with the
* number of steps: 244k here against 488k for the earlier schedule (a 1 us ramp, 2 us in all), which read
* 13.445 / 10.311 / 13.522 dB at tt / slow / fast in the CI run of cb66294 (doc/failures.md item 68). Only the
* last 85 periods are written.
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
* 4.098 ps = 1/100 period; output from 1.0 us less 85 periods
tran 4.098p 1.0u 0.965u 4.098p
wrdata tran_tran.txt v(out) v(rfin)
.endc
.end
