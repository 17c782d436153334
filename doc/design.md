# thaboost — design notes

How the first circuit was sized, and what the technique does in it. Every figure names the run that made it and
comes from the schematic (xschem cells, kit devices, estimated wire loads) unless it says otherwise; the drawn
core and its extraction are in doc/layout.md. The `signoff sim` runs quoted here carry `--schematic` (without it
signoff simulates the extracted core) unless they say the core is extracted, as in sections 11 to 13, and
runs/contrib.tcl builds its decks from build/xschem.

## 1. The technique, against its equations

`make technique` (runs/technique.spice: a hand deck at the typical corner, tt / 1.20 V / 0.30 V / 27 C,
tuning code 3, trim code 4, mixer load; it reads M1's gm by device name, which only the schematic has), on the
cells of this landing (schematic: the core's wiring is not in it, so its load tank peaks near 2.53 GHz rather
than at the extracted core's 2.44 GHz), printed:

| quantity | equation (reference, section 3.1) | run |
|---|---|---|
| secondary's voltage per volt at the pin, T | k n = 0.8 x 2.5 = 2 | 1.94, at 158 deg (antiphase less the secondary's loss and tank phase) |
| gate-source drive per volt at the pin | 1 + T = 3 | 2.55 (C_C against Cgs, and the 22 deg off antiphase) |
| M1's gm at the bias the loop sets | 3.33 mS | 3.34 mS at 164 uA |
| Zin | 1/(gm T (1 + T)) = 52.7 ohm with the run's T and gm | 41.3 + j9.7 ohm (with C_M) |
| voltage gain, pin to mixer load | Gm R_L ~ 14 dB (architecture, section 5) | 12.8 dB (schematic, tank off centre) |

So the secondary does drive the source in antiphase with about the designed ratio, and the drive at the
gate-source is boosted 2.55 times over a plain common gate's; a plain common-gate stage would need gm = 20 mS
(about 1 mA) for the same match. The input over-matches (41 ohm against the equation's 53 ohm), as the plan's
review found (DR-7): the primary's loss and the source tank's reactance are not in the equation. The shunt
C_M = 0.5 pF at RFIN takes out most of the inductive part; with the drawn core extracted and its tank at
2.44 GHz, S11 reads -18.4 dB, gain 13.68 dB at tt (`signoff sim signoff/thaboost.toml rf --corner tt`,
doc/layout.md). The first landing's run of this deck (eight-instance replica, wire estimates, C_LF 0.76 pF)
read T 2.02, drive 2.60, Zin 39.5 + j5.2 ohm and 13.6 dB.

## 2. Sizes and why

- **M1** sg13_lv_nmos W 80 um, L 0.2 um, 16 fingers: gm 3.33 mS at about 165 uA, gm/Id 20 (moderate inversion);
  L 0.2 um keeps fT and matching (DR-1). A hand DC sweep at tt (drain 0.30 V) gave: W 60 um, 184 uA; W 80 um,
  166 uA; W 120 um, 147 uA for 3.33 mS; 80 um keeps the core near 50 uW with Vgs about 0.38 V.
- **Transformer** Lp 2.5 nH (Ls 15.6 nH), C_C 1 pF, C_M 0.5 pF: from an ideal-bias sweep at tt (Lp 2 to 3.5 nH,
  C_C 0.5 to 2 pF, C_M 0 to 0.6 pF), the best S11 with NF below 5.5 dB and gain near 14.5 dB.
- **Load tank**: 3.5 nH with C_LF 0.71 pF fixed (cap_cmim 21.75 um square, set so that the extracted core's
  tank sits at 2.44 GHz at code 3: doc/layout.md), four bank instances (LSB 55 fF, 2.2% of f0), mixer 100 fF,
  M1's drain and wires. The schematic lacks the drawn wiring's capacitance, so its load tank peaks higher than
  the extracted one (section 5 gives the schematic's f0). Each code line B2 B1 B0 carries a 0.5 pF cap_cmim to
  VSS inside the core (CB2 CB1 CB0, 21.0 x 15.9 um): the switches' gates then sit at RF ground, where before a
  code line's driver resistance loaded the tank through the off switches' overlap (section 5).
- **Banks**: one unit cap_cmim 3.3 x 3.3 um (16.9 fF), binary bits as vector instances of the unit, unit switch
  sg13_lv_nmos 5 um / 0.13 um (R_on 131 ohm at tt, off 3.65 fF).
- **Bias**: beta multiplier MN1 40u/0.5u : MN2 320u/0.5u (K = 8) in weak inversion, pMOS mirror 10u/2u,
  R_B a trimmed rppd chain, all W 2u: RBT 50.36u (6.56 kohm, fixed) in series with RB2 13.46u (1.78 kohm),
  RB1 6.44u (870 ohm) and RB0 3.05u (430 ohm), each of the three shorted by its switch MT2 / MT1 / MT0
  (sg13_lv_nmos 40u/0.13u, 4 fingers, R_on 17.5 ohm at ss, -20 C, 1.08 V) when its bit of T2 T1 T0 is 1:
  9.64 kohm at code 0, 7.88 kohm at code 4 (T2 alone: the former single R_B, the untrimmed centre), 6.56 kohm
  plus three R_on at code 7. The replica MR is four separate 5u/0.2u instances (each a copy of one M1 finger;
  M1/4), fed 4 x 10.1 uA by MP3 (50u/2u, 10 fingers: 5 x MP2), so each instance carries the current it has
  always carried, and VG and gm are unchanged (gm 3.3223 mS at code 8 at tt with two instances and with four:
  the gm bench without samples, extracted core). Its cascode MC is 40u/0.2u (8 fingers of 5u, two an instance,
  5.05 uA a finger), with its gate set from VDDC by the diode MD (5u/0.2u, fed 4.0 uA by MP4), so MR's Vds
  follows M1's. RD, the replica's copy of the secondary's 17.1 ohm DC drop, is rppd 10u x 2.36u (68 ohm, 4 x
  17.1 ohm at M1/4 of the current). Two instances (M1/8, chosen because the trim takes out their mismatch) drew
  sigma(Vt) 2.8 mV, three quarters of gm's spread (section 4), and with the redrawn core one slow sample of 30
  ran past the trim's upper end (doc/failures.md item 63); four cost 25 uW at tt (below). Start-up:
  MS2 holds a sense node low while the loop is off, MS3 then injects into NN; MS1 (a copy of the loop's mirror)
  turns it off.
- **Power** (`signoff sim signoff/thaboost.toml startup --corner tt --at tramp=1u`, extracted core, supply
  leads, commit 945c912; the same in the CI run of cb66294): 124.4 uW in all at tt (p_total_uw 124.352), of which the core from VDDC 49.7 uW (p_core_uw 49.717,
  165.8 uA; the stretch row allows 50 uW) and the bias from VDDB 74.6 uW. The two-instance replica read 98.9 uW
  (the same bench on the schematic, recorded with that replica), the eight-instance one 171.6 uW.

## 3. Tuning (DR-12)

The code sweep on the final cells with the drawn core extracted (`make crossings`, runs/crossings.md part 4:
the `rf` bench at tt devices, 27 C, MIM at bcs or wcs, every tuning code) gave the load tank's gain peak
f0_ghz and the input's S11 minimum s11_min_ghz at codes 0 / 3 / 7:

| MIM | f0, GHz | S11 minimum, GHz |
|---|---|---|
| bcs (low C) | 2.723 / 2.539 / 2.358 | 2.701 / 2.523 / 2.344 |
| wcs (high C) | 2.537 / 2.352 / 2.171 | 2.531 / 2.350 / 2.172 |

So codes 0-7 cover 2.36-2.48 GHz at both MIM extremes: code 7 at bcs reaches 2.358 GHz (2 MHz to spare) and
code 0 at wcs 2.537 GHz. The core alone (signoff/lna_core.toml, `core_f0`, extracted) gives the same reach
at the slow and fast corners (doc/layout.md: code 0 at slow 2.523 GHz, code 7 at fast 2.346 GHz), and the
row load_f0 holds code 3 inside the band where it stays so. Off the design code the gain at 2.44 GHz falls as
the tank leaves the carrier (down to 8.0 dB at bcs code 0 and 5.8 dB at wcs code 7, runs/crossings.md),
which is what the code is for: a code chosen for the part's own MIM value brings the tank back to the carrier.
The first landing's hand runs (ideal VG, schematic with wire estimates) had given 2.345 GHz at bcs code 7 and
2.535 GHz at wcs code 0.

## 4. gm under mismatch and over corners: the contribution table (DR-1)

*This section and section 5 are the three-bit design's record (R_B of 6.56 k + 1.78 k + 870 + 430 ohm, code 4
untrimmed, before the power-down): runs/contributions.txt was not rerun on the four-bit trim of section 10 (its
generator runs/contrib.tcl now reads the sixteen codes, code 8 and rb_trim's segments). Its device shares of
sigma(gm) describe the two-instance replica; the replica is now four instances (section 2), whose term should
fall by sqrt 2 (to about 2.8 / 3.5 / 2.2 % at tt / slow / fast; not rerun: the gm runs of `make spread` at 945c912
read the untrimmed sigma 3.55 / 4.38 / 2.73 % with everything drawn, extracted core, worked out by hand from their
gm_untrimmed_ms); the trim's figures here are the old chain's.*

Recorded runs outside CI on the schematic of this commit (R_B as the trimmed chain of section 2, the replica of
two instances, the code-line caps in the core); `make contributions` runs them all and writes
runs/contributions.txt, which the tables below quote. Each run is the `gm` bench itself (benches/gm.spice with
its includes replaced, figures from `benches/lib/post.tcl gm`: the central difference dI(VDDC)/d(V(G) - V(S))
on the gate line), made and run by runs/contrib.tcl from the xschem netlists in build/xschem (never through
signoff, so never the extracted core). The bench searches the trim at 27 C and 1.20 / 0.30 V (codes 0-7) and
then reads every code at the corner. The contributions are of the untrimmed gm, `gm_untrimmed_ms`, the
corner's gm at code 4 (R_B 7.88 kohm, the former single R_B): that is the spread the trim has to take out, and
it is a smooth function of each draw, so the groups' variances add. The trimmed `gm_ms` is a quantised choice
of code; its spread does not split by groups and is given below the tables, with the trim as built.

**How the kit draws mismatch.** Only the `*_mismatch` sections of the corner libraries load it. Each kit device
wrapper then draws its own values per instance: sg13_lv_nmos/pmos take `agauss` on delvto (3.9 mV um /
sqrt(W L) nMOS, 2.2 mV um pMOS), factuo (0.5 % um nMOS, 0.33 % um pMOS), W (4 nm) and L (2 nm, once per
instance, not per finger); rppd and rhigh take `gauss` on rsh, W and L (r3_cmc's smm parameters, rppd
1.5 % on rsh); cap_cmim on its area. Every wrapper has an instance switch `mm_ok`: with mm_ok=0 that instance
draws nothing. The seed is `.option seed=N`, as in signoff's samples. The netlists now hold 45 kit instances
that draw (two replica instances where there were eight, and the three code-line caps), so each seed's draws
differ from those of the eight-instance replica.

**Method.** For each device group, seeds 1 to 30 with the mismatch libraries loaded and `mm_ok=0` on every kit
instance outside the group (`tclsh runs/contrib.tcl gm-groups CORNER 30`). The groups are read from the
netlists: the replica is every XMR* of gm_mirror, and the script prints each group's instances and fails if a
group holds none, or if an edit of its sensitivity runs names an instance the netlists do not hold. The group
"all" leaves every draw on and reproduces signoff's own samples value for value: the 90 runs of
`tclsh runs/contrib.tcl gm-trim tt|slow|fast 30` (the same decks) read the same gm_ms, gm_untrimmed_ms,
gm27_c4_ms and trim_code as `signoff sim signoff/thaboost.toml gm --corner C --samples 30 --schematic` at
every sample of tt, slow and fast (one fast sample differs by 1 in the sixth digit of gm27_c4_ms;
gm_untrimmed_ms 3.32051 and 3.40122 mS at tt samples 1 and 2). All draws off reads the centre within 0.1 %.
A group's draws are not the same numbers as in the whole sample (switching instances off moves the seed's
random stream), so the check is on the spreads: the groups' root sum of squares against "all". With 30
samples a sigma is known to about +-13 % of itself. Cross-check by sensitivity (`tclsh runs/contrib.tcl
gm-sens`, tt): gm's central differences to a +-1 mV series source at the gate and to L +-2 nm, on M1 and on
both replica instances together, times the kit's per-instance sigmas.

sigma(gm)/gm of the untrimmed gm (code 4) in percent, 30 fixed seeds per corner (share of the groups' summed
variance in brackets):

| group | devices | tt | slow | fast |
|---|---|---|---|---|
| M1 | XM1 (80/0.2, one instance) | 2.09 (20 %) | 2.66 (21 %) | 1.53 (19 %) |
| replica | MR1, MR2 (two 5/0.2) | 4.03 (74 %) | 4.96 (73 %) | 3.08 (76 %) |
| loop pair | MN1, MN2, MNC1, MNC2 | 0.82 (3 %) | 1.02 (3 %) | 0.62 (3 %) |
| pMOS mirrors | MP1..MP4 | 0.66 (2 %) | 0.81 (2 %) | 0.50 (2 %) |
| R_B chain | rppd RBT, RB2, RB1, RB0 and switches MT2..MT0 in cgm_bias | 0.11 (0.06 %) | 0.11 (0.04 %) | 0.10 (0.08 %) |
| rest | MC, MD, RD, start-up, banks, C_LF, CB2..CB0, R_G, C_C, C_M | 0.40 (0.7 %) | 0.46 (0.6 %) | 0.16 (0.2 %) |
| root sum of squares of the groups | | 4.67 | 5.80 | 3.53 |
| all drawn together (= signoff's 30 samples, gm_untrimmed_ms) | | 3.91 | 4.87 | 2.92 |

The replica is now the largest term by far: its sigma doubled (1.89 -> 4.03 % at tt, 2.33 -> 4.96 % at slow,
1.44 -> 3.08 % at fast with eight instances), as two draws average where eight did, and its share of the
variance rose from about 40 % to about 75 %. M1's term is unchanged (2.09 / 2.66 / 1.53 %); the pMOS mirrors'
rose a little (0.58 -> 0.66 % at tt: MP3 is a quarter of its former width). The sensitivity method gives the
same two leading terms at tt: M1 +1.387 % of gm per mV at its gate and +0.757 % per nm of L, so 0.975 mV ->
1.35 % and 2 nm -> 1.51 %, together 2.03 % (sampled 2.09 %); the replica -1.374 %/mV and -0.785 %/nm (the same
as with eight instances: each instance carries the same current), so 2.76 mV (3.9 mV over sqrt 2) -> 3.79 % and
1.41 nm -> 1.11 %, together 3.95 % (sampled 4.03 %). The joint samples ("all") read about 16 % below the rss at
every corner; the three corners share the seeds, so that is one draw, not three, and a little over the
30-sample error. The sensitivity figures with the sampled small groups give 4.58 % at tt, on the side of the
rss: the 30 joint samples likely read the untrimmed spread, and the spread at 27 C that the trim must cover
(below), somewhat low. The spread is largest cold (gm/Id rises as the temperature falls).

**Corner centres** (no mismatch, code 4; `tclsh runs/contrib.tcl gm-centres`). tt reads 3.2977 mS at 164.1 uA.
Each corner is reached from tt one part after the other (the steps add up to the corner's centre); in brackets
the same part moved alone on tt.

| step | slow | fast |
|---|---|---|
| resistor corner (rppd and rhigh wcs / bcs: R_B, and RD in the replica) | -6.56 % (alone -6.56 %) | +7.73 % (alone +7.73 %) |
| + temperature (-20 C / 85 C) | -1.63 % (alone -1.79 %) | +0.41 % (alone +0.41 %) |
| + rails (1.08 / 0.27 V, 1.32 / 0.33 V) | -1.05 % (alone -1.06 %) | +1.24 % (alone +1.01 %) |
| + MOS process (ss / ff): inversion level | -0.23 % (alone -0.38 %, with MIM) | +3.40 % (alone +1.80 %, with MIM) |
| + MIM, HBT, diode corners | 0.00 % | 0.00 % |
| centre (= `signoff sim ... gm --corner slow / fast --schematic`, gm_untrimmed_ms) | 2.9855 mS, -9.47 % | 3.7192 mS, +12.78 % |

The centres moved by less than 0.05 % with the smaller replica. The resistor corner is 69 % of the slow centre
and 60 % of the fast one, and nearly all of it is R_B's: the kit's rppd sheet moves +-10 % at wcs / bcs, and
-6.56 % at the exponent below is R_B +9.4 %. gm follows R_B with an exponent of about -0.75, not -1
(`gm-sens`: every segment's length -5 % / +5 % gives 3.4272 / 3.1786 mS, d ln gm / d ln L = -0.752; the
segments' 35 ohm heads and the switch's R_on, 1.5 % of R_B at code 4, do not scale), so a trim step in R_B
moves gm by 0.75 of it.

**The trim as built.** Each corner's own search at 27 C and 1.20 / 0.30 V, on the corner's process and
passives, no mismatch (gm27_cK_ms of the nominal run of `signoff sim signoff/thaboost.toml gm --corner
tt|slow|fast --samples 30 --schematic`; `gm-centres` prints the same figures), schematic:

| code | R_B | tt | slow | fast |
|---|---|---|---|---|
| 0 | 9.64 kohm | 2.8230 mS (-14.40 %) | 2.6281 mS (-14.42 %) | 3.1019 mS (-14.19 %) |
| 1 | 9.23 kohm | 2.9209 | 2.7191 | 3.2083 |
| 2 | 8.79 kohm | 3.0327 | 2.8235 | 3.3290 |
| 3 | 8.37 kohm | 3.1479 | 2.9304 | 3.4541 |
| 4 | 7.88 kohm | 3.2977 (-0.97 % from 3.33 mS) | 3.0710 (-7.78 %) | 3.6151 (+8.56 %) |
| 5 | 7.46 kohm | 3.4370 | 3.2004 | 3.7665 |
| 6 | 7.02 kohm | 3.5993 | 3.3518 | 3.9418 |
| 7 | 6.61 kohm | 3.7698 mS (+14.32 %) | 3.5101 mS (+14.30 %) | 4.1272 mS (+14.17 %) |
| steps 0-1 .. 6-7, % | | 3.47 3.83 3.80 4.76 4.23 4.72 4.74 | 3.46 3.84 3.78 4.80 4.21 4.73 4.72 | 3.43 3.76 3.76 4.66 4.19 4.65 4.71 |
| code chosen, gm at the corner with it | | 4, 3.2977 mS | 6, 3.2570 mS | 2, 3.4379 mS |

(R_B from the segments' design values, 260 ohm/sq and 35 ohm of heads each, and about 15 ohm for each switch
that is on; in brackets against code 4, or for code 4 against the 3.33 mS aim.) The table is the one before
the replica shrank to within 0.07 %. The switches short binary-weighted segments, so each code step takes
about the same 415-495 ohm out of R_B, a larger part of a smaller R_B: with gm as R_B^-0.75 the steps grow
from 3.4 % at code 0 to 4.7 % at code 7 (the 3-to-4 step, 4.7-4.8 %, is the largest, 495 ohm: RB2 is 40 ohm
more than twice RB1, and one switch fewer is on). The plan (architecture, section 5a) asked for at least
-18 % / +18 % of gm with an LSB <= 5 %. The LSB is met (4.80 % at most); **the range is short: -14.4 % /
+14.3 % about code 4 at every corner**, 3.6-3.8 % short on each side.

The trim over the 30 fixed-seed samples a corner (`signoff sim signoff/thaboost.toml gm --corner C --samples
30 --schematic`, one corner at a time, schematic; `gm-trim` reads the same):

| 30 samples | tt | slow | fast |
|---|---|---|---|
| gm_untrimmed_ms, least / greatest | 3.0139 / 3.5897 mS (-9.5 / +7.8 %) | 2.6718 / 3.3241 mS (-19.8 / -0.2 %) | 3.4809 / 3.9572 mS (+4.5 / +18.8 %) |
| gm_untrimmed_ms, mean, sigma | 3.3101 mS, 3.91 % | 2.9995 mS, 4.87 % | 3.7290 mS, 2.92 % |
| code 4 at 27 C / nominal rails (gm27_c4_ms), mean, sigma | 3.3101 mS, 3.91 % | 3.0833 mS, 4.16 % | 3.6278 mS, 3.70 % |
| trim_code histogram (code:samples) | 2:2 3:3 4:17 5:7 6:1 | 4:3 5:9 6:12 7:6 | 0:4 1:7 2:11 3:7 4:1 |
| gm at 27 C with the chosen code, against 3.33 mS | -2.26 to +2.14 % | -3.59 to +1.99 % | -1.77 to +1.50 % |
| gm_ms (trimmed), least / greatest | 3.2547 / 3.4012 mS (-2.3 / +2.1 %) | 3.0698 / 3.3265 mS (-7.8 / -0.1 %) | 3.3540 / 3.4973 mS (+0.7 / +5.0 %) |
| gm_ms (trimmed), mean, sigma | 3.3179 mS, 1.25 % | 3.2290 mS, 1.61 % | 3.4259 mS, 1.10 % |

(percentages against 3.33 mS.) **What the trim does with the larger replica term:** it takes it out. Untrimmed,
8 of the 90 samples fall outside the row's 2.833-3.829 mS (4 at slow, down to 2.6718 mS; 4 at fast, up to
3.9572 mS; with eight replica instances it was 2); trimmed, all 90 lie within -7.8 % / +5.0 % of 3.33 mS, and
the trimmed sigma is what it was with eight instances (1.25 / 1.61 / 1.10 % against 1.24 / 1.52 / 1.12 %): it
is set by the half-step quantisation and the drift from 27 C, not by the draws the trim reads. The cost is in
the range. At 27 C the slow parts' centre sits at -7.78 % and the fast at +8.56 %, and the sigma at 27 C grew
from 3.34 to 4.16 % at slow and from 2.91 to 3.70 % at fast (and the rss above says these 30 samples read it
somewhat low). Code 7 brings a slow part to within half a step (2.4 %) of 3.33 mS only down to 1.8 sigma
(was 2.2), and code 0 a fast part up to 2.5 sigma (was 3.1). In the samples, 6 slow parts chose code 7 and 4
fast parts code 0; one slow part (sample 21, gm27_c4_ms 2.7947 mS, -16.1 %) ran out: at code 7 it reads
-3.59 % at 27 C and 3.0698 mS, -7.8 %, at the slow corner, the least trimmed gm of the 90. By the same
arithmetic a slow part at 3 sigma (4.16 %) needs +23.9 %, gets +14.3 % and reads about -7.8 % at 27 C and
about -10 % at -20 C (with eight instances: -5.2 % and about -7.8 %); a fast part at 3 sigma (3.70 %) needs
-17.1 % and reads about +3.5 % at 27 C and +6.4 % at 85 C: inside the row's 15 % still, but the slow side keeps
about 5 % to the row where it kept 7 %. The wider range that the eight-instance figures asked for before
a smaller replica is now owed: it cannot be had together with an LSB <= 5 % from three bits about code 4
(three steps up of at most 5 % reach +15.8 % even with equal ratios, four steps down -17.7 %; the chain's
equal-ohm steps, which grow with code, reach less); the raise side needs a fourth bit, or the untrimmed centre
moved to code 3 with steps equal in ratio (four up, three down: +21.6 % / -13.6 % at 5 %, which brings the
3-sigma slow part to about -1.9 % at 27 C and leaves the 3-sigma fast part at about +4.2 %: arithmetic on
the figures above, not run).

**What the trim at 27 C cannot take out** (`tclsh runs/contrib.tcl gm-trim slow|fast 30`: each sample's gm at
the corner over its own gm at 27 C and 1.20 / 0.30 V, both at code 4, i.e. an unquantised trim):

| | slow | fast |
|---|---|---|
| at 27 C, nominal rails: centre (no mismatch), against tt | 3.0710 mS, -6.87 % | 3.6151 mS, +9.62 % |
| at 27 C, nominal rails: 30 seeds, mean and sigma | 3.0833 mS, 4.16 % | 3.6278 mS, 3.70 % |
| at the corner after an unquantised trim: mean, sigma | -2.75 %, 0.69 % | +2.82 %, 0.84 % |
| at the corner after an unquantised trim: worst of 30 | -4.40 % | +4.94 % |

The trimmed samples' means (-3.0 % at slow, +2.9 % at fast against 3.33 mS) are mostly this drift; their sigma
(1.1-1.6 %) is the half-step quantisation (up to +-2.4 % at 27 C) and the drift's own 0.7-0.8 % (0.60-0.69 %
with eight replica instances).

**For the trim and the replica.** At every corner the replica now carries about three quarters of gm's
untrimmed variance and M1 a fifth; the loop pair 3 %, the mirrors 2 %, the R_B chain's own matching (segments
and switches) under 0.1 %. The chain's segments need no matching care. The trim takes the replica's term out
at 27 C as well as it took out the smaller one, so the smaller replica costs nothing in trimmed gm within the
range; what it costs is range: R_B's corner spread with the process at 27 C (-7.8 % / +8.6 % from 3.33 mS)
with 2.5 to 3 sigma of M1 and the replica at 27 C (now 3.7-4.2 %, likely more) asks for +21 % to +24 % of
raise at slow and -16 % to -17 % of cut at fast, against the chain's +14.3 % / -14.4 %. The replica was
shrunk before the wider range was built; with 30 samples a corner, one slow sample in 30 already ends beyond
the chain's reach (still inside the row).

## 5. Noise contributions at 2.44 GHz (DR-8)

`tclsh runs/contrib.tcl noise tt` and `... noise fast` (in `make contributions`, this commit): the `rf` bench's
circuit as it stands (tuning code 3, trim code 4, mixer load, noiseless 50 ohm source, F = 1 + inoise^2 /
(4 k 290 K 50 ohm)), schematic (build/xschem, with the code-line caps CB2 CB1 CB0 and C_LF 0.71 pF), with the
noise line turned into `noise v(out) vs lin 1 2.44e9 2.44e9 1`, whose summary point leaves every device's
output noise density in the noise1 plot (written as an ascii raw file; names there may hold spaces). The
densities are in V/sqrt(Hz); squared, the device totals add up to onoise_spectrum^2 within 0.01 % at both
corners (the script fails above 1 %). Each share of F-1 is a device's part of onoise^2 times F-1 from the
bench's own nf_db. `tclsh runs/contrib.tcl selftest` checks the reader on two resistors of known shares, in
both orders, and that a truncated or missing file fails.

With C_LF set for the extracted core, the schematic's load tank peaks at 2.533 GHz at tt and 2.644 GHz at fast
(f0_ghz of the same runs; S11's minimum at 2.503 / 2.601 GHz), so these are the shares of a tank read about
90 MHz below its peak at tt; the extracted core, whose tank sits at 2.44 GHz (doc/layout.md), was not split
this way.

| source | tt: of F-1 | share | fast: of F-1 | share |
|---|---|---|---|---|
| load coil's series R | 1.732 | 69.0 % | 1.909 | 69.2 % |
| M1 | 0.351 | 14.0 % | 0.382 | 13.9 % |
|   M1: channel (idid) / induced gate noise (igig) / gate R | 0.255 / 0.093 / 0.003 | | 0.277 / 0.102 / 0.003 | |
| bank switches (on switches' channels) | 0.127 | 5.0 % | 0.118 | 4.3 % |
| mixer's 10 kohm | 0.105 | 4.2 % | 0.116 | 4.2 % |
| transformer secondary's R | 0.092 | 3.7 % | 0.113 | 4.1 % |
| transformer primary's R | 0.090 | 3.6 % | 0.105 | 3.8 % |
| bank and C_LF MIMs' series R | 0.007 | 0.3 % | 0.006 | 0.2 % |
| code-line drivers, the bench's 1 kohm on B2 B1 B0 | 0.004 | 0.2 % | 0.006 | 0.2 % |
| code-line caps CB2 CB1 CB0 (MIM series R) | < 0.0001 | | < 0.0001 | |
| trim-line drivers, the bench's 1 kohm on T2 T1 T0 | < 0.0001 | | < 0.0001 | |
| R_G (rhigh) | 0.001 | 0.03 % | 0.001 | 0.05 % |
| C_C, C_M series R | 0.0003 | | 0.0004 | |
| bias devices (cgm_bias with the R_B chain and its switches, gm_mirror with the two-instance replica) | < 0.0001 | | 0.0001 | |
| total F-1 (NF) | 2.509 (5.45 dB) | | 2.757 (5.75 dB) | |

Gain and match of the same runs: 12.69 dB and S11 -16.88 dB at tt, 10.51 dB and -12.75 dB at fast (section
6's plain column, on the schematic with C_LF 0.76 pF and no code-line caps: 13.56 dB and -17.71 dB at tt with
the tank's peak at 2.465 GHz, 12.24 dB and -13.96 dB at fast).

The load coil's loss is 69 % of F-1 at both corners, as the plan said; M1 (0.35) and the transformer (0.18
together) sit below their budgets (0.6-0.9 and 0.4). The code-line caps do what they were added for: the
bench drivers' 1 kohm on B2 B1 B0, 0.107 of F-1 before (nearly all of it on B2, whose 20 switches are off at
code 3, likely through their gate overlap to the floating MSB plates), is now 0.004 at tt and 0.006 at
fast, and the caps' own series R adds nothing. F-1 fell from 2.643 to 2.509 at tt (5.61 -> 5.45 dB) and from
2.894 to 2.757 at fast (5.90 -> 5.75 dB), although the gain at 2.44 GHz fell 0.9 dB at tt with the tank moved
up: the driver term's 0.10 is most of the fall. F-1 grows only 10 % from tt to fast rather than by 358/300:
gm and so Gm are 13 % higher there at code 4 (a trimmed fast part, about 3 % above tt, would read somewhat
more F-1; not run), which lowers every output-side share. The smaller replica and the trim chain add nothing
at 2.44 GHz (the bias devices' share stays below 0.0001 of F-1 at tt).

## 6. M1 as the kit's RF variant (rfmode=1)

A record of the design at commit d1f7d7a (the commit before the R_B trim chain: single R_B, the eight-instance
replica, C_LF 22.45 um square, 0.76 pF, no code-line caps), schematic; not repeated on the design of sections 2
to 5, so its figures are not this design's.

sg13_lv_nmos with `rfmode=1` selects the model card sg13g2_lv_nmos_psp_rf (PSP with NQS, `swnqs = 5`), adds
gate resistance (rshg 3 ohm/sq, rgo 40) and the substrate network (rwell, rbulk), changes the charge geometry
(dlq, dwq) and the fringe cap; the DC card is the same. The
run: a scratch copy of that commit with " rfmode=1" appended to XM1 in build/xschem/lna_core.spice (not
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

## 7. The match against the noise at the fast corner (DR-7)

The plan's review feared that the match sits on its limit at the fast corner and that recentring it with
less gate coupling costs NF at 85 C. With the drawn core extracted it does not: one `rf` run a point
(`signoff sim signoff/thaboost.toml rf --corner C` in a scratch copy of commit a6cdd24 with gate_feed's C_C or
C_M resized, lna_core extracted, trim code 4, tuning code 3):

| gate_feed | S11 tt, dB | NF tt, dB | S11 fast, dB | NF fast, dB | gain fast, dB |
|---|---|---|---|---|---|
| C_C 0.67 pF (21.1 um), C_M 0.50 pF | -19.83 | 5.563 | -14.55 | 5.855 | 12.64 |
| **C_C 1.00 pF (25.8 um), C_M 0.50 pF (as drawn)** | -18.39 | 5.481 | -14.38 | 5.765 | 13.08 |
| C_C 1.34 pF (29.9 um), C_M 0.50 pF | -17.63 | 5.438 | -14.23 | 5.717 | 13.33 |
| C_C 1.00 pF, C_M 0.40 pF (16.3 um) | -17.10 | 5.496 | -13.31 | 5.787 | 13.08 |
| C_C 1.00 pF, C_M 0.60 pF (20.0 um) | -19.35 | 5.477 | -15.62 | 5.751 | 13.08 |

C_C trades match at tt for NF (0.12 dB of NF across the three values) and barely moves S11 at fast, where the
input's centre sits high (S11 minimum 2.52 GHz: the fast MIM and the lower M1 capacitance); C_M moves the
centre down and helps both. The drawn values leave 4.4 dB of S11 and 1.7 dB of NF to the rows at fast; C_M
0.6 pF would add 1.2 dB of S11 at fast for nothing lost, and is the first change to make if a later core
moves the match. Not run: the slow corner, and mismatch, for these variants.

## 8. The Verilog-A model and its fit (architecture section 9; DR-9, DR-10, R-5, R-7)

**The model** (model/thaboost_lna.va, compiled by `make model` with OpenVAF; continuous time only) holds the
circuit's parts as their equations, at one corner, tuning code and trim code: the 1:2.5 transformer as two
coupled inductors (k 0.8, their Q losses and winding capacitances, the values of benches/passives.spice); the
load coil; M1's drain current as a third-order polynomial in x = vgs - vgs0, y = vds - vds0, z = vsb - vsb0
with all 20 terms (bulk at VSS, so the source's swing also moves vsb: the body effect is in the drive and the
third-order terms, doc/design_review.rst case 2); the linear network about M1 as named branches, each a
capacitance and a loss fitted at 2.44 GHz (C_C, C_M with the input's wiring, R_G from the gate to the bias
line VG, M1's gs/gd/ds with the layout's, the source bank, the load tank's capacitance and bank loss, the bias
line's couplings to the input, source and drain) plus M1's non-reciprocal part; and the bias block as its
rail currents and the bias line VG, a node of the model like the gate: what the bias block, the replica's
gates and the top's wiring present at VG at 2.44 GHz (gvg, cvg to ground), with the DC bias vg0 behind that
admittance (a Norton source gvg vg0), so VG is not an AC ground; and the core's decoupling at VDDC, the load
coil's cold end, as the branch cdec, gdec to VSS (CDEC, its wiring and the replica diode's source), through
which the tank's RF current returns. Every fitted branch is linear about the bias point, so the DC point is the
polynomial's with the coils' series losses, and V(VG) = V(G) = vg0 at DC. The next stage's input (the mixer
model) and the supply leads (benches/drive.spice) are the bench's, as for the transistors.
tests/cases/model_equiv.spice checks the compiled model against the same equations in ngspice's own elements
with every parameter set, each side's VDDC through a lead (operating point, .ac and a two-tone transient within
1e-6; a swapped sign of one third-order term changes the transient, a swapped sign of VG's conductance or of
VDDC's loss the .ac): `make test`.

**The fit** (model/fit.tcl, the command bench `model`; decks in its run folder) works on the blocks at the
corner, lna_core extracted: (1) the whole LNA at the rf bench's conditions for its bias point and its gain and
Zin, the figures to meet; (2) the core device in place, lna_core with its bias block, gate and source driven
in antiphase in the ratio T = 2 about the bias (gate +u, source -2u, u within +-20 mV, so vgs +-60 mV), a
common shift of both (+-20 mV: vsb at a fixed vgs), the drain +-100 mV: 605 DC points, least squares of the
polynomial (model/fitlib.tcl); and the admittance matrix at 2.44 GHz of the core with its bias block at G, S,
D, VG and VDDC, with the top's wiring estimates on VG and the bias lines (VG is driven through 1 F, so the
replica loop holds it at DC as in the LNA; against VG held by a source at its bias the matrix agrees to 6
digits, one hand run at tt; VDDC is held at the LNA's pin voltage, the supply lead left off); (3) the gate feed alone
at 2.44 GHz at its pins RFIN, G and VG, and the top's wiring on RFIN. The sum of the two matrices over P, G, S,
D, V, C less the polynomial's own conductances gives the branches (fit::network): between two nodes minus the
symmetric part, to ground its row's sum; R_G is the branch from G to V, VG's admittance the branch from V to
ground, VDDC's the branch from C to ground. The non-reciprocal part at VG (10-16 uS, against about
1.2 mS at VG; a path through active devices of the core and bias block, not traced further) is left out
and printed as asym_v_us. The sweep's ranges are the signal's at -30 dBm per tone (gate
+-20 mV, drain about +-100 mV at 13.7 dB of gain), the upper of the two tone levels. Known answers in
tests/model.tcl: a polynomial with 20 known coefficients recovered to 1e-6; a known five-node network's
branches, R_G, VG's admittance to ground and the non-reciprocal parts recovered; VG's port read with the
wrong sign, R_G missing and VG without a loss refused; a known residual read; missing, garbled, short and
degenerate sweeps refused.

Hand runs of the bench at 610b65c, before the supply leads (`signoff sim signoff/thaboost.toml model --corner
C`, lna_core extracted, cgm_bias and gate_feed schematic, trim code 8, tuning code 3; the model's tones -40 and
-30 dBm available per tone):

| corner | Id, uA | gm, gmb (fit), mS | fit residual | R_G; VG to ground (fit) | gain: transistors / model, dB | error at 2.44 / worst 2.40-2.48 GHz, dB | S11: transistors / model, dB | model IIP3 at -40 / -30 dBm | IM3 slope |
|---|---|---|---|---|---|---|---|---|---|
| tt | 170.1 | 3.367, 0.432 | 0.11 % | 39.2 k; 232 uS, 75.4 fF | 13.771 / 13.771 | 0.0005 / 0.015 | -18.26 / -18.25 | -0.89 / -0.96 dBm | 3.01 |
| slow | 125.7 | 3.042, 0.366 | 0.19 % | 56.4 k; 188 uS, 77.1 fF | 11.137 / 11.136 | 0.0004 / 0.018 | -17.60 / -17.59 | -4.61 / -4.43 dBm | 2.97 |
| fast | 234.9 | 3.805, 0.518 | 0.06 % | 22.8 k; 439 uS, 82.1 fF | 13.141 / 13.141 | 0.0001 / 0.013 | -14.31 / -14.31 | +1.62 / +1.77 dBm | 2.97 |

VG's fitted admittance is 0.75-0.85 kohm at 2.44 GHz (75-82 fF with the top's 15 fF wiring estimate, and the
replica loop's conductance), not an AC ground. **The gain at 2.44 GHz agrees by construction**: the linear
network is fitted there from the same blocks, so what gain_err_db checks is the assembly (the polynomial's
first-order terms from the DC sweep, the branches from the .ac of the core and the feed, the model's
equations): a slip in the fit, the decomposition or the Verilog-A shows there, a slip in a block moves the fit
with it. **What tests the model against the transistors** is the band, where the fitted branches act as plain
capacitances and conductances (gain_err_band_db, 2.40-2.48 GHz: 0.013-0.018 dB), and its IIP3 against two
tones on the transistors (below). gmb/gm is 0.12-0.14 at the three corners, as the hand run of the second
review found (0.13). The same bench at commit ea76c4a, VG still an ideal AC ground behind R_G (tt, one hand
run before the change), read gain_err_db 0.0014, the band 0.017 dB and IIP3 -0.89 dBm: VG as a node moves none
of the unpatched figures, it changes what the model does when R_G is small (doc/failures.md item 44).

**VDDC a port of the model, and the supply leads.** Since every bench feeds the rails through a lead (1 nH, 0.5
ohm; section 14), the tank's RF current returns through CDEC and the supply lead, not an ideal VDDC. The fit drives the
core's VDDC pin like G, S, D and VG (core.spice; the pin held at its voltage in the LNA), so the matrix gains a
node C. Its branch to ground is cdec, gdec: 45.4 pF and 0.63 mS at tt, extracted. That is CDEC's 45.9 pF as seen
at 2.44 GHz (49.9 and 40.9 pF at slow and fast, the cap_cmim corners), and the loss at VDDC, from CDEC, its
wiring and the replica diode's source, not split. VDDC's couplings to the other nodes (3.9 fF each to OUT and to
VG, cpl_c_us 59-78 uS extracted) are drawn to ground at both ends, as if VDDC were the AC ground that its 1.4 ohm
nearly makes it. Left out, they left OUT 3.9 fF short, and the gain read 0.043 dB high at tt (one run of the
bench with them left out, not committed). The model's deck (m.spice) includes benches/drive.spice: the first
model sits on its rails and leads, the second (the -30 dBm tones) on a VDDC of its own, through a lead of
drive.spice's llead and rlead. Without the VDDC port (the tree at 437c8de) the extracted core read gain_err 0.142
/ 0.740 / 1.186 dB at tt / slow / fast (model_gain, at most 1 dB, missed at fast), the band 0.552 / 0.747 / 1.395
dB; on the schematic, gain_err 0.971 / 0.239 / 1.361 dB. With it (commit 7a39653, hand runs of `signoff sim
signoff/thaboost.toml model --corner C`, tuning code 3, trim code 8):

| corner | core | gain: transistors / model, dB | error at 2.44 / worst 2.40-2.48 GHz, dB | S11: transistors / model, dB | cdec, gdec (fit) | model IIP3 at -40 / -30 dBm | IM3 slope |
|---|---|---|---|---|---|---|---|
| tt | extracted | 13.660 / 13.663 | 0.0032 / 0.020 | -15.50 / -15.51 | 45.37 pF, 0.634 mS | -2.17 / -2.25 dBm | 3.02 |
| slow | extracted | 10.866 / 10.871 | 0.0046 / 0.016 | -14.30 / -14.31 | 49.86 pF, 0.740 mS | -5.96 / -5.63 dBm | 2.94 |
| fast | extracted | 13.158 / 13.152 | 0.0064 / 0.017 | -13.79 / -13.79 | 40.88 pF, 0.546 mS | +1.02 / +1.13 dBm | 3.01 |
| tt | schematic | 12.359 / 12.359 | 0.0002 / 0.028 | -16.11 / -16.11 | 45.20 pF, 0.637 mS | -0.92 / -1.08 dBm | 3.03 |
| slow | schematic | 12.334 / 12.334 | 0.0005 / 0.034 | -17.48 / -17.48 | 49.69 pF, 0.743 mS | -4.42 / -4.26 dBm | 2.97 |
| fast | schematic | 10.238 / 10.238 | 0.0002 / 0.017 | -12.56 / -12.56 | 40.71 pF, 0.550 mS | +0.97 / +1.11 dBm | 2.99 |

The band's error is back near its old size: 0.016-0.020 dB on the extracted core, against 0.013-0.018 dB before
the supply leads, and 0.017-0.034 dB on the schematic. At 2.44 GHz the schematic agrees to 0.0002-0.0005 dB. The
extracted core is off by 0.003-0.006 dB, against 0.0001-0.0005 before the supply leads, because of what the model leaves
out. The largest part is the non-reciprocal admittance at VG, now 26-37 uS on the redrawn core (asym_v_us), with
VDDC's 7.5-8.6 uS (asym_c_us). At tt, solving the fitted matrices with each part put back (a scratch computation,
not a bench) gives 0.0034 dB with both left out, 0.0012 dB with VG's put back, and 0 with everything. The model's
IIP3 comes out at -2.17 / -5.96 / +1.02 dBm at -40 dBm per tone (extracted), 0.6-1.4 dB under the table above.
The redrawn core, CDEC and the supply leads all changed since that table, and their shares are not split; at 437c8de,
without the port, it read -2.73 / -6.00 / +1.09 dBm. The iip3 row (at least -18 dBm) keeps 12 dB of margin at
slow. The transistors' two tones (runs/two-tone.md) are from before the supply leads and have not been rerun.

**Why IIP3 sits far above the row (-18 dBm).** M1 runs at gm/Id = 19.8 /V at tt (3.37 mS at 170 uA), in
moderate inversion, near the bias where the third derivative of the drain current passes through zero: c300 is
0.068 A/V^3, against Id / (6 (n Vt)^3) = 0.74 A/V^3 for an exponential device at n = 1.3. DR-9's estimate of
-10 to -14 dBm was a paper figure for a cubic in vgs alone. The slow corner keeps the least margin (-4.6 dBm,
with the least current, 126 uA). The transistors agree (runs/two-tone.md, `make two-tone`: two tones on the
extracted LNA, gear at a 5 ps step, the worse sideband; recorded on this landing's cells, trim code 8, EN tied
to VDDB):

| corner | transistors: IIP3 at -40 / -30 dBm, slope | model: IIP3 at -40 / -30 dBm, slope | model - transistors at -40 dBm |
|---|---|---|---|
| tt | -2.12 / -1.81 dBm, 2.94 | -0.89 / -0.96 dBm, 3.01 | +1.23 dB |
| slow | -5.62 / -5.21 dBm, 2.92 | -4.61 / -4.44 dBm, 2.97 | +1.01 dB |
| fast | +0.49 / +0.94 dBm, 2.94 | +1.62 / +1.76 dBm, 2.97 | +1.13 dB |

The model reads 1.0-1.2 dB high at every corner, inside the 2 dB budget; what it leaves out is nonlinear
capacitance (M1's, the banks' switches) and everything above third order. The slopes hold 3 +- 0.3 dB/dB at
both levels, so IIP3 is quoted at -40 dBm. One tone at 2.44 GHz (same file): the gain first expands as the
rectified drain current grows, then compresses. The sweep stops where OUT leaves the devices' rating (-0.30 to
1.32 V: the sg13_lv devices' 1.2 V plus 10 %, no drain junction forward-biased beyond 0.3 V; design review R-10):
input P1dB -6.61 dBm at tt (0.04 dB of expansion before it, OUT -0.30 to 0.90 V at -6 dBm); at slow the gain
expands by 0.49 dB and has not fallen 1 dB when OUT leaves the rating at -4 dBm, so no P1dB is quoted there
(the three-bit record's +0.8 dBm at slow was read from levels that swung OUT to about -0.95 V).

**Two tones need care with the integrator.** signoff's [spice] options put `method=gear` in every deck; with
gear at a 12.5 ps step (32 points a period) a hand run at tt read gain 13.40 dB against the .ac's 13.68 dB and
IIP3 -11.6 dBm at -40 dBm with an IM3 slope of 1.8 (doc/failures.md item 42). The model's deck sets
`method=trap` (it carries no header options); the transistor decks hold a 5 ps step, checked at 2.5 ps and with
trapezoidal integration (within 0.05 dB).

**The model-moving fault (DR-10).** The plan's example, R_B drawn at a third of its width in cgm_bias, lowers
M1's current to 62 / 45 / 91 uA at tt / slow / fast, under the benches' 70 uA floor at tt and slow (the bench
then prints nothing and exits non-zero: no catch); with that floor lifted in a scratch copy the model reads
-11.8 / -14.7 / -8.4 dBm, still above -18 dBm. Other widths of R_B's fixed segment RBT (drawn 2 um): 1 um
gives -7.9 dBm at tt (89 uA), 1.33 um -5.1 dBm (115 uA), 1.2 um -9.5 dBm at slow (78 uA; 1 um leaves 66 uA
there), 6 um and 12 um +2.1 and +1.5 dBm at tt (hand runs of the model bench on patched copies, three-bit trim
chain). No slip tried in cgm_bias or gate_feed that leaves the bias alive crosses the iip3 row
(doc/failures.md item 41), and since the model is fitted from the blocks, such a slip moves the fit with it
and leaves model_gain met: R_G drawn as a 17 ohm rppd strap (11.5 um wide, 0.5 um long) in place of the
37.6 kohm rhigh bar, once the planted fault for model_gain, now reads gain_err 0.004 / 0.010 / 0.005 dB at tt /
slow / fast (model 13.654 / 11.014 / 13.011 dB, transistors 13.658 / 11.024 / 13.006 dB, 0.11-0.14 dB under
the unpatched LNA; hand runs of the model bench on a patched copy), and was taken out of the faults
(doc/failures.md item 44). The planted fault is a slip in the model itself: `model_dot`
(tests/faults/model_dot.patch, rebuilt by `make model`) writes the secondary winding as the branch (ns, VSS)
instead of (VSS, ns), which reverses the mutual inductance's sign, so the model's secondary drives the source
in phase. model_gain catches it at every corner: model gain 7.81 / 4.96 / 7.34 dB against 13.66 / 10.87 /
13.16 dB, gain_err 5.85 / 5.91 / 5.82 dB (S11 -12.5 / -14.7 / -11.2 dB), hand runs of the model bench on a
patched copy of 7a39653 (extracted core, the VDDC port and the supply leads); iip3 stays met (+1.3 / -3.5 / +2.9 dBm).

## 9. Power-down on EN (architecture section 5b)

**What EN = 0 does (xschem/cgm_bias.sch).** ENB is made by one inverter from VDDB (MI1 0.3u/0.3u, MI2
0.15u/0.13u). MPD (pMOS 1u/0.3u, gate EN) lifts PB to VDDB, so MP1..MP4 and the start-up's sense MS1 are off;
MND (0.3u/0.13u, gate ENB) grounds NN, so MN1 and MN2 are off; MVG (0.3u/0.13u, gate ENB) grounds VG, so the
replica and, through R_G, M1 carry no current. The start-up is held off by MZ (pMOS 0.3u/0.3u, gate EN), which
holds Z at VDDB (MS3 off) while MS2, whose gate moved from VDDB to EN, is off as well: no fight and no static
current in standby. R_B is opened from NR (MRS, 80u/0.13u, gate EN, between NR and R_B's top, so that rb_trim's
VSS stays the true VSS of its devices' bodies). So NR is not held at VSS, though architecture section 5b asks
for it: with NR grounded through R_B, MNC2 (drain on PB = VDDB) and MN2 sit in series at Vgs near 0 and leaked
0.84 uA at ff / 85 C (op of the schematic with EN = 0, first cut); with R_B opened the stack lifts NR to 88 mV,
turns MN2 off harder and carries 72 nA (same op), and NR carries no current to VSS. Each new switch is sized by
its off leakage at ff / 85 C (Vgs = 0, hand deck of single devices): the kit's nMOS leaks least at the shortest
L (0.33 nA for 0.15u/0.13u at 0.45 V, 5 nA for 0.15u/1u, its halo), its pMOS least at long L, and each switch
only holds a node the loop has already let go.

**What EN = 1 does.** MZ lets go, ENB releases NN and VG within the inverter's delay, and MS2 (1.2 uA) discharges
Z in about 20 ns, so MS3 injects into an NN that is no longer grounded. MS3 alone did not start the loop quickly
from standby (doc/failures.md item 48): with PB held at VDDB, N2 (MP1's drain, inside gm_mirror) sits at NN and
MNC2 stays off, so the loop waited 4 us at tt for leakage. A supply ramp instead starts with PB at 0. MS4 (pMOS
0.5u/0.5u, source PB, drain VSS, gate Z) makes the wake a ramp's start: while Z is low it pulls PB down to about
|Vtp|, MP1 lifts N2, and once the loop runs MS1 lifts Z and MS4 turns off (Vgs = Z - PB = +0.52 V at tt). With
EN tied to VDDB the same MS4 acts at the supply ramp, where PB starts at 0 anyway.

**What the new devices add.** At tt's operating point (op of the schematic, PSP's junction and overlap
capacitances): VG +0.30 fF (MVG; VG carries 15 fF of wire and the replica's gates), NN +0.30 fF (MND; NN carries
about 1.4 pF of MN1/MN2 gates), PB +1.1 fF (MPD 0.75 fF, MS4 0.39 fF; about 1 pF of pMOS gates), NR +55 fF
(MRS: 18 fF junction, 38 fF overlap to EN; 0.43 ns against R_B). Off leakage into the loop at ff / 85 C: under
1 nA from each of MPD, MND, MVG against the loop's 8 uA and the replica's 20 uA. MRS's on-resistance (about 9
ohm at ss / -20 C, half of rb_trim's 40u switch) lengthens R_B by about 0.1 %: I(VDDC) at tt falls from 165.84
to 165.62 uA. What that moves (signoff sim, lna_core extracted, cgm_bias and gate_feed schematic, trim code 8;
before = ea76c4a, after = this power-down):

| bench, corner | before | after |
|---|---|---|
| rf tt: gain / S11 / NF | 13.771 dB / -18.256 dB / 5.4462 dB | 13.765 dB / -18.278 dB / 5.4483 dB |
| rf slow | 11.137 / -17.595 / 5.2367 | 11.131 / -17.615 / 5.2386 |
| rf fast | 13.141 / -14.306 / 5.7367 | 13.129 / -14.333 / 5.7412 |
| stab kmin tt / slow / fast | 2.5465 / 3.1813 / 2.3029 | 2.5468 / 3.1816 / 2.3036 |
| startup tramp=1u tt: settle_us, icore_ua, p_total_uw, p_core_uw | 0.0282, 165.84, 99.94, 49.75 | 0.0021, 165.62, 99.81, 49.69 |
| startup tramp=1u slow | 0.2501, 122.44, 66.57, 33.06 | 0.2305, 122.29, 66.49, 33.02 |
| startup tramp=1u fast | 0, 229.24, 149.53, 75.65 | 0, 228.54, 149.05, 75.42 |

The wake bench itself (benches/wake.spice: rails ramp in 1 us with EN low, 10 us off, then 20 us on and 10 us
off three times; a second transient of the same deck with EN tied high gives the reference level; same runs):

| corner | standby_ua (VDDB + VDDC) | wake_us (worst of 3) | wake_level_err_pct (worst) |
|---|---|---|---|
| tt | 0.0069 (0.0019 + 0.0050) | 0.313 | -0.0001 |
| slow | 0.0012 (0.0010 + 0.0002) | 0.570 | -6e-8 |
| fast | 0.362 (0.078 + 0.284) | 0.176 | +2e-7 |

At fast the standby is M1's own leakage (80u/0.2u at Vgs = 0 and Vds = 0.33 V: 0.28 uA at ff / 85 C) plus the
MNC2/MN2 stack through the open MRS; the tt goal of 0.1 uA is met 14 times over. Each wake settles to the ramp's
level within 2e-4 %: the level is read 1 % of the on state before EN's fall, since the falling edge's charge,
coupled in through MRS's overlap, moves I(VDDC) by up to 2 % within the edge (0.34 % when read at the last
sample before it). The rows `standby` (at most 1 uA), `wake` (at most 2 us) and `wake_level` (within +-1 %) are
the project's own, at every corner. Two crossings by --at alone (recorded in runs/crossings.md part 5, slow and fast; the figures here are hand runs): EN low through a
1 ms ramp, then high (`--at tramp=1m`, slow): wake 0.600 us, standby 0.0012 uA; EN high before the rails
(`--at en_abs=1 --at en=1 --at en_on=0 --at tdb=5u --at tdc=5u`, tt): the rails' start-up settles 0.028 us after
their ramp, the three wakes 0.313 us, standby 0.0067 uA (in that order the on states last 10 us and the off
states 20 us). Not run in these runs: the wake bench under mismatch, the gm bench, and cgm_bias drawn (it stays schematic);
the crossings are in runs/crossings.md part 5.

## 10. The four-bit bias trim (architecture section 5a, R-9)

**What it is (xschem/rb_trim.sch, inside cgm_bias).** R_B is RBT + a-chain(T2 T1 T0) + (T3 = 0) x (R3 +
b-chain(T2 T1 T0)): each low bit drives two switches, one in each chain, and T3's one switch shorts R3 and the
b-chain together, so codes 8-15 step by the a-chain alone and codes 0-7 by both. gm goes as R_B^-0.754 to
R_B^-0.777 over 6.0-10.1 kohm (gm bench at tt, 27 C, nominal rails, on a scratch chain of 16 equal-ohm steps,
extracted core), so equal-ohm steps would run from 1.9 % at code 0 to 3.8 % at code 15 (doc/failures.md item
45); the two slopes keep every step at 2.3-2.8 %. All segments are rppd W 4u (one width, for the chain's drawing
side by side), all seven switches sg13_lv_nmos 80u/0.13u (R_on 8.6-9.9 ohm at ss / -20 C / 1.08 V; at most six
in series, 0.7 % of R_B). Sizes, the fit and the trim table are in the schematic's text.

**What it reaches** (gm bench's search at 27 C and 1.20 / 0.30 V, lna_core extracted, cgm_bias schematic,
nominal; `make` at commit 3a8f3ce): code 0 -18.59 %, code 15 +19.34 % of code 8, steps 2.28-2.78 %, gm rising
at every code; at slow and fast (same bench, the corner's process at 27 C and nominal rails) -18.61 / -18.37 %
and +19.35 / +19.14 %, steps up to 2.80 / 2.77 % (before the power-down's MRS joined R_B, which lengthens it by
0.1 %). The project's rows `trim_lo`, `trim_hi`, `trim_step_max` (3 %) and `trim_step_min` (1 %: every code a
setting of its own) hold these at tt; `gm_trimmed` holds the trimmed gm at 3.33 mS +-6 % over the 30 samples at
every corner (the README's table gives this landing's CI figures).

**Over mismatch** (gm bench, 30 fixed-seed samples a corner, extracted core, before MRS): trimmed gm 3.289-3.365
mS at tt, 3.163-3.310 mS at slow, 3.367-3.521 mS at fast; untrimmed (code 8) 2.985-3.596, 2.636-3.310 and
3.444-3.982 mS; codes chosen 5-12, 8-15 and 1-9. No sample ran past an end, but one slow sample needed code 15
(3.331 mS at 27 C): the up-range has no room left at slow. The fast edge (3.521 mS against 3.53) is the bias's
drift from the 27 C search to 85 C and 1.32 / 0.33 V (4.6 % for that sample, 3.2 % nominal), not the trim's
step: a finer trim would not move it.

**The pick at the pins (design review R-14).** G, S and VG are inner nets, so production cannot read gm: the `gm`
bench's search now keeps the code whose I(VDDC) at 27 C and 1.20 / 0.30 V is nearest 164.99 uA, the typical
part's current at code 8 with every cell drawn (benches/gm.spice names the run; it was 165.77 uA with cgm_bias
from its schematic, whose R_B reads 0.46 % lower than the drawn one). gm/Id at the picked code, 27 C, was
19.99-20.12 /V at tt, 20.34-20.65 at slow and 19.98-20.15 at fast over the 30 samples (schematic cgm_bias): the
current carries gm to about 1.5 %, and slow's higher gm/Id makes the current pick one code higher than the gm pick
in 22 of its 30 samples, which offsets slow's drift of -1.8 to -4.7 % down to -20 C. The first cut of the current
pick took fast sample 29 to 3.536 mS, past the row's 3.53 (a half step up and the largest drift to 85 C,
doc/failures.md item 66); with every cell drawn and the target from the drawn IP, `signoff sim ... gm --samples
30` read 3.360-3.504 mS at fast and 3.244-3.337 mS at slow. The window is tight: a half step (up to 1.4 %) and the
drift from 27 C (up to +4.8 % at fast, -4.7 % at slow) take 6.2 % of its 12 %.

**The replica shrink (a goal, not a row: total at most 85 uW at tt).** Tried on a scratch copy of gm_mirror,
schematic, not committed (the replica sits in the drawn core): one replica instance (M1/16), MP3 12.5u, MC
10u ng 2, RD 272 ohm to keep the source drop. At slow over 30 samples the untrimmed gm spreads more (2.759-3.589
mS, sigma 0.226 against 0.178 mS as drawn) and the trim still holds it (3.142-3.338 mS, codes 5-13); at tt the
total is 90.5 uW at code 8 (52.0 uW on the core rail, since the untrimmed gm moves up), about 88 uW with the
core trimmed back to 49.8 uW: above the 85 uW goal (doc/failures.md item 53). Not taken: it would redraw the
core for 10 uW and leave the goal unmet; the next saving lies in the loop's 2 x 8 uA.

## 11. Stability at every tuning code (design review R-13)

Recorded in runs/crossings.md part 6 (`make crossings`: the stab bench at tuning codes 0-7 at tt, slow and fast,
at trim codes 0 and 15 at the design code, and at fast with code 0 up to 30 GHz; lna_core extracted, the supply
leads in place, M1 on the RF card, commit of that record). The least K from 0.1 to 10 GHz is 2.45-3.32 at the
design code 3, 1.61-5.63 at codes 1-7 and 2.40-3.42 at trim codes 0 and 15, but at code 0 it falls to 1.192 /
1.207 / 1.181 at tt / slow / fast (mu 1.0023-1.0028), always at 10 GHz, the top of the row's range; abs(Delta)
is 0.82-0.87, so the amplifier is still unconditionally stable there. Why code 0: every bank switch is off,
so the load tank has no switch loss left and OUT is close to lossless at 10 GHz (abs(S22) near 1), while Cgd
feeds OUT back to the driven gate; K tends to 1 as the output's own loss vanishes. Above 10 GHz (fast, code 0,
same record): K stays at 1 or more up to 30 GHz, its least 1.004 at 17.3 GHz with abs(Delta) 0.993. There the
bench models no longer stand for real coils (their windings are set to resonate near 10 and 15 GHz), so that
figure says how far the margin reaches, not how a part behaves at 17 GHz. The first drawn core, on ideal rails
and the DC card, read 1.06-1.10 at code 0 and fell under 1 at 26.3 GHz (the record of 3cc56dc).

## 12. M1 on the RF card

M1 is the kit's RF device in xschem/lna_core.sch: the symbol sg13_lv_rf_nmos with `rfmode=1`, one device of 16
fingers (w 80u, l 0.2u, ng 16). The card adds NQS, gate resistance and the substrate network. The schematic
simulates it as one 16-finger device. The extraction has no rfmode, so signoff gives each extracted finger whose
gate is on G its own `rfmode=1` instance (`pre_layout=0`). Each finger then gets the card's per-device terms: the
gate resistance reads 3.75 ohm against 41.25 ohm for the one device, and each finger carries more gate charge
(design review R-19). The two netlists disagree by about 0.4 dB of NF, so the NF budget holds the worse of the two.

The table compares the rf bench at 2.44 GHz, tuning code 3, trim code 8, no supply leads, M1 on the card. Each
figure comes from one of two runs, made on 2026-12-23:

- schematic: `signoff sim signoff/thaboost.toml rf --corner C --schematic` at commit c8be7ec, the schematic of
  this branch (M1 on the card, gm_mirror's isolation fingers and end dummies, CDEC).
- extracted: `signoff sim signoff/thaboost.toml rf --corner C` on a scratch worktree of commit 3cc56dc with two
  changes: signoff/thaboost.toml's [vars] entry and M1's line in xschem/lna_core.sch as in c8be7ec. lna_core is
  extracted from 3cc56dc's layout by Magic, capacitance only. Each run's cells.spice
  (build/signoff/thaboost.sim.rf/spec/rf/C/cells.spice, here under --out) holds 16 instances with `rfmode=1`.
  They are M1's 16 fingers, w 5u l 0.2u, gate on G: 10 inner fingers and 6 at the diffusion's edges.

| corner | figure | schematic, card | extracted, card on each finger | worse |
|---|---|---|---|---|
| tt | NF dB | 5.91 | 5.54 | schematic |
| tt | gain dB | 12.93 | 13.80 | schematic |
| tt | S11 dB | -16.42 | -16.73 | schematic |
| slow | NF dB | 5.69 | 5.33 | schematic |
| slow | gain dB | 12.59 | 11.41 | extracted |
| slow | S11 dB | -17.39 | -17.98 | schematic |
| fast | NF dB | 6.22 | 5.84 | schematic |
| fast | gain dB | 10.97 | 12.82 | schematic |
| fast | S11 dB | -12.73 | -12.72 | equal (extracted by 0.01 dB) |

The NF budget is held to the schematic's figure at every corner: 5.91 / 5.69 / 6.22 dB at tt / slow / fast. That
is 1.28 dB under the 7.5 dB row at fast. The stretch row nf_typ (5.5 dB at tt) is missed on both netlists. The
schematic's gain is lower at tt and fast because its load tank sits above the band: without the drawn core's
wiring capacitance the gain peaks at 2.511 / 2.415 / 2.620 GHz, against 2.451 / 2.360 / 2.555 GHz extracted.

The table above is of the old core (3cc56dc) with capacitance only and ideal rails. The redrawn core, with the card on each of its 16 extracted fingers and the supply leads in every bench, reads
the NF below: `signoff sim signoff/thaboost.toml rf --corner C` on the schematic (`--schematic`, commit 41ad4aa,
two replica instances), extracted with capacitance only (C, the CI run of cb66294) and with `-D parasitics=rc`
(RC, runs/rc.md at 84d5ee1, whose cells are cb66294's).

| corner | NF schematic, card, leads | NF extracted C, card | NF extracted RC, card | worse of the two (budget) |
|---|---|---|---|---|
| tt | 6.05 | 5.83 | 5.98 | 6.05 (schematic) |
| slow | 5.82 | 5.66 | 5.80 | 5.82 (schematic) |
| fast | 6.37 | 6.12 | 6.25 | 6.37 (schematic) |

The budget holds the worse figure: 6.37 dB at fast, 1.13 dB under the 7.5 dB row. The schematic's tank sits
near 2.54 GHz (no wiring), which detunes it and costs it some of its NF at 2.44 GHz. M1 keeps its 16 fingers of
5 um: fewer, wider fingers raise the card's gate resistance per device, and more fingers leave the extracted
figure, which the finger-by-finger card already reads low, as it is. On 3cc56dc's RC extraction the NF was
8.84-8.96 dB even on the DC card (section 13): there the wires, not the card, set the NF.

The card's own share, on the old core (3cc56dc), is given below. The runs are `--schematic` and extracted, each
with M1 on the DC card (3cc56dc as committed) and on the RF card (M1's line changed). The extracted DC-card
figures are runs/rc.md's C column.

| corner | NF schematic, DC | NF schematic, card | card adds | NF extracted, DC | NF extracted, card | card adds |
|---|---|---|---|---|---|---|
| tt | 5.42 | 5.92 | +0.50 | 5.45 | 5.54 | +0.09 |
| slow | 5.19 | 5.68 | +0.49 | 5.24 | 5.33 | +0.09 |
| fast | 5.72 | 6.25 | +0.52 | 5.74 | 5.84 | +0.10 |

With the card, S11 moves from -16.89 / -19.84 / -12.73 to -15.19 / -18.26 / -11.88 dB on the schematic, and from
-18.26 / -17.61 / -14.32 to -16.73 / -17.98 / -12.72 dB extracted. At fast the s11 row keeps 2.7 dB on both
netlists of the first table, and 1.9 dB on 3cc56dc's schematic with the card.

## 13. The core with its wire resistance (`make rc`)

runs/rc.md holds the record. `make rc` runs rf and stab at tt, slow and fast, with lna_core extracted by Magic
with capacitance only (CI's extraction) and with the kit's sheet and via resistances as well. The table shows the
record of the old core, commit 3cc56dc (DC card, no supply leads, no decap, tuning code 3, trim code 8).

| corner | gain C dB | gain RC dB | NF C dB | NF RC dB | S11 RC dB | K min RC |
|---|---|---|---|---|---|---|
| tt | 13.77 | 5.09 | 5.45 | 8.87 | -15.63 | 22.8 |
| slow | 11.13 | 3.54 | 5.24 | 8.95 | -18.12 | 24.5 |
| fast | 13.13 | 6.16 | 5.74 | 8.84 | -13.36 | 20.9 |

The old core loses 7.0-8.7 dB of gain to its wires, and its NF rises by 3.1-3.7 dB (doc/failures.md item 54). So
the gain and NF rows fail on RC at every corner, while S11 and K hold. These figures agree with design review
R-17 (5.08 / 3.53 / 6.14 dB) within 0.02 dB.

The RC figures repeat only to a few hundredths of a dB. Magic's resistance extraction ties each coupling
capacitance to a different piece of its net from run to run, such as OUT__label0xt16 in one run and xt17 in the
next. Seven rf runs at tt on 3cc56dc's RC extraction read gain 5.074-5.100 dB, NF 8.872-8.879 dB and S11
-15.629 to -15.607 dB. The C-only extraction gave the same cells.spice in three runs. A difference under about
0.05 dB between two RC runs therefore means nothing.

The redrawn core (commit 84d5ee1, whose cells are cb66294's: the supply leads in every bench, CDEC, M1 on the RF
card, the RF nets and the tank's loop on top metal, the four-instance replica; doc/layout.md) keeps its wires' cost inside the target at every corner:

| corner | gain C dB | gain RC dB | RC - C | NF C dB | NF RC dB | RC - C | S11 RC dB | K min RC |
|---|---|---|---|---|---|---|---|---|
| tt | 13.47 | 12.93 | -0.54 | 5.83 | 5.98 | +0.14 | -15.19 | 3.97 |
| slow | 10.37 | 10.01 | -0.37 | 5.66 | 5.80 | +0.15 | -14.91 | 4.78 |
| fast | 13.44 | 13.05 | -0.39 | 6.12 | 6.25 | +0.14 | -13.37 | 3.54 |

Every locked RF row (gain, NF, S11, K) is met on the RC extraction. The hand count of doc/layout.md puts about
0.2 ohm in the tank's loop and 0.7-0.8 ohm on each of S, OUT and G at the kit's nominal values; the rest of the
0.37-0.54 dB lies in what that count leaves out (the contacts and stripes inside M1, each bank unit's own
wiring, the secondary bank's return). Magic's extraction here uses the nominal values only.

With the whole IP drawn (commit f5cc4ab: cgm_bias and gate_feed extracted too, RC on all three cells), the
record reads:

| corner | gain C dB | gain RC dB | RC - C | NF C dB | NF RC dB | RC - C | S11 RC dB | K min RC |
|---|---|---|---|---|---|---|---|---|
| tt | 13.44 | 12.72 | -0.72 | 5.84 | 6.06 | +0.21 | -15.82 | 4.10 |
| slow | 10.35 | 9.79 | -0.55 | 5.67 | 5.88 | +0.21 | -15.42 | 4.98 |
| fast | 13.42 | 12.86 | -0.56 | 6.13 | 6.33 | +0.20 | -13.91 | 3.64 |

Still inside the target, every locked RF row met on RC; the wires now cost 0.17-0.18 dB more gain and 0.06 dB
more NF at each corner than with the core alone on RC. The feed's own RF path is under 0.2 ohm (doc/layout.md)
and cost 0.001 dB on its own (a hand run while drawing it, tt); the rest was not traced to a wire in this
landing. The macro's straps are not in these runs: the benches simulate the three cells with the straps'
capacitance only (netlist/thaboost_ic.spice).

## 14. The VDDC decoupling and the supply leads

The load coil runs from VDDC to OUT and the tank's capacitors return to VSS, so the tank's RF current closes
through whatever feeds VDDC. On a board each rail reaches its pin through a bond wire and its pad, so every bench
now feeds VDDB and VDDC from the board's ideal rail through 1 nH and 0.5 ohm (benches/drive.spice; the rail
currents i(vvddb), i(vvddc) are read at the board's source). CDEC in lna_core, cap_cmim 25 um x 25 um, m 48
(45.9 pF) from VDDC to VSS, closes the tank's loop in the core: 1.42 ohm at 2.44 GHz against the supply lead's 15.3 ohm.
It has no series resistor, which would sit in the tank's loop (design review R-18). The supply lead's own 0.5 ohm damps
the resonance of lead and decap, 1/(2 pi sqrt(1 nH x 45.9 pF)) = 0.74 GHz with a Q near 9. The project's row
`gain_oob` holds the bump: the highest gain from 0.1 to 2.0 GHz and from 3.0 to 10 GHz, less the highest from
2.0 to 3.0 GHz, at most -3 dB at every corner (the rf bench's second sweep, 0.1-10 GHz in 10 MHz steps).

You can see what the decap does in the rf bench run on the schematic at tuning code 3 and trim code 8
(`signoff sim signoff/thaboost.toml rf --corner C --schematic`, one run a corner). CDEC's m was set on scratch
copies of lna_core.sch; at m 0 CDEC was removed. The last rows keep m 48 with the rails ideal (drive.spice
without the supply leads, a scratch copy). Gain, NF and S11 are at 2.44 GHz. The band's peak and the supply lead bump (the
highest local maximum of the gain under 2 GHz, in dB under the band's peak) are read from each run's rf_oob.txt.

| CDEC | corner | gain (dB) | NF (dB) | S11 (dB) | f0_ghz | gain_oob_db | f_oob_ghz | band peak (dB) | lead bump (dB at GHz) |
|---|---|---|---|---|---|---|---|---|---|
| none | tt | 9.47 | 5.19 | -13.47 | 2.226 | -6.52 | 2.00 | 14.80 | none |
| none | slow | 6.03 | 5.00 | -15.07 | 2.140 | -3.73 | 2.00 | 13.67 | none |
| none | fast | 13.64 | 5.48 | -12.67 | 2.324 | -8.92 | 2.00 | 15.90 | none |
| m 16 (15.3 pF) | tt | 8.25 | 6.45 | -14.42 | 2.629 | -8.12 | 3.00 | 13.22 | -8.4 at 1.23 |
| m 16 (15.3 pF) | slow | 10.48 | 6.14 | -17.95 | 2.527 | -8.80 | 1.17 | 12.04 | -8.8 at 1.17 |
| m 16 (15.3 pF) | fast | 6.08 | 6.88 | -11.87 | 2.746 | -5.59 | 3.00 | 14.33 | -7.9 at 1.30 |
| m 32 (30.6 pF) | tt | 11.08 | 6.11 | -15.37 | 2.563 | -9.21 | 3.00 | 13.61 | -15.6 at 0.89 |
| m 32 (30.6 pF) | slow | 12.31 | 5.87 | -18.29 | 2.464 | -10.68 | 3.00 | 12.43 | -16.0 at 0.85 |
| m 32 (30.6 pF) | fast | 8.88 | 6.46 | -12.23 | 2.675 | -7.03 | 3.00 | 14.73 | -15.0 at 0.94 |
| m 48 (45.9 pF) | tt | 11.80 | 6.03 | -15.74 | 2.544 | -9.49 | 3.00 | 13.71 | -19.4 at 0.73 |
| m 48 (45.9 pF) | slow | 12.53 | 5.80 | -18.05 | 2.447 | -10.92 | 3.00 | 12.54 | -19.8 at 0.69 |
| m 48 (45.9 pF) | fast | 9.65 | 6.36 | -12.38 | 2.655 | -7.40 | 3.00 | 14.83 | -18.8 at 0.77 |
| m 64 (61.2 pF) | tt | 12.12 | 6.00 | -15.92 | 2.535 | -9.63 | 3.00 | 13.76 | -21.9 at 0.63 |
| m 64 (61.2 pF) | slow | 12.59 | 5.77 | -17.89 | 2.438 | -11.04 | 3.00 | 12.59 | -22.3 at 0.60 |
| m 64 (61.2 pF) | fast | 10.00 | 6.32 | -12.47 | 2.646 | -7.58 | 3.00 | 14.88 | -21.4 at 0.66 |
| m 96 (91.8 pF) | tt | 12.42 | 5.97 | -16.10 | 2.527 | -9.76 | 3.00 | 13.81 | -25.3 at 0.51 |
| m 96 (91.8 pF) | slow | 12.61 | 5.74 | -17.73 | 2.430 | -11.14 | 3.00 | 12.64 | -25.7 at 0.49 |
| m 96 (91.8 pF) | fast | 10.34 | 6.28 | -12.55 | 2.637 | -7.74 | 3.00 | 14.93 | -24.8 at 0.54 |
| m 48, ideal rails | tt | 12.93 | 5.91 | -16.42 | 2.511 | -9.99 | 3.00 | 13.89 | none |
| m 48, ideal rails | slow | 12.59 | 5.69 | -17.39 | 2.415 | -10.83 | 2.00 | 12.71 | none |
| m 48, ideal rails | fast | 10.97 | 6.22 | -12.73 | 2.620 | -8.04 | 3.00 | 15.01 | none |

The schematic carries no wire loads, so its tank peaks near 2.51 GHz at tt even with ideal rails, against
2.44 GHz for the extracted core. The gain at 2.44 GHz therefore also shows how far each decap moves f0, and C_LF
takes that back once the core is drawn with CDEC. The band's peak shows the decap's own cost.

- Without a decap the tank returns through the supply lead, which adds to the coil: f0 falls by 0.29 GHz at tt and the
  gain at slow is 6.03 dB, under the 8 dB row.
- At m 16 the bump sits at 1.2-1.3 GHz, only 8 dB under the band. The decap's reactance shortens the coil, f0
  rises to 2.75 GHz at fast, and the gain there falls to 6.08 dB.
- From m 32 upward every row is met at all three corners. At m 48 the bump is 19-20 dB under the band, near
  0.7 GHz. The band's peak is 0.18 / 0.17 / 0.18 dB under the ideal rails' at tt / slow / fast, NF is 0.12 /
  0.11 / 0.14 dB higher at 2.44 GHz, and f0 is 1.3 % higher.
- Doubling to m 96 gains 0.1 dB of peak gain and 0.06-0.08 dB of NF for twice the area (0.06 mm^2 against 0.03).
  m 48 stays.

On the schematic the tank's own skirt at 3.0 GHz sets gain_oob_db from m 32 up, not the bump. The row's
tightest corner is fast, -7.40 dB at m 48. The stretch row nf_typ misses at tt on the schematic with the decap
and with ideal rails alike (M1's RF card, section 6). On the core redrawn with CDEC (commit 41ad4aa, extracted with capacitance
only, C_LF re-chosen at 22.3u for the supply leads, the decap and the code reach: doc/layout.md) the rf bench reads
gain 13.48 / 10.41 / 13.42 dB, NF 5.84 / 5.66 / 6.12 dB and gain_oob_db -11.18 / -9.40 / -9.78 dB at tt / slow /
fast (`signoff sim signoff/thaboost.toml rf --corner C`, one run a corner); the stab bench with the supply leads reads
kmin 2.72 / 3.35 / 2.47 and mu_min 1.017 / 1.020 / 1.018. With the four-instance replica (section 2; the CI
run of cb66294) the same benches read gain 13.47 / 10.37 / 13.44 dB, NF 5.83 / 5.66 / 6.12 dB, gain_oob_db
-11.20 / -9.38 / -9.80 dB and kmin 2.69 / 3.32 / 2.45. The sizing table above ran with the drive fixture's
tuning bits as they then were: B0 read 1.6 V at code 3 instead of 1.2 V (doc/failures.md item 62), which moved
gain and NF by a few hundredths of a dB. Before the redraw, the landed core (no CDEC) read with the
leads at tt a gain of 7.82 dB, f0 2.173 GHz and gain_oob_db -4.94 dB: under the 8 dB row.
