thaboost gm: bias trim search at 27 C and 1.20 / 0.30 V, then M1's transconductance at the corner, tuning code 3
* What is picked (architecture section 5a, design review R-14): trim_code, the code whose I(VDDC) at rest at 27 C
* and 1.20 / 0.30 V is nearest the target itrim below (a tie goes to the lower code). G, S and VG are inner nets
* that no tester reaches; I(VDDC) is a pin quantity, and gm/Id at 27 C varies only about 20.0-20.6 /V over the
* corners, so the current trims gm. Production test, once, at 27 C and 1.20 / 0.30 V with the real transformer
* on RFIN (its secondary's DC resistance sets the bias, design review R-11): read the supply current of VDDC at
* each of the 16 codes after it settles, keep the code nearest itrim, and hold it over temperature and supply.
* Figures (benches/lib/post.tcl gm): trim_code; gm_ms, gm at the corner's own temperature and rails with that
* code; gm_untrimmed_ms, the same at code 8; id_ua, I(VDDC) at rest with the chosen code at the corner;
* id27_cK_ua, the search's current at code K (K = 0..15: the table picked from); trim_target_ua, itrim as read;
* gm27_cK_ms, the search's gm at code K; from that table the trim's reach: trim_lo_pct (code 0 against code 8),
* trim_hi_pct (code 15 against code 8), trim_step_max_pct and trim_step_min_pct (the largest and smallest step
* between adjacent codes, in percent of the lower code's gm).
* One ngspice run, so one mismatch sample (alterparam and reset keep it): two transients of the same shape.
*   search: vdd = 1.20, vcore = 0.30 (alterparam), temperature 27 C (option temp, set after the reset);
*   corner: the corner's own rails (saved before any alterparam) and temperature (the netlist's, restored by reset).
* Each transient ramps the rails in 1 us and rests at code 0 (the first steps at 11 us: the start-up row's 10 us
* after the ramp); then the trim code steps through all 16 codes in Gray order 0 1 3 2 6 7 5 4 12 13 15 14 10 11
* 9 8, one bit at a step, so no code is read in passing on an edge (pulses on T3 T2 T1 T0 at VDDB level, behind
* 1 kohm as a logic driver), one window of tw = 2.5 us a code: the code changes, the bias settles for tset = 1 us, then
* +step, -step and 0 on the gate line, tlev = 0.5 us a level. After a code step I(VDDC) settles with a time
* constant of about 60 ns at tt (hand read of this bench's waveform with the earlier three-bit chain); with the
* four-bit chain it is within 0.001 % of its settled value 0.4 us after every one of the 15 code steps (the
* search's I(VDDC) at fast, nominal, read against its value just before the first gate step; 4 -> 12 the slowest).
* gm, electrical and with no device name, so it runs on the extracted core too (design review DR-4): a
* +-0.15 uA current step injected into the top's gate net G (through R_G ~38 kohm and VG's own impedance it
* moves G by about +-3 to +-7 mV; the post script refuses a step outside +-1 to +-10 mV); gm = dI(VDDC) /
* d(V(G) - V(S)), central difference (meas::gm_central, the last quarter of each level, a linear drift removed
* between the rest levels before and after; the post refuses a bias that drifts by more than 2 % in a window).
* The current is read at the VDDC board source (the mixer is DC-blocked, so I(VDDC) is M1's, DR-6), as a tester
* reads it: the search's I(VDDC) at rest is the mean over the last 0.12 us of each code's settling, before the
* gate steps (meas::gm_central's i0).
* The post script finds each code's window from the code read back on the pins (not from this schedule; a bit
* reads 1 above half of VDDB, and every bit reads 0 while VDDB is under 0.1 V, so that a pin's leakage at the
* ramp's start is not read as a code), and
* checks from the recorded rails and a bench thermometer (a 1 kohm resistor, TC1 1e-3/K, fed 1 mA: outside
* the IP) that the search ran at 1.20 / 0.30 V and 27 C and the corner at its own rails and temperature.
* Measuring every code at the corner (15 windows more than the chosen code alone) gives the same figure as a
* run at the chosen code alone: the code is static and each window settles before it is read (the drift check).
* Cost: two transients of 50 us; about 24 s a sample on one core (signoff sim gm --samples 30, lna_core extracted,
* the RF card on M1: 12 min for 30 samples).
* tests/run.tcl runs this deck (its .include lines left out, itrim replaced) on the stand-in of
* tests/cases/gm_vccs.spice, a known VCCS whose gm and current depend on the code, VDDB and the temperature.
.include ../netlist/thaboost.spice
.include passives.spice

* the schedule (seconds): settling after a code change, level length, window, first window's start
.param tset=1u tlev=0.5u
.param tc0={11u - tset}
.param tstop={tc0 + 16*tw}
.csparam tstop_c={tstop}
* the trim's target: the typical part's I(VDDC) at code 8, tt, 27 C, 1.20 / 0.30 V: 164.99 uA, the search's
* id at code 8 of `signoff sim signoff/thaboost.toml gm --corner tt --samples 0` on commit 4ebfa06 (every cell
* drawn and extracted, capacitance only). With cgm_bias from its schematic it read 165.77 uA (commit 01fa223):
* the drawn R_B is 0.46 % higher (its three-bar RBT's two more heads)
.param itrim=164.99u
.csparam itrim_c={itrim}
* the corner's rails, copied before any alterparam (a .csparam is evaluated again at each reset)
.csparam vdd_c={vdd}
.csparam vcore_c={vcore}

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer

* rails ramp from 0 in 1 us, tuning code 3, EN tied to VDDB; the trim code steps through its 16 codes in Gray
* order 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 (benches/drive.spice, tsearch = 1: bit k of window w is bit k of
* w xor w/2, one bit at a step, 20 ns edges, VDDB level through 1 kohm). With binary order two or more bits
* cross at once at some steps, and a time point between their crossings reads another code (3 -> 4 read 6
* for one point in a sample at fast, schematic, two-instance replica): the post refuses a code seen twice.
.include drive.spice
.param ramp=1 tsearch=1 tw={tset + 3*tlev} tcode0={tc0}
* the input at rest: 50 ohm source, no signal
rs RFIN 0 50

* gate-line stimulus in every window from tc0: rest for tset, +0.15 uA, -0.15 uA, rest (20 ns edges), as two
* pulse trains of period tw: ideal current sources (no load on G at rest) and an ammeter that records their sum
iinp 0 inj pulse(0 0.15u {tc0 + tset} 20n 20n {tlev - 20n} {tw})
iinm 0 inj pulse(0 -0.15u {tc0 + tset + tlev} 20n 20n {tlev - 20n} {tw})
vam inj xdut.xic.G dc 0

* bench thermometer (not part of the IP): 1 mA into 1 kohm with TC1 1e-3/K about tnom 27 C, so
* V(th) = 1 V + 1 mV/K (T - 27 C)
ith 0 th dc 1m
rth th 0 1k tc1=1e-3

.control
set wr_singlescale
set wr_vecnames
let vdd_save = vdd_c
let vcore_save = vcore_c
echo "vdd $&vdd_save" > gm_par.txt
echo "vcore $&vcore_save" >> gm_par.txt
let itrim_save = itrim_c
echo "itrim $&itrim_save" >> gm_par.txt
save i(vvddc) i(vam) xdut.xic.G xdut.S VDDB VDDC T3 T2 T1 T0 th
* the trim search: production test at 27 C and nominal rails
alterparam vdd=1.2
alterparam vcore=0.3
reset
option temp=27
tran 5n $&tstop_c 0 25n
let istim = i(vam)
let icore = -i(vvddc)
let vgs = v(xdut.xic.G) - v(xdut.S)
let code = (v(VDDB) gt 0.1)*(8*(v(T3) gt 0.5*v(VDDB)) + 4*(v(T2) gt 0.5*v(VDDB)) + 2*(v(T1) gt 0.5*v(VDDB)) + (v(T0) gt 0.5*v(VDDB)))
let vddb = v(VDDB)
let vddc = v(VDDC)
let tempc = 27 + (v(th) - 1)/1e-3
wrdata gm_search.txt istim icore vgs code vddb vddc tempc
* the corner: its own rails again, its own temperature (reset restores the netlist's)
alterparam vdd=$&vdd_save
alterparam vcore=$&vcore_save
reset
tran 5n $&tstop_c 0 25n
let istim = i(vam)
let icore = -i(vvddc)
let vgs = v(xdut.xic.G) - v(xdut.S)
let code = (v(VDDB) gt 0.1)*(8*(v(T3) gt 0.5*v(VDDB)) + 4*(v(T2) gt 0.5*v(VDDB)) + 2*(v(T1) gt 0.5*v(VDDB)) + (v(T0) gt 0.5*v(VDDB)))
let vddb = v(VDDB)
let vddc = v(VDDC)
let tempc = 27 + (v(th) - 1)/1e-3
wrdata gm_corner.txt istim icore vgs code vddb vddc tempc
.endc
.end
