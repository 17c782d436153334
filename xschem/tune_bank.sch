v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tune_bank: 3-bit binary switched-capacitor bank for an LC tank (one cell for both tanks of lna_core)
Ports: T (tank node), B2 B1 B0 (static code, VDDB level = bit on, 0 V = bit off), VSS (ground)
Bit i: 2^i unit cap_cmim (3.3 x 3.3 um, 16.9 fF) from T to node Xi, and 2^i unit nMOS switches from Xi to VSS.
Supply: no rail; switch gates at VDDB level, 1.08 / 1.20 / 1.32 V. Current: none (gate leakage only).
Use: one instance at S (LSB step ~14 fF); four in parallel at OUT (vector instance, LSB step ~55 fF, 2.2 % of the load's f0);
at S the step moves the input match centre ~0.5 % (the secondary is a low-Q node, not a tank of its own).
No m > 1 anywhere: once any X line of a subcircuit carries m, ngspice-45 sets the m of the kit devices inside every
instance of it to that instance's m (default 1) instead of multiplying (hand deck: a bank given m=4 held 12 units, not 28).
Unit cap bottom plate (c1) on T: its plate parasitic is a fixed tank cap, not part of the off-state cap.
Off node Xi: held at VSS by the off switch's own channel and drain junction (no pull-down resistor:
a practical rhigh of 200 kohm would add 1/(w^2 Coff^2 R) ~ 6 ohm in series at the load's MSB, as much as R_on).
After a 1 us VDDC ramp the load MSB's off node (code 3) steps to 0.25 V through C2 and leaks back to VSS in ~100 us
(0.19 V at 20 us, 0.1 mV at 200 us, hand transient at tt); the reverse bias only lowers C_off a little meanwhile.
This holds for small signals only. Under a large swing at OUT the off node is pumped up: each time X dips under VSS
the off switch's drain junction conducts, and nothing but leakage takes the charge back, so X self-biases positive
(load MSB off node at code 3, mean over 350-400 ns of a 2.44 GHz tone from the operating point, schematic, tt,
a hand copy of benches/p1db.spice that saves the node and runs 400 ns: +2 mV at 0.13 V peak on OUT (-20 dBm in), +40 mV at 0.26 V peak
(-14 dBm), +0.20 V at 0.5 V peak (-8 dBm), +0.47 V at 0.87 V peak (-2 dBm), still rising at 400 ns). The switch stays
off (its gate at 0 V, its drain higher), C_off falls a little and the tank's f0 rises with it; once the swing
ends, X leaks back to VSS over about 100 us as after the ramp. A receiver that saw a blocker of -14 dBm or more
at its input should allow that recovery before it trusts the band edges.} -220 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C0 model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=X0}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=T}
T {C0: 1 unit cap(s) 3.3u x 3.3u (16.9 fF): bit 0, binary weight 1 (vector instance, no m)} 90 -340 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M0 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l3 sig_type=std_logic lab=X0}
C {lab_pin.sym} -40 -100 0 0 {name=l4 sig_type=std_logic lab=B0}
C {lab_pin.sym} 0 -70 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {M0: 1 unit switch(es) (W 5u L 0.13u ng 2, unit R_on 131 ohm at 1.2 V tt, 156 ohm at ss 1.08 V -20 C):
bit R_on 131 ohm, Q 30 with C0 at 2.44 GHz; 16 units at the load's MSB give 8.2 ohm;
shared centre drain (ng 2): C_off 3.65 fF a unit against 16.9 fF, so the LSB step is 13.7 fF} 70 -140 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=C1[1:0] model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 500 -270 0 1 {name=l8 sig_type=std_logic lab=T}
T {C1: 2 unit cap(s) 3.3u x 3.3u (33.7 fF): bit 1, binary weight 2 (vector instance, no m)} 590 -340 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=M1[1:0] l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l9 sig_type=std_logic lab=X1}
C {lab_pin.sym} 460 -100 0 0 {name=l10 sig_type=std_logic lab=B1}
C {lab_pin.sym} 500 -70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M1: 2 unit switch(es) (W 5u L 0.13u ng 2, unit R_on 131 ohm at 1.2 V tt, 156 ohm at ss 1.08 V -20 C):
bit R_on 66 ohm, Q 30 with C1 at 2.44 GHz; 16 units at the load's MSB give 8.2 ohm;
shared centre drain (ng 2): C_off 3.65 fF a unit against 16.9 fF, so the LSB step is 13.7 fF} 570 -140 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=C2[3:0] model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1000 -270 0 1 {name=l14 sig_type=std_logic lab=T}
T {C2: 4 unit cap(s) 3.3u x 3.3u (67.4 fF): bit 2, binary weight 4 (vector instance, no m)} 1090 -340 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -100 0 0 {name=M2[3:0] l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l15 sig_type=std_logic lab=X2}
C {lab_pin.sym} 960 -100 0 0 {name=l16 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1000 -70 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -100 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {M2: 4 unit switch(es) (W 5u L 0.13u ng 2, unit R_on 131 ohm at 1.2 V tt, 156 ohm at ss 1.08 V -20 C):
bit R_on 33 ohm, Q 30 with C2 at 2.44 GHz; 16 units at the load's MSB give 8.2 ohm;
shared centre drain (ng 2): C_off 3.65 fF a unit against 16.9 fF, so the LSB step is 13.7 fF} 1070 -140 0 0 0.22 0.22 {layer=4}
C {iopin.sym} -200 -440 0 0 {name=p19 lab=T}
C {ipin.sym} -200 -410 0 0 {name=p20 lab=B2}
C {ipin.sym} -200 -380 0 0 {name=p21 lab=B1}
C {ipin.sym} -200 -350 0 0 {name=p22 lab=B0}
C {iopin.sym} -200 -320 0 0 {name=p23 lab=VSS}
