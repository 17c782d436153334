v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cgm_bias: R_B and start-up of the constant-gm loop (schematic only, not drawn with the core).} -700 -1150 0 0 0.30 0.30 {}
T {Ports: VDDB VSS NR PB NN T2 T1 T0. VDDB 1.08-1.32 V; T2 T1 T0 the static bias trim code at VDDB levels (1 = VDDB).} -700 -1120 0 0 0.22 0.22 {}
T {R_B = RBT + RB2 + RB1 + RB0, each bit's segment shorted by its switch when the bit is 1: code 4 (T2 only) = 7.88 kohm, the untrimmed R_B;} -700 -1090 0 0 0.22 0.22 {}
T {higher code, lower R_B, higher gm. gm of M1 goes as R_B^-0.76 (moderate inversion; measured with the gm bench over R_B 6.3-9.6 kohm at tt).} -700 -1065 0 0 0.22 0.22 {}
T {Trim (gm bench, schematic, tt, 27 C, 1.20/0.30 V): gm 2.823 2.921 3.033 3.148 3.298 3.438 3.600 3.771 mS at codes 0..7: steps 3.5 3.8 3.8 4.8 4.2 4.7 4.7 %,} -700 -1040 0 0 0.22 0.22 {}
T {range -14.4 % (code 0) to +14.3 % (code 7) of code 4. Both ends fall short of +-18 %: the chain is linear in R_B, so a step in gm is largest where R_B is least} -700 -1015 0 0 0.22 0.22 {}
T {(code 6 to 7, where the 5 % LSB sets RB0), and the same ohms give only 3.5-3.8 % below code 4. The 4-step side lowers gm: at 27 C and nominal rails fast reads +8.7 %, slow -7.9 % untrimmed.} -700 -990 0 0 0.22 0.22 {}
T {Start-up: MS2 holds Z low while the loop is off, so MS3 injects into NN; once PB drops, MS1 (copy of MP2, 8 uA)} -700 -850 0 0 0.22 0.22 {}
T {pulls Z to within 15 mV of VDDB and MS3 is off (6 pA at tt, 0.5 nA at fast, against an 8 uA loop).} -700 -820 0 0 0.22 0.22 {}
T {Operating point at tt (hand transient, 12 us after a 1 us ramp, with the eight-instance replica of that time): NR 0.063 V, PB 0.665 V, NN 0.213 V, Z 1.186 V, VG 0.380 V. I(VDDB) with the present two-instance replica: 41.4 uA (gm_mirror.sch).} -700 -790 0 0 0.22 0.22 {}
T {Currents at tt: R_B 8.1 uA (from MN2), MS1/MS2 1.2 uA (the only static start-up current), MS3 6 pA (off).} -700 -760 0 0 0.22 0.22 {}
T {Without MS3 the loop stays in its zero state at slow after a 1 us ramp (0.1 uA in M1): the start-up is needed there.} -700 -730 0 0 0.22 0.22 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VDDB}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -620 0 0 {name=p3 lab=NR}
C {iopin.sym} -700 -580 0 0 {name=p4 lab=PB}
C {iopin.sym} -700 -540 0 0 {name=p5 lab=NN}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=T2}
C {ipin.sym} -700 -460 0 0 {name=p7 lab=T1}
C {ipin.sym} -700 -420 0 0 {name=p8 lab=T0}
C {sg13g2_pr/rppd.sym} -300 -500 0 0 {name=RBT
w=2u
l=50.36u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -530 0 1 {name=lRBTa sig_type=std_logic lab=NR}
C {lab_pin.sym} -300 -470 0 1 {name=lRBTb sig_type=std_logic lab=NA}
T {RBT rppd W 2u L 50.36u: 6.56 kohm, the fixed top (R_B at code 7 = RBT + 3 R_on); W 2u as the untrimmed single R_B was, 101 um2} -520 -464 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=RB2
w=2u
l=13.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -430 0 1 {name=lRB2a sig_type=std_logic lab=NA}
C {lab_pin.sym} -300 -370 0 1 {name=lRB2b sig_type=std_logic lab=NB}
T {RB2 rppd W 2u L 13.46u: 1.78 kohm, bit 2. RBT and the three weights (each about 2x the last) were fitted to gm ~ R_B^-0.765 for the widest range with no step over 4.8 %} -520 -364 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=RB1
w=2u
l=6.44u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -330 0 1 {name=lRB1a sig_type=std_logic lab=NB}
C {lab_pin.sym} -300 -270 0 1 {name=lRB1b sig_type=std_logic lab=NC}
T {RB1 rppd W 2u L 6.44u: 870 ohm, bit 1 (each segment has its two 17.5 ohm heads: R = 260 ohm/sq L/2.006u + 35 ohm)} -520 -264 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=RB0
w=2u
l=3.05u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -230 0 1 {name=lRB0a sig_type=std_logic lab=NC}
C {lab_pin.sym} -300 -170 0 1 {name=lRB0b sig_type=std_logic lab=VSS}
T {RB0 rppd W 2u L 3.05u: 430 ohm, bit 0, the LSB: 4.7 % of gm from code 6 to 7, where R_B is least (3.5 % from code 0 to 1)} -520 -164 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -400 0 0 {name=MT2
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -430 0 1 {name=lMT2d sig_type=std_logic lab=NA}
C {lab_pin.sym} -80 -370 0 1 {name=lMT2s sig_type=std_logic lab=NB}
C {lab_pin.sym} -120 -400 0 0 {name=lMT2g sig_type=std_logic lab=T2}
C {lab_pin.sym} -80 -400 0 1 {name=lMT2b sig_type=std_logic lab=VSS}
T {MT2 nmos W 40u L 0.13u ng 4: shorts RB2 when T2 = VDDB; R_on 17.5 ohm at ss, -20 C, Vgs 1.08 V, Vds 20 mV (0.2 % of R_B; hand op deck); L min for R_on} -60 -364 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MT1
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -330 0 1 {name=lMT1d sig_type=std_logic lab=NB}
C {lab_pin.sym} -80 -270 0 1 {name=lMT1s sig_type=std_logic lab=NC}
C {lab_pin.sym} -120 -300 0 0 {name=lMT1g sig_type=std_logic lab=T1}
C {lab_pin.sym} -80 -300 0 1 {name=lMT1b sig_type=std_logic lab=VSS}
T {MT1 nmos W 40u L 0.13u ng 4: shorts RB1 when T1 = VDDB; same switch as MT2 (R_on 17.5 ohm at slow)} -60 -264 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MT0
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -230 0 1 {name=lMT0d sig_type=std_logic lab=NC}
C {lab_pin.sym} -80 -170 0 1 {name=lMT0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -200 0 0 {name=lMT0g sig_type=std_logic lab=T0}
C {lab_pin.sym} -80 -200 0 1 {name=lMT0b sig_type=std_logic lab=VSS}
T {MT0 nmos W 40u L 0.13u ng 4: shorts RB0 when T0 = VDDB; source at VSS, Vgs = VDDB} -60 -164 0 0 0.20 0.20 {}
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
C {lab_pin.sym} 180 -300 0 0 {name=l16 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 220 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {MS2 nmos W 0.15u L 20u ng 1: weak pull-down, 1.2 uA: Z low while the loop is off} 140 -255 0 0 0.20 0.20 {}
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
