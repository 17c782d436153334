thaboost trim switch: R_on of one rb_trim switch (sg13_lv_nmos W 80u L 0.13u ng 8) at slow, and its leakage off
* A hand deck, not a sign-off bench: the operating point of the switch alone at the slow corner (ss, -20 C)
* with its gate at the lowest VDDB, 1.08 V, its drain 10 mV above its source, the source at 0 and at 60 mV (the
* highest tap of R_B, V(NR) is about 63 mV). Prints ron0 and ron60 in ohm; the design asks for the switches in
* series (at most six, codes 0-7) to stay under about 1 % of R_B (8.05 kohm at code 7).
* Run from build/technique (`make technique` prepares its .spiceinit), with PDK=ihp-sg13g2:
*   ngspice -b ../../runs/trim_switch_ron.spice
* Last run (ngspice-45, schematic device): ron0 = 8.63 ohm, ron60 = 9.94 ohm (W 40u ng 4, the earlier size:
* 17.3 and 19.9 ohm). At tt 27 C, 1.20 V the same deck with mos_tt reads 7.50 and 8.15 ohm; off, at ff 85 C,
* gate at 0 and 60 mV across, 62 nA (rb_trim.sch).
.lib cornerMOSlv.lib mos_ss
.temp -20
vg g 0 1.08
vd d s 0.01
vs s 0 0
xm d g s 0 sg13_lv_nmos w=80u l=0.13u ng=8 m=1
.control
op
let ron0 = 0.01/(-i(vd))
echo "ron0 = $&ron0"
alter vs dc = 0.06
op
let ron60 = 0.01/(-i(vd))
echo "ron60 = $&ron60"
.endc
.end
