thaboost ic_rf: gain and S11 at 2.44 GHz of the drawn chip as one extracted cell, tuning code {code} (3), trim code {trim} (8)
* The assembly's own row (signoff/thaboost_ic.toml): thaboost_ic extracted whole (the three drawn cells and the
* straps between them, from layout/thaboost_ic.tcl) with the bench transformer, load coil and mixer load, driven
* as the rf bench drives the IP. A strap drawn to the wrong port, or one left out, shows here: a bias strap as a
* dead bias (no figure under 70 uA of I(VDDC), design review DR-2), the gate or input strap as lost gain.
* Figures (benches/lib/post.tcl ic): gain_db = 20 log |v(OUT)/v(RFIN)|, s11_db from Zin = v(RFIN)/i(RFIN)
* against 50 ohm, f0_ghz, s11_min_ghz, s11_lo_ghz, s11_hi_ghz, as the rf bench (benches/rf.spice) prints them.
.include passives.spice

* the bench's top around the chip alone (netlist/thaboost.spice has the chip as its cells with estimated wires)
.subckt thaboost_drawn RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
xtr   RFIN S VSS xfmr lp=2.5n
xll   VDDC OUT lcoil
xic   RFIN OUT S VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS thaboost_ic
.ends thaboost_drawn

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost_drawn
xmix OUT 0 mixer

* rails behind their supply leads, tuning code, trim code and EN (benches/drive.spice)
.include drive.spice

vs EMF 0 dc 0 ac 1
rs EMF RFIN 50 noisy=0

* operating point: gmin stepping first (noopiter), as the rf bench (doc/failures.md item 64)
.option sparse noopiter
.control
set wr_singlescale
set wr_vecnames
op
let icore = -i(vvddc)
echo "icore $&icore" > rf_op.txt
* 1 MHz steps, 2.44 GHz on the grid
ac lin 3001 1e9 4e9
wrdata rf_ac.txt v(out) v(rfin) i(vs)
.endc
.end
