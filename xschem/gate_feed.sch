v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gate_feed: gate coupling and input match shunt of the common-gate LNA
Ports: RFIN (input pin, transformer primary hot end), G (M1 gate), VG (bias line from gm_mirror), VSS (ground)
C_C couples RFIN to the gate (gate driven in phase with the primary, source in antiphase: Gm = (1+T) gm);
R_G brings the DC bias VG to G and carries no DC current, so V(G) = V(VG); C_M shunts RFIN to VSS and cancels
the inductive part of the over-matched input (Zin ~40 ohm).
Supply: none (passive). Current: none at DC (R_G only charges C_C at start-up: R_G C_C = 40 ns).} -300 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -250 0 0 {name=RG w=0.5e-6 l=11.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -280 0 1 {name=l1 sig_type=std_logic lab=VG}
C {lab_pin.sym} 0 -220 0 1 {name=l2 sig_type=std_logic lab=G}
T {R_G rhigh w 0.5u l 11.5u: 37.5 kohm at typ (52 k slow, 25 k fast):
R_G C_C 38 ns at typ (start-up 2 us budget);
its noise is negligible: NF 5.46 dB with 19 k or 37.5 k (hand deck, tt);
body (3rd terminal) to VSS} 90 -290 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 1 {name=l3 sig_type=std_logic lab=G}
C {lab_pin.sym} 400 -220 0 1 {name=l4 sig_type=std_logic lab=RFIN}
T {C_C cap_cmim 25.8u x 25.8u: 1.00 pF, -j65 ohm at 2.44 GHz against the gate's ~40 fF
(0.8 pF costs 0.2 dB gain for 0.6 dB S11):
the gate follows RFIN (second knob of the match);
bottom plate (c1) on RFIN keeps its parasitic off the gate} 490 -290 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=CM model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l5 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 800 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {C_M cap_cmim 18.2u x 18.2u: 0.50 pF shunt at RFIN:
cancels the inductive part of the input (S11 -17.8 dB at tt, code 3;
0.42 pF gives -16.7 dB, 0.55 pF -18.6 dB in the hand deck)} 890 -290 0 0 0.22 0.22 {layer=4}
C {iopin.sym} -300 -420 0 0 {name=p7 lab=RFIN}
C {iopin.sym} -300 -390 0 0 {name=p8 lab=G}
C {ipin.sym} -300 -360 0 0 {name=p9 lab=VG}
C {iopin.sym} -300 -330 0 0 {name=p10 lab=VSS}
