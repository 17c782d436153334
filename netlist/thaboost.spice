* thaboost: the bench's top, the IP's cells with the bench transformer and load coil
* Vgs = (1 + T) Vin with T = k n = 2: Gm = 3 gm, Zin = 1/(6 gm), 50 ohm at gm = 3.33 mS
.subckt thaboost RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
* input transformer 1:2.5, k 0.8, secondary in antiphase; Lp 2.5 nH is the match's main knob
xtr   RFIN S VSS xfmr lp=2.5n
* load coil 3.5 nH, Q 11.5, from the core rail to the drain
xll   VDDC OUT lcoil
* C_C RFIN to gate, R_G bias line to gate, C_M input shunt
xfeed RFIN G VG VSS gate_feed
* R_B (trimmed by T3 T2 T1 T0), the start-up and the power-down of the constant-gm loop
xbias VDDB VSS NR PB NN VG EN T3 T2 T1 T0 cgm_bias
* M1, the loop's matched devices and replica, both tuning banks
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
.ends thaboost
