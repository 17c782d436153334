thaboost trim switch: R_on of one cgm_bias trim switch (MT2, MT1, MT0: sg13_lv_nmos W 40u L 0.13u ng 4) at slow
* A hand deck, not a sign-off bench: the operating point of the switch alone at the slow corner (ss, -20 C)
* with its gate at the lowest VDDB, 1.08 V, and the 20 mV and 60 mV that a tap of R_B can reach (V(NR) is
* 51-63 mV). Prints ron (20 mV) and ron60 (60 mV) in ohm; the design asks for under 1 % of R_B (79 ohm).
* Run from build/technique (`make technique` prepares its .spiceinit), with PDK=ihp-sg13g2:
*   ngspice -b ../../runs/trim_switch_ron.spice
* Last run (ngspice-45, schematic device): ron = 17.48 ohm, ron60 = 18.61 ohm; W 10u gives 79.7 ohm.
.lib cornerMOSlv.lib mos_ss
.temp -20
vg g 0 1.08
vd d 0 0.02
xm d g 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
.control
op
let ron = 0.02/(-i(vd))
echo "ron = $&ron"
alter vd dc = 0.06
op
let ron60 = 0.06/(-i(vd))
echo "ron60 = $&ron60"
.endc
.end
