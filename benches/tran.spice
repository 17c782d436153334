thaboost tran: the whole LNA from a supply ramp, a -40 dBm 2.44 GHz tone through 50 ohm, tuning code 3, trim code {trim} (4)
* Figure (benches/lib/post.tcl tran): gain_db = 20 log of the 2.44 GHz Fourier amplitudes of v(OUT) over
* v(RFIN) over the last 40 periods (16.4 ns), refused if it moves by more than 0.2 dB from the 40 before.
* Rails ramp in 1 us; the run ends 1 us later: R_G C_C (~30-40 ns) many times over, and the bias must have
* settled by then (budget 2 us, architecture section 5; the first cells settle within nanoseconds of the ramp
* at tt). A gain still moving shows as a difference of the two windows and voids the figure. The step is held at 1/100 of a period: with the gear integration the configuration sets, a
* 1/40 step read the gain 0.5 dB high on a stand-in of the core (1/80: +0.1 dB, 1/160: -0.03 dB against the
* .ac gain plus the tone's +0.08 dB of expansion). Only the last 80 periods are written.
* tests/cases/fourier_rc.spice reads a known gain through the same measurement.
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T2 T1 T0 0 thaboost
xmix OUT 0 mixer

vvddb VDDB 0 pwl(0 0 1u {vdd})
vvddc VDDC 0 pwl(0 0 1u {vcore})
* tuning code 3 (B2 B1 B0 = 0 1 1) at VDDB level, through a logic driver's ~1 kohm
rb2 B2 0 1k
rb1 VDDB B1 1k
rb0 VDDB B0 1k
* bias trim code {trim} (T2 T1 T0, code 4 = untrimmed R_B) at VDDB level, each bit through a logic
* driver's ~1 kohm; a run may set trim = 0..7 (e.g. signoff's --at trim=0); bit k is floor(trim/2^k) mod 2
.param trim=4
et2 nt2 0 VDDB 0 {floor(trim/4)}
et1 nt1 0 VDDB 0 {floor(trim/2) - 2*floor(trim/4)}
et0 nt0 0 VDDB 0 {trim - 2*floor(trim/2)}
rt2 nt2 T2 1k
rt1 nt1 T1 1k
rt0 nt0 T0 1k

* -40 dBm available into 50 ohm: 6.3 mV EMF amplitude behind 50 ohm
vs EMF 0 dc 0 sin(0 6.3m 2.44e9)
rs EMF RFIN 50

.control
set wr_singlescale
set wr_vecnames
save v(out) v(rfin)
* 4.098 ps = 1/100 period; output from 2 us less 85 periods
tran 4.098p 2u 1.965u 4.098p
wrdata tran_tran.txt v(out) v(rfin)
.endc
.end
