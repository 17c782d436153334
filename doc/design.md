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
- **Load tank**: 3.5 nH with C_LF 0.71 pF fixed (21.7 um square, set on the extracted core: doc/layout.md),
  four bank instances (LSB 55 fF, 2.2% of f0), mixer 100 fF, M1's drain and wires; centred at 2.44 GHz at
  code 3. The code lines B2 B1 B0 carry 0.5 pF each to VSS inside the core (doc/layout.md).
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

## 4. gm under mismatch and over corners: the contribution table (DR-1)

Recorded runs outside CI on the schematic of this commit, untrimmed (R_B as drawn, the trim's code-4 centre);
`make contributions` runs them all and writes runs/contributions.txt, which the tables below quote. Each run is
the `gm` bench itself (benches/gm.spice with its includes replaced, gm from `benches/lib/post.tcl gm`: the
central difference dI(VDDC)/d(V(G) - V(S)) on the gate line), made and run by runs/contrib.tcl.

**How the kit draws mismatch.** Only the `*_mismatch` sections of the corner libraries load it. Each kit device
wrapper then draws its own values per instance: sg13_lv_nmos/pmos take `agauss` on delvto (3.9 mV um /
sqrt(W L) nMOS, 2.2 mV um pMOS), factuo (0.5 % um nMOS, 0.33 % um pMOS), W (4 nm) and L (2 nm, once per
instance, not per finger); rppd and rhigh take `gauss` on rsh, W and L (r3_cmc's smm parameters, rppd
1.5 % on rsh); cap_cmim on its area. Every wrapper has an instance switch `mm_ok`: with mm_ok=0 that instance draws nothing. The seed is
`.option seed=N`, as in signoff's samples.

**Method.** For each device group, seeds 1 to 30 with the mismatch libraries loaded and `mm_ok=0` on every kit
instance outside the group (`tclsh runs/contrib.tcl gm-groups CORNER 30`). The group "all" leaves every draw on
and reproduces signoff's own samples value for value (`signoff sim signoff/thaboost.toml gm --corner tt
--samples 30`: 3.46975 and 3.35123 mS at samples 1 and 2, the same here); all draws off reads the centre within
0.04 %. A group's draws are not the same numbers as in the whole sample (switching instances off moves the
seed's random stream), so the check is on the spreads: the groups' root sum of squares against "all". With 30
samples a sigma is known to about +-13 % of itself. Cross-check by sensitivity (`tclsh runs/contrib.tcl
gm-sens`, tt): gm's central differences to a +-1 mV series source at the gate and to L +-2 nm, on M1 and on the
eight replica devices together, times the kit's per-instance sigmas.

sigma(gm)/gm in percent, 30 fixed seeds per corner (share of the groups' summed variance in brackets):

| group | devices | tt | slow | fast |
|---|---|---|---|---|
| M1 | XM1 (80/0.2, one instance) | 2.09 (48 %) | 2.66 (50 %) | 1.52 (46 %) |
| replica | MR1..MR8 (eight 5/0.2) | 1.89 (39 %) | 2.33 (38 %) | 1.44 (41 %) |
| loop pair | MN1, MN2, MNC1, MNC2 | 0.82 (7 %) | 1.02 (7 %) | 0.62 (8 %) |
| pMOS mirrors | MP1..MP4 | 0.58 (4 %) | 0.70 (3 %) | 0.45 (4 %) |
| R_B | rppd XRB1 in cgm_bias | 0.11 (0.1 %) | 0.11 (0.1 %) | 0.10 (0.2 %) |
| rest | MC, MD, RD, start-up, banks, R_G, MIMs | 0.36 (1 %) | 0.42 (1 %) | 0.14 (0.4 %) |
| root sum of squares of the groups | | 3.01 | 3.77 | 2.24 |
| all drawn together (= signoff's 30 samples) | | 3.34 | 4.20 | 2.43 |

The rss and the joint run agree within the 30-sample error. The sensitivity method gives the same two leading
terms at tt: M1 1.39 % of gm per mV at its gate and +0.76 % per nm of L, so 0.975 mV -> 1.35 % and 2 nm ->
1.51 %, together 2.03 % (sampled 2.09 %); the replica -1.37 %/mV and -0.79 %/nm, so 1.38 mV (3.9 mV over
sqrt 8) -> 1.89 % and 0.71 nm -> 0.55 %, together 1.97 % (sampled 1.89 %). M1's share is half its Vt and half
its one L draw; the replica's is mostly Vt. The spread is largest cold (gm/Id rises as the temperature falls).

**Corner centres** (no mismatch; `tclsh runs/contrib.tcl gm-centres`). tt reads 3.2986 mS at 164.2 uA. Each
corner is reached from tt one part after the other (the steps add up to the corner's centre); in brackets the
same part moved alone on tt.

| step | slow | fast |
|---|---|---|
| resistor corner (rppd and rhigh wcs / bcs: R_B, and RD in the replica) | -6.67 % (alone -6.67 %) | +7.88 % (alone +7.88 %) |
| + temperature (-20 C / 85 C) | -1.60 % (alone -1.75 %) | +0.34 % (alone +0.35 %) |
| + rails (1.08 / 0.27 V, 1.32 / 0.33 V) | -1.02 % (alone -1.04 %) | +1.22 % (alone +1.00 %) |
| + MOS process (ss / ff): inversion level | -0.23 % (alone -0.38 %, with MIM) | +3.42 % (alone +1.80 %, with MIM) |
| + MIM, HBT, diode corners | 0.00 % | 0.00 % |
| centre (= `signoff sim ... gm --corner slow / fast`) | 2.9848 mS, -9.52 % | 3.7227 mS, +12.86 % |

The resistor corner is 70 % of the slow centre and 61 % of the fast one, and nearly all of it is R_B's: the
kit's rppd sheet moves +-10 % at wcs / bcs, and -6.67 % at the exponent below is R_B +9.5 %. gm follows R_B
with an exponent of -0.76, not -1 (`gm-sens`: R_B's length -5 % / +5 % gives 3.4297 / 3.1782 mS), so a trim step in R_B moves gm by 0.76 of it.

**What an ideal trim at 27 C leaves** (`tclsh runs/contrib.tcl gm-trim slow|fast 30`: each seed read on its
corner's process and passives at 27 C and 1.20 / 0.30 V, where production trims, then at the corner):

| | slow | fast |
|---|---|---|
| at 27 C, nominal rails: centre (no mismatch) | 3.0683 mS, -6.98 % | 3.6214 mS, +9.78 % |
| at 27 C, nominal rails: 30 seeds, mean and sigma | 3.0852 mS, 3.57 % | 3.6378 mS, 3.14 % |
| at the corner after an unquantised trim: mean, sigma | -2.65 %, 0.61 % | +2.70 %, 0.73 % |
| at the corner after an unquantised trim: worst of 30 | -3.68 % | +3.91 % |

**For the trim.** At every corner M1 and the replica carry 85-90 % of gm's variance, in nearly equal parts; the
loop pair 7-8 %, the mirrors 3-4 %, R_B's own matching 0.1 %. So the trim's segments need no matching care, and
the range is set by R_B's corner spread and the process at 27 C together (-7.0 % / +9.8 %) and 2.5 to 3 sigma of
M1 and the replica at 27 C (3.1-3.6 %): parts read -15.9 % to +17.6 % at 2.5 sigma (-17.7 % to +19.2 % at 3
sigma). Correcting them takes gm +18.9 % / -15.0 % (+21.5 % / -16.1 %), that is R_B -20 % / +24 % (-23 % / +26
%) with the exponent -0.76. The side that raises gm (slow parts, R_B shorter) needs the four steps below code 4;
-18 % to +18 % of gm falls short there by about 1 % at 2.5 sigma. What the trim cannot take out is the
temperature and rail drift of the centre, -2.7 % cold and +2.7 % hot, with 0.6-0.7 % sigma: the post-trim worst
is about 3.9 % plus half an LSB, so an LSB of 5-6 % of gm (6.6-7.9 % of R_B) leaves the row's 15 % with margin,
and 4 steps x 5.5 % = 22 % reach the slow side, 3 x 5.5 % = 16.5 % the fast side. Halving the replica's area to
save power raises its term by sqrt 2 (1.89 -> 2.7 % at tt) and the 27 C sigma from 3.3 % to about 3.8 %, which
widens the range needed by about 1.3-1.5 % each side; the trim then still holds it.

## 5. Noise contributions at 2.44 GHz (DR-8)

`tclsh runs/contrib.tcl noise tt` and `... noise fast`: the `rf` bench's circuit as it stands (tuning code 3,
mixer load, noiseless 50 ohm source, F = 1 + inoise^2 / (4 k 290 K 50 ohm)), schematic, with the noise line
turned into `noise v(out) vs lin 1 2.44e9 2.44e9 1`, whose summary point leaves every device's output noise
density in the noise1 plot (written as an ascii raw file; names there may hold spaces). The densities are in
V/sqrt(Hz); squared, the device totals add up to onoise_spectrum^2 within 0.01 % at both corners (the script
fails above 1 %). Each share of F-1 is a device's part of onoise^2 times F-1 from the bench's own nf_db.
`tclsh runs/contrib.tcl selftest` checks the reader on two resistors of known shares, in both orders, and
that a truncated or missing file fails.

| source | tt: of F-1 | share | fast: of F-1 | share |
|---|---|---|---|---|
| load coil's series R (617 ohm parallel at f0) | 1.755 | 66.4 % | 1.931 | 66.7 % |
| M1 | 0.355 | 13.4 % | 0.382 | 13.2 % |
|   M1: channel (idid) / induced gate noise (igig) / gate R | 0.262 / 0.091 / 0.002 | | 0.281 / 0.098 / 0.003 | |
| bank switches (on switches' channels) | 0.128 | 4.8 % | 0.118 | 4.1 % |
| mixer's 10 kohm | 0.107 | 4.0 % | 0.118 | 4.1 % |
| code-line drivers, the bench's 1 kohm on B2 B1 B0 | 0.107 | 4.0 % | 0.117 | 4.0 % |
| transformer secondary's R | 0.094 | 3.6 % | 0.116 | 4.0 % |
| transformer primary's R | 0.088 | 3.3 % | 0.102 | 3.5 % |
| bank and C_LF MIMs' series R | 0.008 | 0.3 % | 0.007 | 0.3 % |
| R_G (rhigh) | 0.001 | 0.03 % | 0.001 | 0.05 % |
| C_C, C_M series R | 0.0003 | | 0.0004 | |
| bias devices (cgm_bias, gm_mirror) | < 0.0001 | | < 0.0001 | |
| total F-1 (NF) | 2.643 (5.61 dB) | | 2.893 (5.90 dB) | |

The load coil's loss is two thirds of F-1 at both corners, as the plan said; M1 (0.36) and the transformer
(0.18 together) sit below their budgets (0.6-0.9 and 0.4). F-1 grows only 9 % from tt to fast rather than by
358/300: gm and so Gm are 13 % higher there, which lowers every output-side share. Almost all of the bench
drivers' share is the 1 kohm on B2 (0.107 of 0.107). B2 is low at code 3, so its 20 switches are off; the
likely path is their gate overlap, which ties the floating bottom plates of the MSB caps to a resistive line. A hand run of the same
deck with 10 pF from B2 to ground (scratch, not committed) read NF 5.46 dB, gain 13.97 dB, S11 -18.0 dB against
5.61 dB, 13.56 dB, -17.7 dB: the code line is a loss in the tank as well as a noise source. This is a finding
for the bank and its pins, not yet a change: a series resistor in each bank's gate line (the gate then follows
the plate at RF) or a local MIM to VSS on each code line would take it out.

## 6. M1 as the kit's RF variant (rfmode=1)

sg13_lv_nmos with `rfmode=1` selects the model card sg13g2_lv_nmos_psp_rf (PSP with NQS, `swnqs = 5`), adds
gate resistance (rshg 3 ohm/sq, rgo 40) and the substrate network (rwell, rbulk), changes the charge geometry
(dlq, dwq) and the fringe cap; the DC card is the same. The
run: a scratch copy of this commit with " rfmode=1" appended to XM1 in build/xschem/lna_core.spice (not
committed), then `signoff sim signoff/thaboost.toml rf --corner tt` and `... stab --corner tt` in both trees,
schematic; the noise split with `tclsh runs/contrib.tcl noise tt` in the copy.

| figure at tt | plain | rfmode=1 |
|---|---|---|
| gm (gm bench), mS | 3.2986 | 3.2986 |
| S11 at 2.44 GHz, dB | -17.71 | -16.35 |
| gain at 2.44 GHz, dB | 13.56 | 12.96 |
| NF at 2.44 GHz, dB | 5.61 | 6.09 |
| gain peak f0, GHz | 2.465 | 2.457 |
| kmin 0.1-10 GHz (at 10 GHz), mu_min, max abs(Delta) | 3.98, 1.020, 0.763 | 4.26, 1.024, 0.710 |

With rfmode=1 M1's share of F-1 rises from 0.36 to 0.66 (channel 0.31, gate resistance 0.13, induced gate noise
0.10, substrate network 0.11) and the load coil's from 1.75 to 1.86 (less gain), F-1 3.06. The same change at
fast (`signoff sim ... rf --corner fast` in the copy) read NF 6.39 dB, gain 11.95 dB, S11 -12.92 dB against
5.90 dB, 12.24 dB, -13.96 dB with the plain model. The plain model thus reads NF about 0.5 dB low and S11 about
1 dB better for a device of 16 fingers of 5 um; the margins of the nf row at fast (1.1 dB) and of the s11 row
at fast (2.9 dB) should be judged with the RF variant, and its gate resistance counts against the drawn
core's gate strap. Stability is not worse with it.
