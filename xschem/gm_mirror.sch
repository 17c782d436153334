v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gm_mirror: matched half of the constant-gm bias (drawn beside M1 in lna_core).} -1000 -1400 0 0 0.30 0.30 {}
T {Ports: VDDB VDDC VSS VG NR PB NN. VDDB 1.08-1.32 V, VDDC 0.27-0.33 V (drain rail of M1, reference only).} -1000 -1370 0 0 0.22 0.22 {}
T {Function: beta-multiplier loop MN1 (1x) / MN2 (8x, source NR to R_B in cgm_bias), pMOS mirror MP1/MP2,} -1000 -1340 0 0 0.22 0.22 {}
T {MNC1/MNC2 level diodes that hold MN2's drain at NN (equal Vds in the pair, so DIBL does not move K).} -1000 -1310 0 0 0.22 0.22 {}
T {Loop in weak inversion: I ~ Vt ln(8)/R_B (63 mV on R_B at tt, body effect included). MP3 copies 5x into the replica MR (4 x 5u/0.2u = M1/4),} -1000 -1280 0 0 0.22 0.22 {}
T {cascoded by MC whose gate Y = VDDC + Vgs(MD): MR's drain X sits 20-60 mV under VDDC, as M1's drain sits at VDDC.} -1000 -1250 0 0 0.22 0.22 {}
T {VG = MR's gate = MC's drain (cascoded diode, single stage, no amplifier). RD copies the secondary's DC drop.} -1000 -1220 0 0 0.22 0.22 {}
T {Operating point at tt (1.20 V / 0.30 V, 27 C, schematic: the startup bench's deck at tramp 1 us, read at its end by hand, two replica instances; each carries the same current with four):} -1000 -1190 0 0 0.22 0.22 {}
T {  VG 0.380 V  NN 0.213 V  PB 0.665 V  NR 0.063 V  N2 0.518 V  D2 0.287 V  X 0.271 V  Y 0.663 V  SR 2.75 mV} -1000 -1160 0 0 0.22 0.22 {}
T {  loop 8.0 uA + 8.0 uA, MR 4 x 10.1 uA (MP3), MD 4.0 uA (MP4, returned into VDDC, so I(VDDC) = I(M1) - 4.0 uA);} -1000 -1130 0 0 0.22 0.22 {}
T {  M1 (80u/0.2u, 4.67 ohm drain, 17.1 ohm source) then carries 168 uA, gm 3.298 mS at code 4 (gm bench, tt, schematic).} -1000 -1100 0 0 0.22 0.22 {}
T {Current budget from VDDB: 62.2 uA at tt with cgm_bias (its 1.2 uA start-up sense included), 74.6 uW; total with the core 124.4 uW (startup bench at tt, extracted core, CI of cb66294).} -1000 -1070 0 0 0.22 0.22 {}
T {Slow (ss, wcs, 1.08 V, -20 C, same hand read): PB 0.516 V, D2 0.337 V, NR 0.051 V: MNC2 Vds 0.18 V, MN2 Vds 0.29 V. Fast (1.32 / 0.33 V, 85 C): X 0.269 V, 61 mV under VDDC.} -1000 -1040 0 0 0.22 0.22 {}
C {iopin.sym} -1100 -600 0 0 {name=p1 lab=VDDB}
C {iopin.sym} -1100 -560 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -1100 -520 0 0 {name=p3 lab=VSS}
C {opin.sym} -1100 -480 0 0 {name=p4 lab=VG}
C {iopin.sym} -1100 -440 0 0 {name=p5 lab=NR}
C {iopin.sym} -1100 -400 0 0 {name=p6 lab=PB}
C {iopin.sym} -1100 -360 0 0 {name=p7 lab=NN}
C {iopin.sym} -1100 -320 0 0 {name=p8 lab=S}
C {iopin.sym} -1100 -280 0 0 {name=p9 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -700 0 0 {name=MP1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -680 -670 0 1 {name=l8 sig_type=std_logic lab=N2}
C {lab_pin.sym} -680 -730 0 1 {name=l9 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} -720 -700 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} -680 -700 0 1 {name=l11 sig_type=std_logic lab=VDDB}
T {MP1 pmos W 10u L 2u ng 2: loop mirror, 20 um2, L 2u for low CLM, 8 uA} -760 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=MP2
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -670 0 1 {name=l12 sig_type=std_logic lab=PB}
C {lab_pin.sym} -80 -730 0 1 {name=l13 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} -120 -700 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} -80 -700 0 1 {name=l15 sig_type=std_logic lab=VDDB}
T {MP2 pmos W 10u L 2u ng 2: diode of the loop mirror (1:1 with MP1)} -160 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MP3
l=2u
w=50u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -670 0 1 {name=l16 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 -730 0 1 {name=l17 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 480 -700 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 520 -700 0 1 {name=l19 sig_type=std_logic lab=VDDB}
T {MP3 pmos W 50u L 2u ng 10: 5 MP2 (10 of its 5u fingers): 40 uA, 10.1 uA an MR instance as before, so VG and gm hold} 440 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=MP4
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -670 0 1 {name=l20 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1120 -730 0 1 {name=l21 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1080 -700 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1120 -700 0 1 {name=l23 sig_type=std_logic lab=VDDB}
T {MP4 pmos W 5u L 2u ng 1: one MP2 finger: 4 uA into MD} 1040 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -450 0 0 {name=MNC1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 -480 0 1 {name=l24 sig_type=std_logic lab=N2}
C {lab_pin.sym} -680 -420 0 1 {name=l25 sig_type=std_logic lab=NN}
C {lab_pin.sym} -720 -450 0 0 {name=l26 sig_type=std_logic lab=N2}
C {lab_pin.sym} -680 -450 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MNC1 nmos W 10u L 0.5u ng 2: level diode: N2 = NN + Vgs} -760 -405 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -450 0 0 {name=MNC2
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -480 0 1 {name=l28 sig_type=std_logic lab=PB}
C {lab_pin.sym} -80 -420 0 1 {name=l29 sig_type=std_logic lab=D2}
C {lab_pin.sym} -120 -450 0 0 {name=l30 sig_type=std_logic lab=N2}
C {lab_pin.sym} -80 -450 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {MNC2 nmos W 80u L 0.5u ng 16: 8 x MNC1: D2 = N2 - Vgs, near NN} -160 -405 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -200 0 0 {name=MN1
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 -230 0 1 {name=l32 sig_type=std_logic lab=NN}
C {lab_pin.sym} -680 -170 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 -200 0 0 {name=l34 sig_type=std_logic lab=NN}
C {lab_pin.sym} -680 -200 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {MN1 nmos W 40u L 0.5u ng 4: loop unit, 20 um2 (3.9 mV/sqrt(20)), weak inversion at 8 uA} -760 -155 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MN2
l=0.5u
w=320u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -230 0 1 {name=l36 sig_type=std_logic lab=D2}
C {lab_pin.sym} -80 -170 0 1 {name=l37 sig_type=std_logic lab=NR}
C {lab_pin.sym} -120 -200 0 0 {name=l38 sig_type=std_logic lab=NN}
C {lab_pin.sym} -80 -200 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {MN2 nmos W 320u L 0.5u ng 32: K = 8: V(NR) = 63 mV (Vt ln 8 plus body effect), 160 um2} -160 -155 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -450 0 0 {name=MD
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -480 0 1 {name=l40 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1120 -420 0 1 {name=l41 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1080 -450 0 0 {name=l42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1120 -450 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {MD nmos W 5u L 0.2u ng 1: one MC finger at 0.8x its current (4.0 against 5.05 uA): Y = VDDC + Vgs; kept as it was} 1040 -405 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -450 0 0 {name=MC
l=0.2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -480 0 1 {name=l44 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 -420 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -450 0 0 {name=l46 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 -450 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {MC nmos W 40u L 0.2u ng 8: replica cascode, 5u fingers as MD, two a replica instance (5.05 uA a finger, as before); low Vdsat (VG - VDDC 0.08 V at tt)} 440 -405 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 100 0 0 {name=MR1
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 70 0 1 {name=l48 sig_type=std_logic lab=X}
C {lab_pin.sym} -680 130 0 1 {name=l49 sig_type=std_logic lab=SR}
C {lab_pin.sym} -720 100 0 0 {name=l50 sig_type=std_logic lab=VG}
C {lab_pin.sym} -680 100 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {MR1 nmos W 5u L 0.2u ng 1: replica of one M1 finger (M1 = 16 x 5u/0.2u); 4 separate instances (M1/4), L drawn per instance: two left sigma(Vt) 2.8 mV, past the trim's reach at slow} -760 145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 160 0 0 {name=MR2
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -330 130 0 1 {name=l52 sig_type=std_logic lab=X}
C {lab_pin.sym} -330 190 0 1 {name=l53 sig_type=std_logic lab=SR}
C {lab_pin.sym} -370 160 0 0 {name=l54 sig_type=std_logic lab=VG}
C {lab_pin.sym} -330 160 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {MR2 nmos W 5u L 0.2u ng 1: copy of an M1 finger} -410 205 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 350 100 0 0 {name=RD
w=10u
l=2.36u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 350 70 0 1 {name=l80 sig_type=std_logic lab=SR}
C {lab_pin.sym} 350 130 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {RD rppd W 10u L 2.36u: 68 ohm = 4 x 17.1: the secondary's DC drop at a quarter of the current} 290 145 0 0 0.20 0.20 {}
T {Replica on M1's diffusion: one island in the layout, dummy (2) | M1 (4) | MI1 | MR1 MR2 | MI2 | M1 (8) | MI3 | MR3 MR4 | MI4 |
M1 (4) | dummy (2), all 5u/0.2u fingers; each MR pair shares its drain stripe X. The isolation fingers MI1..MI4 (gates on VSS, off)
part M1's nets from the replica's, and the dummies MDL, MDR carry M1's source at the island's ends, so no matched finger sits at a
diffusion edge.} -1000 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 400 0 0 {name=MI1
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 370 0 1 {name=l90 sig_type=std_logic lab=S}
C {lab_pin.sym} -680 430 0 1 {name=l91 sig_type=std_logic lab=SR}
C {lab_pin.sym} -720 400 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 400 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {MI1 nmos W 5u L 0.2u ng 1: isolation finger S | SR, gate VSS (Vds ~0.1 mV: no current)} -760 445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 400 0 0 {name=MI2
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -330 370 0 1 {name=l94 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -330 430 0 1 {name=l95 sig_type=std_logic lab=SR}
C {lab_pin.sym} -370 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -330 400 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {MI2 nmos W 5u L 0.2u ng 1: isolation finger SR | OUT, gate VSS (Vgs -3 mV, Vds 0.3 V: off)} -410 445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI3
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l98 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 430 0 1 {name=l99 sig_type=std_logic lab=SR}
C {lab_pin.sym} -20 400 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {MI3 nmos W 5u L 0.2u ng 1: isolation finger OUT | SR (as MI2)} -60 445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 400 0 0 {name=MI4
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 370 0 1 {name=l102 sig_type=std_logic lab=S}
C {lab_pin.sym} 370 430 0 1 {name=l103 sig_type=std_logic lab=SR}
C {lab_pin.sym} 330 400 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 400 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {MI4 nmos W 5u L 0.2u ng 1: isolation finger SR | S (as MI1)} 290 445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MDL
l=0.2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 370 0 1 {name=l106 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 430 0 1 {name=l107 sig_type=std_logic lab=S}
C {lab_pin.sym} 680 400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {MDL nmos W 10u L 0.2u ng 2: the island's left end, stripes on S, gates VSS} 640 445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 400 0 0 {name=MDR
l=0.2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 370 0 1 {name=l110 sig_type=std_logic lab=S}
C {lab_pin.sym} 1070 430 0 1 {name=l111 sig_type=std_logic lab=S}
C {lab_pin.sym} 1030 400 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 400 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {MDR nmos W 10u L 0.2u ng 2: the island's right end (as MDL)} 990 445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MR3
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l114 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 130 0 1 {name=l115 sig_type=std_logic lab=SR}
C {lab_pin.sym} 680 100 0 0 {name=l116 sig_type=std_logic lab=VG}
C {lab_pin.sym} 720 100 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {MR3 nmos W 5u L 0.2u ng 1: copy of an M1 finger} 640 145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=MR4
l=0.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 70 0 1 {name=l118 sig_type=std_logic lab=X}
C {lab_pin.sym} 1070 130 0 1 {name=l119 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1030 100 0 0 {name=l120 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1070 100 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {MR4 nmos W 5u L 0.2u ng 1: copy of an M1 finger} 990 145 0 0 0.20 0.20 {}
