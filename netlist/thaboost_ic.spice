* thaboost_ic: what is on the chip
* The three drawn cells and the wires between them. Ports: the pins of the IP (architecture section 1) and S,
* the transformer secondary's hot end (the transformer and the load coil are off the chip: netlist/thaboost.spice).
*
* thaboost_ic        the chip's devices: the three cells and their connections, which the assembly's LVS compares
*                    (signoff/thaboost_ic.toml); a capacitor here would be an ideal element that no layout can match
* thaboost_ic_wired  the chip as the benches simulate it: the same three cells (each extracted from its own
*                    layout by signoff) with the straps between them as capacitance to VSS; tests/run.tcl holds
*                    its cells equal to thaboost_ic's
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
* the straps between the cells, as capacitance to VSS: Magic's extraction of the macro (layout/thaboost_ic.tcl)
* less the cells' own on their ports, `make ic-wiring` at e2aa56e (runs/ic_wiring.md)
cw_rfin RFIN VSS 3.61f
cw_g G VSS 1.87f
cw_vg VG VSS 8.54f
cw_nr NR VSS 3.96f
cw_pb PB VSS 6.03f
cw_nn NN VSS 7.43f
cw_vddb VDDB VSS 5.00f
.ends thaboost_ic_wired
