thaboost stab: Rollett K, mu and Delta from 0.1 to 10 GHz, RFIN to OUT, tuning code 3, trim code {trim} (4)
* Figures (benches/lib/post.tcl stab): kmin (least K) and f_kmin_ghz only where max |Delta| < 1;
* mu_min (Edwards-Sinsky), delta_max; none unless I(VDDC) >= 70 uA with the ports' biases in place (DR-2).
* No mixer model: the bare drain is the harder case. An ngspice port is a source at its dc value behind
* z0, so port 2 sits at {vcore} (at dc 0 it would pull milliamps through OUT and move the bias).
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T2 T1 T0 0 thaboost

vvddb VDDB 0 dc {vdd}
vvddc VDDC 0 dc {vcore}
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

* ports: 50 ohm each; port 1 at dc 0 (RFIN is a DC short through the primary), port 2 at the rail's dc
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 OUT 0 dc {vcore} ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
* operating point with both ports at their dc values: the one the S-parameters are taken at
op
let icore = -i(vvddc)
echo "icore $&icore" > stab_op.txt
* 10 MHz steps from 0.1 to 10 GHz
sp lin 991 1e8 1e10
wrdata stab_sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
