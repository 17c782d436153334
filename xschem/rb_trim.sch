v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rb_trim: R_B of the constant-gm loop, a 4-bit trimmed rppd chain (inside cgm_bias).} -700 -1450 0 0 0.30 0.30 {}
T {Ports: NR (top of R_B, MN2's source in gm_mirror) VSS T3 T2 T1 T0 (static trim code at VDDB levels, 1 = VDDB: the bit's switches short their segments).} -700 -1420 0 0 0.22 0.22 {}
T {R_B = RBT + a-chain(T2 T1 T0) + (T3 = 0) x (R3 + b-chain(T2 T1 T0)): each low bit drives two switches, one in each chain; T3's one switch shorts R3 and the b-chain together.} -700 -1395 0 0 0.22 0.22 {}
T {So codes 8-15 step by the a-chain alone (about 230 ohm a step) and codes 0-7 by both chains (about 300 ohm a step). A higher code lowers R_B and raises gm; code 8 is the untrimmed centre.} -700 -1370 0 0 0.22 0.22 {}
T {Why two slopes: gm of M1 goes as R_B^-0.754 (at 6.0 kohm) to R_B^-0.777 (at 10.1 kohm) (gm bench at tt 27 C, 1.20 / 0.30 V, on a scratch chain of 16 equal-ohm steps 5.97-10.13 kohm).} -700 -1345 0 0 0.22 0.22 {}
T {Equal-ohm steps would give steps of 1.9 % at code 0 and 3.8 % at code 15 on that curve; two slopes keep every step within 2.3-2.8 %.} -700 -1320 0 0 0.22 0.22 {}
T {Sizes: the eight values come from a minimax fit on that curve: the largest step as small as it can be, with code 0 at most -18.6 % and code 15 at least +18.6 % of code 8, gm at code 8 within 0.2 % of 3.33 mS,} -700 -1295 0 0 0.22 0.22 {}
T {and each switch's R_on (7.8 ohm at tt) in series where it shorts a segment. R_B at tt 27 C (segments from the rppd fit below, R_on included): code 15 6.15, code 8 7.77, code 0 10.15 kohm.} -700 -1270 0 0 0.22 0.22 {}
T {Every segment is rppd W 4u (one width, drawn side by side): R = 17.5 ohm + 64.8 ohm/um x L at tt 27 C (hand op of rppd W 4u at 0.06 V). W 4u lets the shortest segment, RB0 at 72 ohm, stand above} -700 -1245 0 0 0.22 0.22 {}
T {the kit's L 0.5 um (50 ohm at W 4u; at W 2u, L 0.5 um is already 100 ohm). Lengths on a 5 nm grid.} -700 -1220 0 0 0.22 0.22 {}
T {Switches: all seven sg13_lv_nmos W 80u L 0.13u ng 8. R_on 8.6-9.9 ohm at ss -20 C, gate at 1.08 V, source 0-60 mV (runs/trim_switch_ron.spice); 7.5-8.2 ohm at tt 27 C. At most six in series (codes 0-7)} -700 -1195 0 0 0.22 0.22 {}
T {make 59 ohm at slow, 0.7 % of R_B (8.05 kohm at code 7); at codes 8-15 at most four, 40 ohm of 6.15 kohm (0.65 %). R_on moves by 1-2 ohm a switch from tt to ss -20 C: under 0.2 % of R_B.} -700 -1170 0 0 0.22 0.22 {}
T {Off: 62 nA at ff 85 C with 60 mV across (hand op); an off switch sees at most about 20 mV (M3 across R3 and the b-chain, 2.4 kohm at 8 uA), a shunt near 0.6 Mohm: R_B within 0.1 %.} -700 -1145 0 0 0.22 0.22 {}
T {Trim table (gm bench search, tt, 27 C, 1.20 / 0.30 V, lna_core extracted, cgm_bias schematic with its power-down switch MRS in series with R_B, nominal; make, commit 3a8f3ce): gm at codes 0..15 =} -700 -1115 0 0 0.22 0.22 {}
T {2.705 2.767 2.835 2.904 2.984 3.061 3.146 3.234 3.323 3.399 3.479 3.564 3.662 3.757 3.858 3.965 mS; code 0 -18.59 %, code 15 +19.34 % of code 8; steps 2.28 % to 2.78 % (14 to 15), gm rising at every code.} -700 -1090 0 0 0.22 0.22 {}
T {Same bench before MRS (R_B 0.1 % shorter), 30 fixed-seed mismatch samples at tt: code 0 -19.5 to -18.0 %, code 15 +18.6 to +20.5 %, steps 2.21-2.95 %. Nominal at slow / fast: -18.61 / -18.37 % and +19.35 / +19.14 %, steps up to 2.80 / 2.77 %.} -700 -1065 0 0 0.22 0.22 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=NR}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -620 0 0 {name=p3 lab=T3}
C {ipin.sym} -700 -580 0 0 {name=p4 lab=T2}
C {ipin.sym} -700 -540 0 0 {name=p5 lab=T1}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=T0}
C {sg13g2_pr/rppd.sym} -300 -900 0 0 {name=RBT
w=4u
l=94.19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -930 0 1 {name=lRBTa sig_type=std_logic lab=NR}
C {lab_pin.sym} -300 -870 0 1 {name=lRBTb sig_type=std_logic lab=NA}
T {RBT rppd W 4u L 94.19u: 6121.6 ohm at tt 27 C, the fixed top: R_B at code 15 with the switches' R_on} -270 -864 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -800 0 0 {name=R3
w=4u
l=28.785u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -830 0 1 {name=lR3a sig_type=std_logic lab=NA}
C {lab_pin.sym} -300 -770 0 1 {name=lR3b sig_type=std_logic lab=NB}
T {R3 rppd W 4u L 28.785u: 1882.9 ohm at tt 27 C, the second slope's offset, in only while T3 = 0} -270 -764 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -700 0 0 {name=RB2
w=4u
l=4.125u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -730 0 1 {name=lRB2a sig_type=std_logic lab=NB}
C {lab_pin.sym} -300 -670 0 1 {name=lRB2b sig_type=std_logic lab=NC}
T {RB2 rppd W 4u L 4.125u: 284.8 ohm at tt 27 C, b-chain bit 2, in only while T3 = 0} -270 -664 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RB1
w=4u
l=2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -630 0 1 {name=lRB1a sig_type=std_logic lab=NC}
C {lab_pin.sym} -300 -570 0 1 {name=lRB1b sig_type=std_logic lab=ND}
T {RB1 rppd W 4u L 2u: 147.1 ohm at tt 27 C, b-chain bit 1, in only while T3 = 0} -270 -564 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -500 0 0 {name=RB0
w=4u
l=0.845u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -530 0 1 {name=lRB0a sig_type=std_logic lab=ND}
C {lab_pin.sym} -300 -470 0 1 {name=lRB0b sig_type=std_logic lab=NE}
T {RB0 rppd W 4u L 0.845u: 72.3 ohm at tt 27 C, b-chain bit 0 (the shortest segment), in only while T3 = 0} -270 -464 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=RA2
w=4u
l=14.235u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -430 0 1 {name=lRA2a sig_type=std_logic lab=NE}
C {lab_pin.sym} -300 -370 0 1 {name=lRA2b sig_type=std_logic lab=NF}
T {RA2 rppd W 4u L 14.235u: 940.0 ohm at tt 27 C, a-chain bit 2} -270 -364 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=RA1
w=4u
l=6.87u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -330 0 1 {name=lRA1a sig_type=std_logic lab=NF}
C {lab_pin.sym} -300 -270 0 1 {name=lRA1b sig_type=std_logic lab=NG}
T {RA1 rppd W 4u L 6.87u: 462.7 ohm at tt 27 C, a-chain bit 1} -270 -264 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=RA0
w=4u
l=3.35u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -230 0 1 {name=lRA0a sig_type=std_logic lab=NG}
C {lab_pin.sym} -300 -170 0 1 {name=lRA0b sig_type=std_logic lab=VSS}
T {RA0 rppd W 4u L 3.35u: 234.6 ohm at tt 27 C, a-chain bit 0} -270 -164 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=M3
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -830 0 1 {name=lM3d sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 -770 0 1 {name=lM3s sig_type=std_logic lab=NE}
C {lab_pin.sym} 180 -800 0 0 {name=lM3g sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 -800 0 1 {name=lM3b sig_type=std_logic lab=VSS}
T {M3 nmos W 80u L 0.13u ng 8: shorts R3 and the b-chain together when T3 = 1 (codes 8-15 step by the a-chain alone)} 240 -764 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MB2
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=lMB2d sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -670 0 1 {name=lMB2s sig_type=std_logic lab=NC}
C {lab_pin.sym} 180 -700 0 0 {name=lMB2g sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 -700 0 1 {name=lMB2b sig_type=std_logic lab=VSS}
T {MB2 nmos W 80u L 0.13u ng 8: shorts RB2 when T2 = 1} 240 -664 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MB1
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -630 0 1 {name=lMB1d sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 -570 0 1 {name=lMB1s sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 -600 0 0 {name=lMB1g sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 -600 0 1 {name=lMB1b sig_type=std_logic lab=VSS}
T {MB1 nmos W 80u L 0.13u ng 8: shorts RB1 when T1 = 1} 240 -564 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MB0
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -530 0 1 {name=lMB0d sig_type=std_logic lab=ND}
C {lab_pin.sym} 220 -470 0 1 {name=lMB0s sig_type=std_logic lab=NE}
C {lab_pin.sym} 180 -500 0 0 {name=lMB0g sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 -500 0 1 {name=lMB0b sig_type=std_logic lab=VSS}
T {MB0 nmos W 80u L 0.13u ng 8: shorts RB0 when T0 = 1} 240 -464 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MA2
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=lMA2d sig_type=std_logic lab=NE}
C {lab_pin.sym} 220 -370 0 1 {name=lMA2s sig_type=std_logic lab=NF}
C {lab_pin.sym} 180 -400 0 0 {name=lMA2g sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 -400 0 1 {name=lMA2b sig_type=std_logic lab=VSS}
T {MA2 nmos W 80u L 0.13u ng 8: shorts RA2 when T2 = 1} 240 -364 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MA1
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=lMA1d sig_type=std_logic lab=NF}
C {lab_pin.sym} 220 -270 0 1 {name=lMA1s sig_type=std_logic lab=NG}
C {lab_pin.sym} 180 -300 0 0 {name=lMA1g sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 -300 0 1 {name=lMA1b sig_type=std_logic lab=VSS}
T {MA1 nmos W 80u L 0.13u ng 8: shorts RA1 when T1 = 1} 240 -264 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MA0
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=lMA0d sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -170 0 1 {name=lMA0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=lMA0g sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 -200 0 1 {name=lMA0b sig_type=std_logic lab=VSS}
T {MA0 nmos W 80u L 0.13u ng 8: shorts RA0 when T0 = 1} 240 -164 0 0 0.20 0.20 {}
