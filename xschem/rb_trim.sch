v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rb_trim: R_B of the constant-gm loop, a 4-bit trimmed rppd chain (inside cgm_bias).} -700 -1150 0 0 0.30 0.30 {}
T {Ports: NR (top of R_B, MN2's source in gm_mirror) VSS T3 T2 T1 T0 (static trim code at VDDB levels, 1 = VDDB: the bit's switches short their segments).} -700 -1120 0 0 0.22 0.22 {}
T {FIRST CUT, to be sized: R_B = RBT + a-chain(T2 T1 T0) + (T3 = 0) x (R3 + b-chain(T2 T1 T0)); code 8 untrimmed (R_B ~ 7.78 kohm).} -700 -1090 0 0 0.22 0.22 {}
T {Codes 8-15 step by the a-chain alone; codes 0-7 by a + b, so the steps in R_B grow with R_B (gm ~ R_B^-0.77: equal-ohm steps would be 3.1 % at the top).} -700 -1065 0 0 0.22 0.22 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=NR}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -620 0 0 {name=p3 lab=T3}
C {ipin.sym} -700 -580 0 0 {name=p4 lab=T2}
C {ipin.sym} -700 -540 0 0 {name=p5 lab=T1}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=T0}
C {sg13g2_pr/rppd.sym} -300 -900 0 0 {name=RBT
w=2u
l=47.81u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -930 0 1 {name=lRBTa sig_type=std_logic lab=NR}
C {lab_pin.sym} -300 -870 0 1 {name=lRBTb sig_type=std_logic lab=NA}
T {RBT rppd W 2u L 47.81u: 6.23 kohm, the fixed top (R_B at code 15)} -270 -864 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -800 0 0 {name=R3
w=2u
l=13.91u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -830 0 1 {name=lR3a sig_type=std_logic lab=NA}
C {lab_pin.sym} -300 -770 0 1 {name=lR3b sig_type=std_logic lab=NB}
T {R3 rppd W 2u L 13.91u: 1.84 kohm, in only while T3 = 0} -270 -764 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -700 0 0 {name=RB2
w=2u
l=2.145u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -730 0 1 {name=lRB2a sig_type=std_logic lab=NB}
C {lab_pin.sym} -300 -670 0 1 {name=lRB2b sig_type=std_logic lab=NC}
T {RB2 rppd W 2u L 2.145u: 313 ohm, b-chain bit 2} -270 -664 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RB1
w=2u
l=0.941u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -630 0 1 {name=lRB1a sig_type=std_logic lab=NC}
C {lab_pin.sym} -300 -570 0 1 {name=lRB1b sig_type=std_logic lab=ND}
T {RB1 rppd W 2u L 0.941u: 157 ohm, b-chain bit 1} -270 -564 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -500 0 0 {name=RB0
w=2u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -530 0 1 {name=lRB0a sig_type=std_logic lab=ND}
C {lab_pin.sym} -300 -470 0 1 {name=lRB0b sig_type=std_logic lab=NE}
T {RB0 rppd W 2u L 0.5u: ~100 ohm, b-chain bit 0} -270 -464 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=RA2
w=2u
l=6.558u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -430 0 1 {name=lRA2a sig_type=std_logic lab=NE}
C {lab_pin.sym} -300 -370 0 1 {name=lRA2b sig_type=std_logic lab=NF}
T {RA2 rppd W 2u L 6.558u: 885 ohm, a-chain bit 2} -270 -364 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=RA1
w=2u
l=3.148u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -330 0 1 {name=lRA1a sig_type=std_logic lab=NF}
C {lab_pin.sym} -300 -270 0 1 {name=lRA1b sig_type=std_logic lab=NG}
T {RA1 rppd W 2u L 3.148u: 443 ohm, a-chain bit 1} -270 -264 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=RA0
w=2u
l=1.435u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -230 0 1 {name=lRA0a sig_type=std_logic lab=NG}
C {lab_pin.sym} -300 -170 0 1 {name=lRA0b sig_type=std_logic lab=VSS}
T {RA0 rppd W 2u L 1.435u: 221 ohm, a-chain bit 0} -270 -164 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=M3
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -830 0 1 {name=lM3d sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 -770 0 1 {name=lM3s sig_type=std_logic lab=NE}
C {lab_pin.sym} 180 -800 0 0 {name=lM3g sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 -800 0 1 {name=lM3b sig_type=std_logic lab=VSS}
T {M3: shorts R3 and the b-chain when T3 = 1} 240 -764 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MB2
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=lMB2d sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -670 0 1 {name=lMB2s sig_type=std_logic lab=NC}
C {lab_pin.sym} 180 -700 0 0 {name=lMB2g sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 -700 0 1 {name=lMB2b sig_type=std_logic lab=VSS}
T {MB2: shorts RB2 when T2 = 1} 240 -664 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MB1
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -630 0 1 {name=lMB1d sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 -570 0 1 {name=lMB1s sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 -600 0 0 {name=lMB1g sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 -600 0 1 {name=lMB1b sig_type=std_logic lab=VSS}
T {MB1: shorts RB1 when T1 = 1} 240 -564 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MB0
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -530 0 1 {name=lMB0d sig_type=std_logic lab=ND}
C {lab_pin.sym} 220 -470 0 1 {name=lMB0s sig_type=std_logic lab=NE}
C {lab_pin.sym} 180 -500 0 0 {name=lMB0g sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 -500 0 1 {name=lMB0b sig_type=std_logic lab=VSS}
T {MB0: shorts RB0 when T0 = 1} 240 -464 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MA2
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=lMA2d sig_type=std_logic lab=NE}
C {lab_pin.sym} 220 -370 0 1 {name=lMA2s sig_type=std_logic lab=NF}
C {lab_pin.sym} 180 -400 0 0 {name=lMA2g sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 -400 0 1 {name=lMA2b sig_type=std_logic lab=VSS}
T {MA2: shorts RA2 when T2 = 1} 240 -364 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MA1
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=lMA1d sig_type=std_logic lab=NF}
C {lab_pin.sym} 220 -270 0 1 {name=lMA1s sig_type=std_logic lab=NG}
C {lab_pin.sym} 180 -300 0 0 {name=lMA1g sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 -300 0 1 {name=lMA1b sig_type=std_logic lab=VSS}
T {MA1: shorts RA1 when T1 = 1} 240 -264 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MA0
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=lMA0d sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -170 0 1 {name=lMA0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=lMA0g sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 -200 0 1 {name=lMA0b sig_type=std_logic lab=VSS}
T {MA0: shorts RA0 when T0 = 1} 240 -164 0 0 0.20 0.20 {}
