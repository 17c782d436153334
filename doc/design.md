# thaboost — design notes

How the first circuit was sized, and what the technique does in it. Every figure names the run that made it and
comes from the schematic (xschem cells, kit devices, estimated wire loads); nothing is drawn or extracted yet.

## 1. The technique, against its equations

`make technique` (runs/technique.spice: a hand deck at the typical corner, tt / 1.20 V / 0.30 V / 27 C,
code 3, mixer load; it reads M1's gm by device name, which only the schematic has) printed:

| quantity | equation (reference, section 3.1) | run |
|---|---|---|
| secondary's voltage per volt at the pin, T | k n = 0.8 x 2.5 = 2 | 2.02, at 156 deg (antiphase less the secondary's loss and tank phase) |
| gate-source drive per volt at the pin | 1 + T = 3 | 2.60 (C_C against Cgs, and the 24 deg off antiphase) |
| M1's gm at the bias the loop sets | 3.33 mS | 3.34 mS at 164 uA |
| Zin | 1/(gm T (1 + T)) = 49.0 ohm with the run's T and gm | 39.5 + j5.2 ohm (with C_M) |
| voltage gain, pin to mixer load | Gm R_L ~ 14 dB (architecture, section 5) | 13.6 dB |

So the secondary does drive the source in antiphase with the designed ratio, and the drive at the gate-source is
boosted 2.6 times over a plain common gate's; a plain common-gate stage would need gm = 20 mS (about 1 mA) for
the same match. The input over-matches (39.5 ohm against the equation's 49 ohm), as the plan's review found
(DR-7): the primary's loss and the source tank's reactance are not in the equation. The shunt C_M = 0.5 pF at
RFIN takes out the inductive part, so S11 reads -17.7 dB at 2.44 GHz (`rf` bench, tt).

## 2. Sizes and why

- **M1** sg13_lv_nmos W 80 um, L 0.2 um, 16 fingers: gm 3.33 mS at about 165 uA, gm/Id 20 (moderate inversion);
  L 0.2 um keeps fT and matching (DR-1). A hand DC sweep at tt (drain 0.30 V) gave: W 60 um, 184 uA; W 80 um,
  166 uA; W 120 um, 147 uA for 3.33 mS; 80 um keeps the core near 50 uW with Vgs about 0.38 V.
- **Transformer** Lp 2.5 nH (Ls 15.6 nH), C_C 1 pF, C_M 0.5 pF: from an ideal-bias sweep at tt (Lp 2 to 3.5 nH,
  C_C 0.5 to 2 pF, C_M 0 to 0.6 pF), the best S11 with NF below 5.5 dB and gain near 14.5 dB.
- **Load tank**: 3.5 nH with C_LF 0.76 pF fixed, four bank instances (LSB 55 fF, 2.2% of f0), mixer 100 fF,
  M1's drain and wires; centred at 2.44 GHz at code 3.
- **Banks**: one unit cap_cmim 3.3 x 3.3 um (16.9 fF), binary bits as vector instances of the unit, unit switch
  sg13_lv_nmos 5 um / 0.13 um (R_on 131 ohm at tt, off 3.65 fF).
- **Bias**: beta multiplier MN1 40u/0.5u : MN2 320u/0.5u (K = 8) in weak inversion, pMOS mirror 10u/2u,
  R_B = rppd 2u x 60.5u (7.9 kohm); the replica MR is eight 5u/0.2u instances (half of M1, ~82 uA) under a cascode
  MC whose gate is set from VDDC by the diode MD, so MR's Vds follows M1's. Start-up: MS2 holds a sense node
  low while the loop is off, MS3 then injects into NN; MS1 (a copy of the loop's mirror) turns it off.

## 3. Tuning (DR-12)

Hand runs with an ideal VG (tt devices) gave f0 of the load tank at codes 0 / 3 / 7: 2.628 / 2.440 / 2.245 GHz
(cap typ), 2.730 / 2.545 / 2.345 GHz (cap_bcs), 2.535 / 2.350 / 2.155 GHz (cap_wcs): the band 2.36-2.48 GHz is
reached at both MIM extremes. The S11 minimum follows: 2.610 / 2.425 / 2.235 GHz (typ), 2.705 / 2.520 /
2.330 GHz (bcs), 2.525 / 2.345 / 2.155 GHz (wcs). The recorded code sweep on the final cells (runs/) is owed
with milestone 2.
