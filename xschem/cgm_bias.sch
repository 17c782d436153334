v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cgm_bias: R_B (rb_trim, the 4-bit trimmed chain), start-up and power-down of the constant-gm loop (schematic only, not drawn with the core).} -700 -1150 0 0 0.30 0.30 {}
T {Ports: VDDB VSS NR PB NN VG EN T3 T2 T1 T0. VDDB 1.08-1.32 V; T3..T0 the static bias trim code, EN the power-down pin (1 = on), both at VDDB levels.} -700 -1120 0 0 0.22 0.22 {}
T {Start-up: MS2 holds Z low while the loop is off, so MS3 injects into NN; once PB drops, MS1 (copy of MP2, 8 uA)} -700 -850 0 0 0.22 0.22 {}
T {pulls Z to within 15 mV of VDDB and MS3 is off (6 pA at tt, 0.5 nA at fast, against an 8 uA loop).} -700 -820 0 0 0.22 0.22 {}
T {Operating point at tt (hand transient, 12 us after a 1 us ramp, with the eight-instance replica of that time): NR 0.063 V, PB 0.665 V, NN 0.213 V, Z 1.186 V, VG 0.380 V. I(VDDB) with the present two-instance replica: 41.4 uA (gm_mirror.sch).} -700 -790 0 0 0.22 0.22 {}
T {Currents at tt: R_B 8.1 uA (from MN2), MS1/MS2 1.2 uA (the only static start-up current), MS3 6 pA (off). Standby (EN = 0): 0.0069 / 0.0012 / 0.362 uA at tt / slow / fast, both rails (wake bench, lna_core extracted).} -700 -760 0 0 0.22 0.22 {}
T {Without MS3 and MS4 the loop leaves its zero state only by leakage, 5.2 us after a 1 us ramp at slow (startup bench, extracted core); MS4 alone starts it in 0.61 us.} -700 -730 0 0 0.22 0.22 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VDDB}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -620 0 0 {name=p3 lab=NR}
C {iopin.sym} -700 -580 0 0 {name=p4 lab=PB}
C {iopin.sym} -700 -540 0 0 {name=p5 lab=NN}
C {iopin.sym} -700 -500 0 0 {name=p6 lab=VG}
C {ipin.sym} -700 -460 0 0 {name=p7 lab=EN}
C {ipin.sym} -700 -420 0 0 {name=p8 lab=T3}
C {ipin.sym} -700 -380 0 0 {name=p9 lab=T2}
C {ipin.sym} -700 -340 0 0 {name=p10 lab=T1}
C {ipin.sym} -700 -300 0 0 {name=p11 lab=T0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -550 0 0 {name=MS1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -520 0 1 {name=l10 sig_type=std_logic lab=Z}
C {lab_pin.sym} 220 -580 0 1 {name=l11 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 180 -550 0 0 {name=l12 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 -550 0 1 {name=l13 sig_type=std_logic lab=VDDB}
T {MS1 pmos W 10u L 2u ng 2: copy of MP2: 8 uA into Z once the loop runs} 140 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MS2
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l14 sig_type=std_logic lab=Z}
C {lab_pin.sym} 220 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -300 0 0 {name=l16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {MS2 nmos W 0.15u L 20u ng 1: weak pull-down, 1.2 uA: Z low while the loop is off; gate on EN (was VDDB): off in standby (no fight with MZ), on at EN's rise (re-arms)} 140 -255 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -550 0 0 {name=MS3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -520 0 1 {name=l18 sig_type=std_logic lab=NN}
C {lab_pin.sym} 620 -580 0 1 {name=l19 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 580 -550 0 0 {name=l20 sig_type=std_logic lab=Z}
C {lab_pin.sym} 620 -550 0 1 {name=l21 sig_type=std_logic lab=VDDB}
T {MS3 pmos W 1u L 0.5u ng 1: injects into NN while Z is low; off (Vgs ~ 0) once running} 540 -505 0 0 0.20 0.20 {}
C {rb_trim.sym} -300 -300 0 0 {name=xrb}
C {lab_pin.sym} -430 -360 0 0 {name=lrbnr sig_type=std_logic lab=NRB}
C {lab_pin.sym} -430 -240 0 0 {name=lrbvss sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 -330 0 0 {name=lrbt3 sig_type=std_logic lab=T3}
C {lab_pin.sym} -430 -310 0 0 {name=lrbt2 sig_type=std_logic lab=T2}
C {lab_pin.sym} -430 -290 0 0 {name=lrbt1 sig_type=std_logic lab=T1}
C {lab_pin.sym} -430 -270 0 0 {name=lrbt0 sig_type=std_logic lab=T0}
T {xrb rb_trim: R_B from NRB (NR through MRS) to VSS, set by T3..T0 (code 8 untrimmed); its sizes and trim table are in rb_trim.sch} -520 -200 0 0 0.20 0.20 {}
T {Power-down (EN = 0): MPD lifts PB to VDDB (MP1..MP4 and MS1 off), MND grounds NN (MN1, MN2 off), MRS opens R_B from NR (NR is left to float, see below),} -700 -1090 0 0 0.22 0.22 {}
T {MVG grounds VG (the replica and, through R_G, M1 carry no current), MZ holds Z at VDDB (MS3 off) while MS2, gated by EN, is off: no fight, no static path.} -700 -1060 0 0 0.22 0.22 {}
T {EN = 1 re-arms the start-up: MZ lets go, MS2 discharges Z (about 20 ns) after ENB has released NN, MS3 injects and MS4 kicks PB, as at the supply ramp. ENB: one inverter MI1/MI2 from VDDB.} -700 -1030 0 0 0.22 0.22 {}
T {Sizes from the off leakage at ff / 85 C (Vgs = 0): nMOS leak least at the shortest L (halo), pMOS at the longest; each switch only holds a node the loop has let go.} -700 -1000 0 0 0.22 0.22 {}
T {Why R_B is opened: with NR held at VSS, MNC2 (drain PB = VDDB) and MN2 sit at Vgs near 0 in series and leak 0.84 uA at ff / 85 C (op of the schematic, standby);} -700 -970 0 0 0.22 0.22 {}
T {with MRS open the stack lifts NR to 88 mV, MN2 turns off harder and the stack carries 72 nA (same op). MS4 (PB kick) is why each wake starts as a supply ramp: see its note.} -700 -940 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -550 0 0 {name=MI1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -580 0 1 {name=lmi1t sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1020 -520 0 1 {name=lmi1b sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 -550 0 0 {name=lmi1g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 -550 0 1 {name=lmi1k sig_type=std_logic lab=VDDB}
T {MI1 pmos W 0.3u L 0.3u: inverter pull-up, ENB = VDDB while EN = 0; drives two small gates only} 940 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MI2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=lmi2t sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 -270 0 1 {name=lmi2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -300 0 0 {name=lmi2g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 -300 0 1 {name=lmi2k sig_type=std_logic lab=VSS}
T {MI2 nmos W 0.15u L 0.13u: inverter pull-down; off in standby with 1.32 V across it: 0.5 nA at ff / 85 C} 940 -255 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -550 0 0 {name=MPD
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -580 0 1 {name=lmpdt sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1420 -520 0 1 {name=lmpdb sig_type=std_logic lab=PB}
C {lab_pin.sym} 1380 -550 0 0 {name=lmpdg sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 -550 0 1 {name=lmpdk sig_type=std_logic lab=VDDB}
T {MPD pmos W 1u L 0.3u: PB to VDDB while EN = 0; off while EN = 1: under 1 nA into PB against the loop's 8 uA} 1340 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -550 0 0 {name=MZ
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -580 0 1 {name=lmzt sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1820 -520 0 1 {name=lmzb sig_type=std_logic lab=Z}
C {lab_pin.sym} 1780 -550 0 0 {name=lmzg sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 -550 0 1 {name=lmzk sig_type=std_logic lab=VDDB}
T {MZ pmos W 0.3u L 0.3u: holds Z at VDDB (MS3 off) while EN = 0, against MS2's leakage only (MS1 is off)} 1740 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MND
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 1 {name=lmndt sig_type=std_logic lab=NN}
C {lab_pin.sym} 1420 -270 0 1 {name=lmndb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -300 0 0 {name=lmndg sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 -300 0 1 {name=lmndk sig_type=std_logic lab=VSS}
T {MND nmos W 0.3u L 0.13u: NN to VSS while EN = 0; off: about 0.5 nA from NN (0.21 V) against 8 uA; 0.3 fF on NN} 1340 -255 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MVG
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -330 0 1 {name=lmvgt sig_type=std_logic lab=VG}
C {lab_pin.sym} 1820 -270 0 1 {name=lmvgb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -300 0 0 {name=lmvgg sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 -300 0 1 {name=lmvgk sig_type=std_logic lab=VSS}
T {MVG nmos W 0.3u L 0.13u: VG to VSS while EN = 0 (M1 and MR off); off: under 1 nA from VG against 20 uA in MP3} 1740 -255 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MS4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -830 0 1 {name=lms4t sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 -770 0 1 {name=lms4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -800 0 0 {name=lms4g sig_type=std_logic lab=Z}
C {lab_pin.sym} 620 -800 0 1 {name=lms4k sig_type=std_logic lab=VDDB}
T {MS4 pmos W 0.5u L 0.5u: kick, PB down to about |Vtp| while Z is low, as PB starts at 0 in a supply ramp (without it a wake waited 4 us at tt for leakage to lift N2); off once MS1 lifts Z; 0.2 nA in standby at ff / 85 C} 540 -755 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -50 0 0 {name=MRS
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -80 0 1 {name=lmrst sig_type=std_logic lab=NR}
C {lab_pin.sym} -280 -20 0 1 {name=lmrsb sig_type=std_logic lab=NRB}
C {lab_pin.sym} -320 -50 0 0 {name=lmrsg sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 -50 0 1 {name=lmrsk sig_type=std_logic lab=VSS}
T {MRS nmos W 80u L 0.13u ng 8: R_B's head switch (NR to R_B's top NRB), open while EN = 0; at the top so that rb_trim's VSS stays the true VSS (its devices' body); on: about 9 ohm at ss / -20 C / 1.08 V (as rb_trim's 40u switch at 17.5 ohm, halved), 0.1 % of R_B, taken out by the trim; 55 fF on NR; 72 nA off at ff / 85 C} -360 -5 0 0 0.20 0.20 {}
