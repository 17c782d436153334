* thaboost: the bench's top, the IP with the bench transformer and load coil
* Vgs = (1 + T) Vin with T = k n = 2: Gm = 3 gm, Zin = 1/(6 gm), 50 ohm at gm = 3.33 mS
* what is on the chip: netlist/thaboost_ic.spice (found beside this file)
.include thaboost_ic.spice
.subckt thaboost RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
* input transformer 1:2.5, k 0.8, secondary in antiphase; Lp 2.5 nH is the match's main knob
xtr   RFIN S VSS xfmr lp=2.5n
* load coil 3.5 nH, Q 11.5, from the core rail to the drain
xll   VDDC OUT lcoil
* the chip, with the wiring between its cells
xic   RFIN OUT S VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS thaboost_ic_wired
.ends thaboost
