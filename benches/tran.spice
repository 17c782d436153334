thaboost tran: the whole LNA from a supply ramp, a -40 dBm 2.44 GHz tone through 50 ohm, tuning code 3, trim code {trim} (8)
* Figure (benches/lib/post.tcl tran): gain_db = 20 log of the 2.44 GHz Fourier amplitudes of v(OUT) over
* v(RFIN) over the last 40 periods (16.4 ns), refused if it moves by more than 0.2 dB from the 40 before.
* Two parts, one run. The rails come up from 0 with a 50 ns soft start (benches/drive.spice, soft = 1) in
* ngspice's transient operating point (optran: no Newton start, no gmin or source stepping), 1.0 us at up to
* 1 ns a step; the tone then starts from the state the ramp left, and the transient runs 60 ns at 1/100 of a
* period. At slow the bias settles with a time constant of about 60 ns: 0.6 us of ramp read 10.2495 dB there
* against 10.2824 after 1.0 us. The step is held at 1/100 of a period: with the gear integration the
* configuration sets, a 1/40 step read the gain 0.5 dB high on a stand-in of the core (1/80: +0.1 dB, 1/160:
* -0.03 dB against the .ac gain plus the tone's +0.08 dB of expansion). 15k steps here against 244k for a
* single transient of 1.0 us at that step with the tone from the start (doc/failures.md items 68, 71), which
* read 13.421 / 10.283 / 13.494 dB at tt / slow / fast in CI of da554ab; this deck read 13.4202 / 10.2824 /
* 13.4953 dB (`signoff sim` at each corner, three at a time, every cell extracted with capacitance only, 135-146 s
* each). With VDDB held at 0 (a dead bias) the tt deck read -20.54 dB (hand run), so no dead circuit meets the
* row's 8 dB. Only the last 85 periods are written.
* tests/cases/fourier_rc.spice reads a known gain through the same measurement.
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer

* rails, tuning code, trim code and EN (benches/drive.spice: code 3, trim code 8, EN tied to VDDB)
.include drive.spice
.param soft=1 tsoft=50n

* -40 dBm available into 50 ohm: 6.3 mV EMF amplitude behind 50 ohm
vs EMF 0 dc 0 sin(0 6.3m 2.44e9)
rs EMF RFIN 50

.control
set wr_singlescale
set wr_vecnames
save v(out) v(rfin)
* the ramp: 1.0 us of transient operating point, steps up to 1 ns
optran 0 0 0 1n 1u 0
* the tone: 4.098 ps = 1/100 period; output from 60 ns less 85 periods
tran 4.098p 60n 25.16n 4.098p
wrdata tran_tran.txt v(out) v(rfin)
.endc
.end
