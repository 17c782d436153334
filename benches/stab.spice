thaboost stab: Rollett K, mu and Delta from 0.1 to 10 GHz, RFIN to OUT, tuning code 3, trim code {trim} (8)
* Figures (benches/lib/post.tcl stab): kmin (least K) and f_kmin_ghz only where max |Delta| < 1;
* mu_min (Edwards-Sinsky) and f_mu_min_ghz, delta_max, k_ge1_to_ghz (K >= 1 from 0.1 GHz up to there: the sweep's
* end when it never falls under); none unless I(VDDC) >= 70 uA with the ports' biases in place (DR-2).
* No mixer model: the bare drain is the harder case. An ngspice port is a source at its dc value behind
* z0, so port 2 sits at {vcore} (at dc 0 it would pull milliamps through OUT and move the bias).
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost

* rails, tuning code, trim code and EN (benches/drive.spice: code 3, trim code 8, EN tied to VDDB)
.include drive.spice

* ports: 50 ohm each; port 1 at dc 0 (RFIN is a DC short through the primary), port 2 at the rail's dc
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 OUT 0 dc {vcore} ac 0 portnum 2 z0 50

.param fstop=10e9
.csparam fstop_c={fstop}
.csparam npts={floor((fstop - 1e8)/1e7 + 0.5) + 1}
* operating point: gmin stepping first (noopiter). M1's RF card (pspnqs103va, five NQS points a finger) can
* take ngspice's plain Newton from zero to NaN at every node, and the later methods start from there: the stab
* bench at slow did (doc/failures.md item 64). The solution is the same; I(VDDC) is still checked (DR-2).
.option noopiter
.control
set wr_singlescale
set wr_vecnames
* operating point with both ports at their dc values: the one the S-parameters are taken at
op
let icore = -i(vvddc)
echo "icore $&icore" > stab_op.txt
* 10 MHz steps from 0.1 GHz to {fstop} (10 GHz, the row's range; a recorded run may go further)
sp lin $&npts 1e8 $&fstop_c
wrdata stab_sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
