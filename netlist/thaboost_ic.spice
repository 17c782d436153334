* thaboost_ic: what is on the chip
* The three drawn cells and the wires between them. Ports: the pins of the IP (architecture section 1) and S,
* the transformer secondary's hot end (the transformer and the load coil are off the chip: netlist/thaboost.spice).
*
* thaboost_ic        the chip's devices: the three cells and their connections, which the assembly's LVS compares
*                    (signoff/thaboost_ic.toml); a capacitor here would be an ideal element that no layout can match
* thaboost_ic_wired  the chip as the benches simulate it: the same three cells with the wiring between them
*                    (capacitance to VSS of the assembly's straps); tests/run.tcl holds its cells equal to
*                    thaboost_ic's
.subckt thaboost_ic RFIN OUT S VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
* C_C RFIN to gate, R_G bias line to gate, C_M input shunt
xfeed RFIN G VG VSS gate_feed
* R_B (trimmed by T3 T2 T1 T0), the start-up and the power-down of the constant-gm loop
xbias VDDB VSS NR PB NN VG EN T3 T2 T1 T0 cgm_bias
* M1, the loop's matched devices and replica, both tuning banks, VDDC's decoupling
xcore OUT G S VG VDDC VDDB NR PB NN B2 B1 B0 VSS lna_core
.ends thaboost_ic

.subckt thaboost_ic_wired RFIN OUT S VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
xfeed RFIN G VG VSS gate_feed
xbias VDDB VSS NR PB NN VG EN T3 T2 T1 T0 cgm_bias
xcore OUT G S VG VDDC VDDB NR PB NN B2 B1 B0 VSS lna_core
* estimated wires between the blocks (wire estimate: ~0.1 fF/um of metal 3-5, lengths from the floor plan)
* RFIN pad to primary and C_C: 150 um
cw_rfin RFIN VSS 15f
* VG from the core's replica to R_G: 100 um, and on to cgm_bias's power-down pull-down: 50 um
cw_vg VG VSS 15f
* NR, PB, NN between the core's matched devices and cgm_bias: 50 um each
cw_nr NR VSS 5f
cw_pb PB VSS 5f
cw_nn NN VSS 5f
.ends thaboost_ic_wired
