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
  R_B a trimmed rppd chain, all W 2u: RBT 50.36u (6.56 kohm, fixed) in series with RB2 13.46u (1.78 kohm),
  RB1 6.44u (870 ohm) and RB0 3.05u (430 ohm), each of the three shorted by its switch MT2 / MT1 / MT0
  (sg13_lv_nmos 40u/0.13u, 4 fingers, R_on 17.5 ohm at ss, -20 C, 1.08 V) when its bit of T2 T1 T0 is 1:
  9.64 kohm at code 0, 7.88 kohm at code 4 (T2 alone: the former single R_B, the untrimmed centre), 6.56 kohm
  plus three R_on at code 7; the replica MR is eight 5u/0.2u instances (half of M1, ~82 uA) under a cascode
  MC whose gate is set from VDDC by the diode MD, so MR's Vds follows M1's. Start-up: MS2 holds a sense node
  low while the loop is off, MS3 then injects into NN; MS1 (a copy of the loop's mirror) turns it off.

## 3. Tuning (DR-12)

Hand runs with an ideal VG (tt devices) gave f0 of the load tank at codes 0 / 3 / 7: 2.628 / 2.440 / 2.245 GHz
(cap typ), 2.730 / 2.545 / 2.345 GHz (cap_bcs), 2.535 / 2.350 / 2.155 GHz (cap_wcs): the band 2.36-2.48 GHz is
reached at both MIM extremes. The S11 minimum follows: 2.610 / 2.425 / 2.235 GHz (typ), 2.705 / 2.520 /
2.330 GHz (bcs), 2.525 / 2.345 / 2.155 GHz (wcs). The recorded code sweep on the final cells (runs/) is owed
with milestone 2.

## 4. gm under mismatch and over corners: the contribution table (DR-1)

Recorded runs outside CI on the schematic of this commit (R_B as the trimmed chain of section 2);
`make contributions` runs them all and writes runs/contributions.txt, which the tables below quote. Each run is
the `gm` bench itself (benches/gm.spice with its includes replaced, figures from `benches/lib/post.tcl gm`: the
central difference dI(VDDC)/d(V(G) - V(S)) on the gate line), made and run by runs/contrib.tcl. The bench
searches the trim at 27 C and 1.20 / 0.30 V (codes 0-7) and then reads every code at the corner. The
contributions are of the untrimmed gm, `gm_untrimmed_ms`, the corner's gm at code 4 (R_B 7.88 kohm, the former
single R_B): that is the spread the trim has to take out, and it is a smooth function of each draw, so the
groups' variances add. The trimmed `gm_ms` is a quantised choice of code; its spread does not split by groups
and is given below the tables, with the trim as built.

**How the kit draws mismatch.** Only the `*_mismatch` sections of the corner libraries load it. Each kit device
wrapper then draws its own values per instance: sg13_lv_nmos/pmos take `agauss` on delvto (3.9 mV um /
sqrt(W L) nMOS, 2.2 mV um pMOS), factuo (0.5 % um nMOS, 0.33 % um pMOS), W (4 nm) and L (2 nm, once per
instance, not per finger); rppd and rhigh take `gauss` on rsh, W and L (r3_cmc's smm parameters, rppd
1.5 % on rsh); cap_cmim on its area. Every wrapper has an instance switch `mm_ok`: with mm_ok=0 that instance
draws nothing. The seed is `.option seed=N`, as in signoff's samples. The netlists now hold 48 kit instances
that draw (the R_B chain adds three segments and three switches), so each seed's draws differ from those
before the trim.

**Method.** For each device group, seeds 1 to 30 with the mismatch libraries loaded and `mm_ok=0` on every kit
instance outside the group (`tclsh runs/contrib.tcl gm-groups CORNER 30`; the script fails if a group holds no
instance). The group "all" leaves every draw on and reproduces signoff's own samples value for value: the 90
runs of `tclsh runs/contrib.tcl gm-trim tt|slow|fast 30` (the same decks) read the same gm_ms,
gm_untrimmed_ms, gm27_c4_ms and trim_code as `signoff sim signoff/thaboost.toml gm --corner C --samples 30`
at every sample of tt, slow and fast (gm_untrimmed_ms 3.26641 and 3.41191 mS at tt samples 1 and 2). All
draws off reads the centre within 0.1 %. A group's draws are not the same numbers as in the whole sample
(switching instances off moves the seed's random stream), so the check is on the spreads: the groups' root sum
of squares against "all". With 30 samples a sigma is known to about +-13 % of itself. Cross-check by
sensitivity (`tclsh runs/contrib.tcl gm-sens`, tt): gm's central differences to a +-1 mV series source at the
gate and to L +-2 nm, on M1 and on the eight replica devices together, times the kit's per-instance sigmas.

sigma(gm)/gm of the untrimmed gm (code 4) in percent, 30 fixed seeds per corner (share of the groups' summed
variance in brackets):

| group | devices | tt | slow | fast |
|---|---|---|---|---|
| M1 | XM1 (80/0.2, one instance) | 2.09 (48 %) | 2.66 (50 %) | 1.53 (47 %) |
| replica | MR1..MR8 (eight 5/0.2) | 1.89 (39 %) | 2.33 (38 %) | 1.44 (41 %) |
| loop pair | MN1, MN2, MNC1, MNC2 | 0.82 (7 %) | 1.02 (7 %) | 0.62 (8 %) |
| pMOS mirrors | MP1..MP4 | 0.58 (4 %) | 0.70 (3 %) | 0.45 (4 %) |
| R_B chain | rppd RBT, RB2, RB1, RB0 and switches MT2..MT0 in cgm_bias | 0.11 (0.1 %) | 0.11 (0.1 %) | 0.10 (0.2 %) |
| rest | MC, MD, RD, start-up, banks, R_G, MIMs | 0.36 (1 %) | 0.42 (1 %) | 0.14 (0.4 %) |
| root sum of squares of the groups | | 3.01 | 3.77 | 2.24 |
| all drawn together (= signoff's 30 samples, gm_untrimmed_ms) | | 3.10 | 3.94 | 2.25 |

The rss and the joint run agree within the 30-sample error. The sensitivity method gives the same two leading
terms at tt: M1 1.39 % of gm per mV at its gate and +0.76 % per nm of L, so 0.975 mV -> 1.35 % and 2 nm ->
1.51 %, together 2.03 % (sampled 2.09 %); the replica -1.37 %/mV and -0.79 %/nm, so 1.38 mV (3.9 mV over
sqrt 8) -> 1.89 % and 0.71 nm -> 0.56 %, together 1.97 % (sampled 1.89 %). M1's share is half its Vt and half
its one L draw; the replica's is mostly Vt. The spread is largest cold (gm/Id rises as the temperature falls).
The groups other than R_B read the same sigmas as before the trim (single R_B) to 0.01 %, as expected when
only the group's own instances draw; "all" moved (3.34 / 4.20 / 2.43 % before), since the new instances change
what each seed draws for the others.

**Corner centres** (no mismatch, code 4; `tclsh runs/contrib.tcl gm-centres`). tt reads 3.2982 mS at 164.1 uA.
Each corner is reached from tt one part after the other (the steps add up to the corner's centre); in brackets
the same part moved alone on tt.

| step | slow | fast |
|---|---|---|
| resistor corner (rppd and rhigh wcs / bcs: R_B, and RD in the replica) | -6.60 % (alone -6.60 %) | +7.78 % (alone +7.78 %) |
| + temperature (-20 C / 85 C) | -1.62 % (alone -1.77 %) | +0.38 % (alone +0.38 %) |
| + rails (1.08 / 0.27 V, 1.32 / 0.33 V) | -1.04 % (alone -1.06 %) | +1.24 % (alone +1.01 %) |
| + MOS process (ss / ff): inversion level | -0.23 % (alone -0.38 %, with MIM) | +3.40 % (alone +1.79 %, with MIM) |
| + MIM, HBT, diode corners | 0.00 % | 0.00 % |
| centre (= `signoff sim ... gm --corner slow / fast`, gm_untrimmed_ms) | 2.9852 mS, -9.49 % | 3.7204 mS, +12.80 % |

The resistor corner is 70 % of the slow centre and 61 % of the fast one, and nearly all of it is R_B's: the
kit's rppd sheet moves +-10 % at wcs / bcs, and -6.60 % at the exponent below is R_B +9.5 %. gm follows R_B
with an exponent of about -0.76, not -1 (`gm-sens`: every segment's length -5 % / +5 % gives 3.4278 / 3.1791
mS, d ln gm / d ln L = -0.753; the segments' 35 ohm heads and the switch's R_on, 1.5 % of R_B at code 4, do not
scale), so a trim step in R_B moves gm by 0.76 of it.

**The trim as built.** Each corner's own search at 27 C and 1.20 / 0.30 V, on the corner's process and
passives, no mismatch (`signoff sim signoff/thaboost.toml gm --corner tt|slow|fast --samples 0`, gm27_cK_ms;
`gm-centres` prints the same figures), schematic:

| code | R_B | tt | slow | fast |
|---|---|---|---|---|
| 0 | 9.64 kohm | 2.8233 mS (-14.40 %) | 2.6274 mS (-14.42 %) | 3.1036 mS (-14.20 %) |
| 1 | 9.23 kohm | 2.9212 | 2.7183 | 3.2101 |
| 2 | 8.79 kohm | 3.0331 | 2.8227 | 3.3310 |
| 3 | 8.37 kohm | 3.1483 | 2.9296 | 3.4563 |
| 4 | 7.88 kohm | 3.2982 (-0.95 % from 3.33 mS) | 3.0701 (-7.80 %) | 3.6174 (+8.63 %) |
| 5 | 7.46 kohm | 3.4376 | 3.1995 | 3.7691 |
| 6 | 7.02 kohm | 3.5999 | 3.3508 | 3.9445 |
| 7 | 6.61 kohm | 3.7705 mS (+14.32 %) | 3.5090 mS (+14.30 %) | 4.1303 mS (+14.18 %) |
| steps 0-1 .. 6-7, % | | 3.47 3.83 3.80 4.76 4.23 4.72 4.74 | 3.46 3.84 3.79 4.80 4.21 4.73 4.72 | 3.43 3.77 3.76 4.66 4.19 4.66 4.71 |
| code chosen, gm at the corner with it | | 4, 3.2982 mS | 6, 3.2568 mS | 2, 3.4389 mS |

(R_B from the segments' design values, 260 ohm/sq and 35 ohm of heads each, and about 15 ohm for each switch
that is on; in brackets against code 4, or for code 4 against the 3.33 mS aim.) The switches short
binary-weighted segments, so each code step takes about the same 415-495 ohm out of R_B, a larger part of a
smaller R_B: with gm as R_B^-0.76 the steps grow from 3.4 % at code 0 to 4.7 % at code 7 (the 3-to-4 step,
4.7-4.8 %, is the largest, 495 ohm: RB2 is 40 ohm more than twice RB1, and one switch fewer is on).
The plan (architecture, section 5a) asked for at least -18 % / +18 % of gm with an LSB <= 5 %. The LSB is met (4.80 % at most); **the range is short: -14.4 % / +14.3 % about code 4 at every
corner**, 3.6-3.8 % short on each side.

What the short range means, over the 30 fixed-seed samples a corner (`signoff sim signoff/thaboost.toml gm
--corner C --samples 30`, one corner at a time, schematic; `gm-trim` reads the same):

| 30 samples | tt | slow | fast |
|---|---|---|---|
| gm_untrimmed_ms, least / greatest | 3.0975 / 3.4914 mS (-7.0 / +4.8 %) | 2.7533 / 3.2128 mS (-17.3 / -3.5 %) | 3.5543 / 3.8873 mS (+6.7 / +16.7 %) |
| gm_untrimmed_ms, mean, sigma | 3.3120 mS, 3.10 % | 3.0002 mS, 3.94 % | 3.7320 mS, 2.25 % |
| code 4 at 27 C / nominal rails (gm27_c4_ms), mean, sigma | 3.3120 mS, 3.10 % | 3.0836 mS, 3.34 % | 3.6318 mS, 2.91 % |
| trim_code histogram (code:samples) | 3:6 4:17 5:6 6:1 | 4:1 5:7 6:18 7:4 | 0:3 1:5 2:17 3:5 |
| gm at 27 C with the chosen code, against 3.33 mS | -2.06 to +1.99 % | -1.99 to +1.97 % | -2.35 to +1.52 % |
| gm_ms (trimmed), least / greatest | 3.2613 / 3.3962 mS (-2.1 / +2.0 %) | 3.1596 / 3.3360 mS (-5.1 / +0.2 %) | 3.3494 / 3.5011 mS (+0.6 / +5.1 %) |
| gm_ms (trimmed), mean, sigma | 3.3186 mS, 1.24 % | 3.2485 mS, 1.52 % | 3.4272 mS, 1.12 % |

Untrimmed, 2 of the 90 samples fall outside the row's 2.833-3.829 mS (2.7533 mS at slow, 3.8873 mS at fast);
trimmed, all 90 lie within -5.1 % / +5.1 % of 3.33 mS, with about 10 % of margin to the row at both ends. No
sample ran out of range: at slow 4 chose code 7 and at fast 3 chose code 0, and each still landed within half
a step of 3.33 mS at 27 C. The short range shows beyond that. At 27 C the slow parts sit at -7.80 % and the
fast at +8.63 %, so code 7 brings a slow part to within half a step of 3.33 mS only down to 2.2 sigma of the
samples (3.34 %), and code 0 a fast part up to 3.1 sigma (2.91 %). A slow part at 2.5 sigma needs +18.3 % and
gets +14.3 %: it reads -3.4 % at 27 C and about -6.0 % at -20 C (the cold drift below); at 3 sigma it needs
+20.5 % and reads -5.2 % and about -7.8 %. A fast part at 3 sigma needs -15.3 % and reads +1.3 % at 27 C and
about +4.2 % at 85 C. So the short range costs the slow side its tails (a 3-sigma slow part ends about 3 %
further from 3.33 mS than with +18 % at code 7), not the row: every case above stays within 8 % of 3.33 mS
against the row's 15 %. What the plan's +-18 % would buy is margin for the extracted core and for a smaller
replica (below). It cannot be had together with an LSB <= 5 % from three bits about code 4: three steps up of
at most 5 % reach +15.8 % even with equal ratios (four steps down reach -17.7 %), and the chain's equal-ohm
steps, which grow with code, reach less. The raise side (+18.3 % at 2.5 sigma, +20.5 % at 3 sigma at slow)
needs a fourth bit, or the untrimmed centre moved to code 3 with steps equal in ratio (four up, three down:
+21.6 % / -13.6 % at 5 %, which covers slow at 3 sigma and leaves fast at 2.5 sigma, -14.2 %, 0.6 % short).

**What the trim at 27 C cannot take out** (`tclsh runs/contrib.tcl gm-trim slow|fast 30`: each sample's gm at
the corner over its own gm at 27 C and 1.20 / 0.30 V, both at code 4, i.e. an unquantised trim):

| | slow | fast |
|---|---|---|
| at 27 C, nominal rails: centre (no mismatch), against tt | 3.0701 mS, -6.91 % | 3.6174 mS, +9.68 % |
| at 27 C, nominal rails: 30 seeds, mean and sigma | 3.0836 mS, 3.34 % | 3.6318 mS, 2.91 % |
| at the corner after an unquantised trim: mean, sigma | -2.72 %, 0.60 % | +2.78 %, 0.69 % |
| at the corner after an unquantised trim: worst of 30 | -4.01 % | +4.17 % |

The trimmed samples' means (-2.4 % at slow, +2.9 % at fast against 3.33 mS) are mostly this drift; their sigma
(1.1-1.5 %) is the half-step quantisation (up to +-2.4 % at 27 C) and the drift's own 0.6-0.7 %.

**For the trim and the replica.** At every corner M1 and the replica carry 85-90 % of gm's variance, in nearly
equal parts; the loop pair 7-8 %, the mirrors 3-4 %, the R_B chain's own matching (segments and switches) 0.1 %.
So the chain's segments need no matching care; the range is set by R_B's corner spread with the process at 27 C
(-7.8 % / +8.6 % from 3.33 mS) and 2.5 to 3 sigma of M1 and the replica at 27 C (2.9-3.3 %), which the chain
as built covers to 2.2 sigma on the slow side and 3.1 sigma on the fast side. Halving the replica's area to save
power raises its term by sqrt 2 (1.89 -> 2.7 % at tt) and the 27 C sigma from 3.3 % to about 3.8 % at slow:
with this chain a 3-sigma slow part would then read about -6.6 % at 27 C and -9 % at -20 C, still inside the
row, but with the range then covering under 2 sigma at slow, such a change wants the wider range first.

## 5. Noise contributions at 2.44 GHz (DR-8)

`tclsh runs/contrib.tcl noise tt` and `... noise fast` (in `make contributions`, this commit): the `rf` bench's
circuit as it stands (tuning code 3, trim code 4, mixer load, noiseless 50 ohm source, F = 1 + inoise^2 /
(4 k 290 K 50 ohm)), schematic, with the noise line
turned into `noise v(out) vs lin 1 2.44e9 2.44e9 1`, whose summary point leaves every device's output noise
density in the noise1 plot (written as an ascii raw file; names there may hold spaces). The densities are in
V/sqrt(Hz); squared, the device totals add up to onoise_spectrum^2 within 0.01 % at both corners (the script
fails above 1 %). Each share of F-1 is a device's part of onoise^2 times F-1 from the bench's own nf_db.
`tclsh runs/contrib.tcl selftest` checks the reader on two resistors of known shares, in both orders, and
that a truncated or missing file fails.

| source | tt: of F-1 | share | fast: of F-1 | share |
|---|---|---|---|---|
| load coil's series R (617 ohm parallel at f0) | 1.755 | 66.4 % | 1.932 | 66.7 % |
| M1 | 0.355 | 13.4 % | 0.382 | 13.2 % |
|   M1: channel (idid) / induced gate noise (igig) / gate R | 0.262 / 0.091 / 0.002 | | 0.281 / 0.098 / 0.003 | |
| bank switches (on switches' channels) | 0.128 | 4.8 % | 0.119 | 4.1 % |
| mixer's 10 kohm | 0.107 | 4.0 % | 0.118 | 4.1 % |
| code-line drivers, the bench's 1 kohm on B2 B1 B0 | 0.107 | 4.0 % | 0.117 | 4.0 % |
| trim-line drivers, the bench's 1 kohm on T2 T1 T0 | < 0.0001 | | < 0.0001 | |
| transformer secondary's R | 0.094 | 3.6 % | 0.116 | 4.0 % |
| transformer primary's R | 0.088 | 3.3 % | 0.102 | 3.5 % |
| bank and C_LF MIMs' series R | 0.008 | 0.3 % | 0.007 | 0.3 % |
| R_G (rhigh) | 0.001 | 0.03 % | 0.001 | 0.05 % |
| C_C, C_M series R | 0.0003 | | 0.0004 | |
| bias devices (cgm_bias with the R_B chain and its switches, gm_mirror) | < 0.0001 | | < 0.0001 | |
| total F-1 (NF) | 2.643 (5.61 dB) | | 2.894 (5.90 dB) | |

The load coil's loss is two thirds of F-1 at both corners, as the plan said; M1 (0.36) and the transformer
(0.18 together) sit below their budgets (0.6-0.9 and 0.4). F-1 grows only 9 % from tt to fast rather than by
358/300: gm and so Gm are 13 % higher there at code 4 (a trimmed fast part, about 3 % above tt, would read
somewhat more F-1; not run), which lowers every output-side share. The figures are those before the trim within
0.002 of F-1: the trim chain and its drivers add nothing at 2.44 GHz. Almost all of the bench
drivers' share is the 1 kohm on B2 (0.107 of 0.107). B2 is low at code 3, so its 20 switches are off; the
likely path is their gate overlap, which ties the floating bottom plates of the MSB caps to a resistive line. A hand run of the same
deck with 10 pF from B2 to ground (scratch, not committed; on the schematic before the trim, not repeated) read NF 5.46 dB, gain 13.97 dB, S11 -18.0 dB against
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
