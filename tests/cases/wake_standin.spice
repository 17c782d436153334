wake bench on a known answer: a stand-in thaboost whose rail currents follow EN through a first-order lag
* tests/wake.tcl appends benches/wake.spice itself (its schedule, reference run and .control; the .include of
* the top and of the passives left out, drive.spice kept) to these lines, so the bench's own deck runs on a
* known circuit. The stand-in has the top's ports:
*   EN is read against half of VDDB (x0 = 1 above, 0 below), then lagged by tau = 200 kohm x 1 pF = 0.2 us (x);
*   I(VDDC) = 168 uA x (1 + 1e-4 t/us) x + 5 nA, I(VDDB) = 40 uA x + 30 nA (t: the run's own time).
* The corner here: 27 C, VDDB 1.20 V, VDDC 0.30 V (what signoff's header would set). Known answers:
*   wake_us = tau ln 20 = 0.59915 us (each wake: x rises from 0 after 10 us off);
*   standby_ua = 0.030 + 0.005 = 0.035 uA (both rails, x under 1e-17 in the read windows);
*   the wakes are read at 30.8, 60.8, 90.8 us (20 us on, 10 us off from 11 us, read 0.2 us before the fall) and
*   the reference at 26 us (tend + 25 us), so the levels read 100 ((1 + 1e-4 k)/(1 + 26e-4) - 1) for k = 30.8,
*   60.8, 90.8: +0.0479, +0.3471, +0.6463 %; the worst is +0.6463.
.temp 27
.param vdd=1.2
.param vcore=0.3
.subckt thaboost RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
cen EN VSS 10f
bx0 x0 VSS v = v(EN) > 0.5*v(VDDB) ? 1 : 0
rlag x0 x 200k
clag x VSS 1p
bcore VDDC VSS i = 168u*(1 + 1e-4*time*1e6)*v(x) + 5n
bbias VDDB VSS i = 40u*v(x) + 30n
rout OUT VSS 1k
rin RFIN VSS 1k
.ends
.subckt mixer IN G0
rmix IN G0 10k
.ends
