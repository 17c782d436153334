thaboost core_f0: the load tank's resonance on lna_core alone, tuning code 3 (param code)
* Figure (printed by benches/lib/core_f0.tcl from the files written here): f0_ghz, the frequency of the peak
* of |v(OUT)| for a 1 A AC current into OUT, i.e. of the impedance that the drain node presents. The tank:
* C_LF, the four load banks at code 3, M1's drain, and (extracted) the wiring, with the bench load coil
* (lcoil, VDDC to OUT) and the mixer input (mixer) on OUT, as in the rf bench. No figure unless M1 carries
* I(VDDC) >= 70 uA (the LNA's own floor, design review DR-2): a dead M1 would show another drain capacitance.
* Bias: the core sits in the whole LNA as the rf bench has it (netlist/thaboost.spice): the constant-gm loop
* with cgm_bias (R_B at trim code 8, its start-up) sets VG, gate_feed's C_C, R_G and C_M and the bench
* transformer drive G and S, and RFIN is terminated in the 50 ohm source. This configuration lists lna_core
* alone (drawn and extracted); the two schematic blocks around it come from their xschem netlists, made by
* `make netlist`, included here. So M1 sits at the LNA's own operating point at each corner and its drain
* capacitance is the LNA's; no ideal element stands in for a block.
.include ../build/xschem/cgm_bias.spice
.include ../build/xschem/gate_feed.spice
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer

* rails, tuning code {code} (3), trim code 8 (the untrimmed R_B), EN tied to VDDB (benches/drive.spice);
* `signoff sim ... --at code=N` runs another code while designing (the row runs code 3)
.include drive.spice
* the input at rest: the 50 ohm source
rs RFIN 0 50

* the probe: 1 A AC into OUT (no DC)
iprobe 0 OUT dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let icore = -i(vvddc)
echo "icore $&icore" > core_f0_op.txt
* 1 MHz steps over 1.8-3.2 GHz (every code at both MIM extremes lies inside)
ac lin 1401 1.8e9 3.2e9
wrdata core_f0_ac.txt v(out)
.endc
.end
