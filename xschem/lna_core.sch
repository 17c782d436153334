v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_core: the drawn core of the 2.44 GHz LNA
Drawn by layout/lna_core.tcl (no wire loads here; the extraction brings them).
M1 166 uA at tt through the load coil (50 uW); gm_mirror from VDDB (loop 2 x 8 uA, replica 4 x 10 uA, MD 4 uA).
Extracted, supply leads on both rails, tt, code 3, trim 8 (signoff sim signoff/thaboost.toml rf, CI of cb66294):
S11 -15.2 dB, gain 13.47 dB, NF 5.83 dB, gain peak 2.421 GHz; with wire resistance (-D parasitics=rc) 12.93 dB,
NF 5.98 dB (runs/rc.md, doc/layout.md)} -600 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -300 0 0 {name=M1 l=0.2u w=80u ng=16 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1 W 80u L 0.2u ng 16, the kit's RF card (rfmode=1): gm 3.32 mS at 166 uA (gm/Id 20,
moderate inversion) for Zin = 1/(gm T(1+T)) ~ 50 ohm with T = 2; L 0.2u to match MR;
16 fingers of 5u keep the card's gate resistance low; NF budget held to this one-device card
(6.05 / 5.82 / 6.37 dB at tt / slow / fast on the schematic with the supply leads, doc/design.md section 12)} 90 -340 0 0 0.22 0.22 {layer=4}
C {gm_mirror.sym} -200 -650 0 0 {name=xbias }
C {lab_pin.sym} -350 -700 0 1 {name=l5 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} -350 -680 0 1 {name=l6 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -350 -580 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -350 -640 0 1 {name=l50 sig_type=std_logic lab=S}
C {lab_pin.sym} -350 -620 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -50 -700 0 0 {name=l8 sig_type=std_logic lab=VG}
C {lab_pin.sym} -50 -650 0 0 {name=l9 sig_type=std_logic lab=NR}
C {lab_pin.sym} -50 -620 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} -50 -590 0 0 {name=l11 sig_type=std_logic lab=NN}
T {gm_mirror: constant-gm loop and replica of M1; sets VG so that gm(M1) = 3.33 mS} -350 -760 0 0 0.22 0.22 {layer=4}
C {tune_bank.sym} 500 -650 0 0 {name=xbs }
C {lab_pin.sym} 400 -650 0 1 {name=l12 sig_type=std_logic lab=S}
C {lab_pin.sym} 400 -630 0 1 {name=l13 sig_type=std_logic lab=B2}
C {lab_pin.sym} 400 -610 0 1 {name=l14 sig_type=std_logic lab=B1}
C {lab_pin.sym} 400 -590 0 1 {name=l15 sig_type=std_logic lab=B0}
C {lab_pin.sym} 600 -650 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {tune bank at S (one bank, LSB step 13.8 fF): trims the input match centre by ~0.5 % a step;
a larger bank here over-matches (S11 -9.6 dB at code 3 with four banks)} 400 -720 0 0 0.22 0.22 {layer=4}
C {tune_bank.sym} 500 -400 0 0 {name=xbl[3:0] }
C {lab_pin.sym} 400 -400 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 -380 0 1 {name=l18 sig_type=std_logic lab=B2}
C {lab_pin.sym} 400 -360 0 1 {name=l19 sig_type=std_logic lab=B1}
C {lab_pin.sym} 400 -340 0 1 {name=l20 sig_type=std_logic lab=B0}
C {lab_pin.sym} 600 -400 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {tune bank of the load tank: four banks in parallel (vector instance, no m),
LSB step 55 fF (2.2 % of f0), code 3 at tt; codes 0-7 (core_f0, extracted, supply leads): 2.69-2.36 GHz
at fast (cap_bcs), 2.51-2.17 GHz at slow (cap_wcs)} 400 -470 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CLF model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 -270 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {C_LF cap_cmim 22.3e-6 x 22.3e-6 (0.75 pF): fixed part of the load tank: 3.5 nH resonates near 2.44 GHz
with ~1.2 pF in all at code 3 (the coil's 32 fF, the mixer's 100 fF, M1's drain, the banks, the wiring);
side chosen on the extracted core with the supply leads and CDEC (rf, tt, code 3): 21.75u put the gain peak at
2.459 GHz, 22.05u at 2.440 GHz, 22.3u at 2.422 GHz; 22.3u keeps code 7 at 2.356 GHz with the MIM at bcs (tt
devices, reach 2.36 GHz) and code 0 at 2.500 GHz at wcs (reach 2.48 GHz)} 1090 -340 0 0 0.22 0.22 {layer=4}
T {CB2 CB1 CB0 cap_cmim 21e-6 x 15.9e-6 (0.50 pF each): code lines to VSS. The on switches tie the tanks to
B2 B1 B0, whose drivers (~1 kohm) then load the tank and add their noise; 0.5 pF (130 ohm at 2.44 GHz)
shunts them. rf at tt, extracted, C_LF 21.7u: NF 5.562 / 5.491 / 5.483 / 5.480 dB and gain 13.51 / 13.67 /
13.68 / 13.69 dB with none / 0.25 / 0.50 / 0.95 pF (21u x 7.95u, 15.9u, 30u) a line.
Top plate on the code line, bottom plate (the larger, substrate side) on VSS: the code line is shielded
from the substrate by it. One cap a line also keeps the secondary's bank and the load's apart.} 1000 -780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=CB2 model=cap_cmim w=21.0e-6 l=15.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l24 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1000 -570 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1150 -600 0 0 {name=CB1 model=cap_cmim w=21.0e-6 l=15.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -630 0 1 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1150 -570 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -600 0 0 {name=CB0 model=cap_cmim w=21.0e-6 l=15.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 1 {name=l28 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1300 -570 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=CDEC model=cap_cmim w=25.0e-6 l=25.0e-6 m=48 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l52 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1500 -270 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {CDEC cap_cmim 25u x 25u m 48 (45.9 pF): VDDC to VSS at the load coil's cold end, the tank's RF return
(1.45 ohm at 2.44 GHz against the 1 nH supply lead's 15 ohm); no series resistor, which would sit in the
tank's loop; the supply lead's own 0.5 ohm damps the supply lead-decap resonance (0.74 GHz)} 1500 -420 0 0 0.22 0.22 {layer=4}
C {iopin.sym} -600 -800 0 0 {name=p30 lab=OUT}
C {iopin.sym} -600 -775 0 0 {name=p31 lab=G}
C {iopin.sym} -600 -750 0 0 {name=p32 lab=S}
C {opin.sym} -600 -725 0 0 {name=p33 lab=VG}
C {iopin.sym} -600 -700 0 0 {name=p34 lab=VDDC}
C {iopin.sym} -600 -675 0 0 {name=p35 lab=VDDB}
C {iopin.sym} -600 -650 0 0 {name=p36 lab=NR}
C {iopin.sym} -600 -625 0 0 {name=p37 lab=PB}
C {iopin.sym} -600 -600 0 0 {name=p38 lab=NN}
C {ipin.sym} -600 -575 0 0 {name=p39 lab=B2}
C {ipin.sym} -600 -550 0 0 {name=p40 lab=B1}
C {ipin.sym} -600 -525 0 0 {name=p41 lab=B0}
C {iopin.sym} -600 -500 0 0 {name=p42 lab=VSS}
