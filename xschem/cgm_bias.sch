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
T {Currents at tt: R_B 8.1 uA (from MN2), MS1/MS2 1.2 uA (the only static start-up current), MS3 6 pA (off).} -700 -760 0 0 0.22 0.22 {}
T {Without MS3 the loop stays in its zero state at slow after a 1 us ramp (0.1 uA in M1): the start-up is needed there.} -700 -730 0 0 0.22 0.22 {}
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
C {rb_trim.sym} -300 -300 0 0 {name=xrb}
C {lab_pin.sym} -430 -360 0 0 {name=lrbnr sig_type=std_logic lab=NR}
C {lab_pin.sym} -430 -240 0 0 {name=lrbvss sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 -330 0 0 {name=lrbt3 sig_type=std_logic lab=T3}
C {lab_pin.sym} -430 -310 0 0 {name=lrbt2 sig_type=std_logic lab=T2}
C {lab_pin.sym} -430 -290 0 0 {name=lrbt1 sig_type=std_logic lab=T1}
C {lab_pin.sym} -430 -270 0 0 {name=lrbt0 sig_type=std_logic lab=T0}
T {xrb rb_trim: R_B from NR to VSS, set by T3..T0 (code 8 untrimmed); its sizes and trim table are in rb_trim.sch} -520 -200 0 0 0.20 0.20 {}
