# thaboost — a 2.4 GHz gm-boosted common-gate LNA on IHP SG13G2

thaboost is a receiver low-noise amplifier IP for the radio of a wireless microcontroller in body-worn sensor
nodes (IEEE 802.15.6 MBAN, 2.36-2.40 GHz, and BLE, 2.402-2.480 GHz), on IHP SG13G2 (sg13_lv devices). A
common-gate nMOS has its gate and its source both driven by the input, through a 1:2.5 transformer (k 0.8,
secondary in antiphase): with T = k n = 2, Gm = (1 + T) gm and Zin = 1/(gm T (1 + T)), so a 50 ohm match needs
gm = 3.33 mS instead of 20 mS, and the whole amplifier draws at most 200 uW from a 0.30 V core rail and a
1.20 V bias rail. A constant-gm bias (beta multiplier on rppd, trimmed by a static 4-bit code) with a replica
of the input device holds gm over corners and mismatch; two matched 3-bit cap_cmim banks, set by one static
pin code, tune the secondary and the load. The core (M1 on the kit's RF card, the bias loop's matched devices
and the replica on M1's diffusion, both banks, C_LF and 45.9 pF of VDDC decoupling that closes the load tank's
loop) is drawn in Magic from the kit's generators for wire resistance as well as capacitance; the bias block
(cgm_bias) and the gate feed (gate_feed) are drawn too, and the three cells are assembled into one macro,
thaboost_ic, 397.6 x 160.8 um with its LEF. Every sign-off row simulates the three cells extracted, with the
straps' capacitance between them, and each rail fed through a 1 nH, 0.5 ohm supply lead. A power-down pin EN
turns the bias off (standby under 1 uA at every corner) and each wake restarts it within 2 us; the bias trim is
set at test from the supply current of VDDC, a pin quantity.

```
 VDDB ─┬──────────────────────────┐                        VDDC ── CDEC 45.9 pF to VSS
       │ cgm_bias: rppd R_B       │ gm_mirror (in lna_core) │
T3..T0 ┤ trimmed, start-up,       │ loop + replica MR       Lload 3.5 nH Q 11.5 (bench model)
    EN ┤ power-down               │
       └──────────┬───────────────┘      VG                 │
                  │  gate_feed: R_G (rhigh) ── G            OUT ──┬── tune_bank x4 (load), C_LF
 RFIN ──┬── C_C (cap_cmim) ─────────────────── G ──┤ M1      │     └── mixer model (bench)
        ├── C_M (cap_cmim) to VSS                 source S ──┤ (sg13_lv_nmos, common gate)
       Lp (primary)  ═══ k 0.8, 1:2.5, antiphase ═══  Ls ──── S ── tune_bank (secondary)   B2..B0 (both banks)
        │                                            │
 VSS ───┴────────────────────────────────────────────┘
```

## Results

The table below is signoff's spec/table.md from `signoff run signoff/thaboost.toml` in the CI run of a clean
clone of commit 4a624a0 (`.ci/run` with an empty HOME and the lock compared, 2026-12-25, 15 minutes on 8 cores;
a later CI run re-makes it in build/signoff/thaboost/spec/). Every row simulates **all three cells extracted**
from their layouts (lna_core, cgm_bias and gate_feed, Magic, capacitance only; the wires' resistance is in `make
rc`, below) inside the whole LNA, with the straps between the cells as the macro's extraction gives them
(netlist/thaboost_ic.spice), M1 on the kit's RF card and each rail behind a 1 nH, 0.5 ohm supply lead; no row
runs on a schematic. Corners: tt (1.20 / 0.30 V, 27 C), slow (ss, wcs passives, 1.08 / 0.27 V, -20 C), fast
(ff, bcs passives, 1.32 / 0.33 V, 85 C). `gm`, `gm_mismatch` and `gm_trimmed` are gm with the trim code that
the `gm` bench's search picked by I(VDDC); every other row runs at trim code 8 (untrimmed), tuning code 3 and EN
tied to VDDB, except the power-down rows. That run's verdicts: **SIGNOFF PASS** on signoff/thaboost.toml (spec
23 of 23; faults 3 of 3: startup_cut by `startup_budget`, model_dot by `model_gain`, wake_no_rearm by `wake`),
signoff/lna_core.toml, signoff/cgm_bias.toml, signoff/gate_feed.toml and signoff/thaboost_ic.toml (each DRC 0,
LVS match, its own rows met, its layout fault caught by lvs; the macro's LEF check passed); CI's last line "721
passed, 0 failed", make test 713 passed, 0 failed. The tran bench (`function_tt`, `function`) runs its ramp as
ngspice's transient operating point and then 60 ns of tone (doc/failures.md item 71); the single 1.0 us
transient before it read 13.421 dB at tt and 10.283-13.494 dB in CI of da554ab, and passed signoff's 30-minute
time-out at tt and slow only on a faster machine. Only SIGNOFF PASS is signed off. Rows of the project's
own, after the specification's: `startup_budget` (the plan's 2 us start-up budget), `gain_oob` (the highest gain
outside 2.0-3.0 GHz against the band's, design review R-21), `gm_trimmed` (3.33 mS +-6 % over 30 samples a
corner), the trim's reach (`trim_lo`, `trim_hi`, `trim_step_max`, `trim_step_min`, at tt) and the power-down
(`standby`, `wake`, `wake_level`). `iip3` and `model_gain` judge the Verilog-A model (model/thaboost_lna.va)
fitted at each corner from the extracted blocks by the `model` bench (doc/design.md section 8).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent power of both rails after start-up, transistors | at most 200 | 123.77 | uW | tt tramp=1u | 123.77 | 123.77 | met |
| voltage gain from the input pin to the mixer load at 2.44 GHz, tuning code fixed | at least 8 | 10.37 | dB | slow | 10.37 | 13.453 | met |
| noise figure at 2.44 GHz from .noise, 50 ohm source at 290 K | at most 7.5 | 6.1214 | dB | fast | 5.6631 | 6.1214 | met |
| input reflection at 2.44 GHz into 50 ohm, tuning code fixed | at most -10 | -14.162 | dB | fast | -15.318 | -14.162 | met |
| input-device transconductance: 3.33 mS within 15 percent | at least 2.833, at most 3.829 | 3.4521 | mS | fast | 3.3011 | 3.4521 | met |
| input-device transconductance over fixed-seed mismatch at every corner | at least 2.833, at most 3.829 | 3.5035 | mS | fast sample 23 | 3.2439 | 3.5035 | met |
| least Rollett K from 0.1 to 10 GHz; above 1 is unconditionally stable | at least 1 | 2.4669 |  | fast | 2.4669 | 3.346 | met |
| from the end of the supply ramp until the core current stays within 5 percent of its final value | at most 10 | 0.23595 | us | slow tramp=1u | 0 | 0.23595 | met |
| core current at the end of the start-up run; no bias that holds gm can carry less | at least 70 | 121.81 | uA | slow tramp=1u | 121.81 | 227.77 | met |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 13.433 | dB | tt | 13.433 | 13.433 | met |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 10.306 | dB | slow | 10.306 | 13.473 | met |
| two tones 20 MHz apart around 2.44 GHz, on the Verilog-A model fitted at that corner | at least -18 | -6.0301 | dBm | slow | -6.0301 | 1.0281 | met |
| absolute difference of the model's and the transistors' voltage gain at 2.44 GHz | at most 1 | 0.0064501 | dB | fast | 0.0030226 | 0.0064501 | met |
| noise figure at 2.44 GHz at the typical corner | at most 5.5 | 5.8376 | dB | tt | 5.8376 | 5.8376 | missed (stretch) |
| quiescent power of the core rail at the typical corner | at most 50 | 49.483 | uW | tt tramp=1u | 49.483 | 49.483 | met (stretch) |
| settling after a 1 us supply ramp, against the plan's 2 us budget (the specification's row allows 10 us) | at most 2 | 0.23595 | us | slow tramp=1u | 0.00040539 | 0.23595 | met |
| highest gain from 0.1 to 2.0 GHz and from 3.0 to 10 GHz less the highest from 2.0 to 3.0 GHz, both rails behind 1 nH and 0.5 ohm | at most -3 | -9.4046 | dB | slow | -11.195 | -9.4046 | met |
| input-device transconductance with the trim code chosen by the supply current of VDDC at 27 C and nominal rails: 3.33 mS within 6 percent | at least 3.13, at most 3.53 | 3.5035 | mS | fast sample 23 | 3.2439 | 3.5035 | met |
| gm at trim code 0 against code 8 (the untrimmed centre), trim search at 27 C and 1.20 / 0.30 V | at most -18 | -18.535 | % | tt | -18.535 | -18.535 | met |
| gm at trim code 15 against code 8 (the untrimmed centre), trim search at 27 C and 1.20 / 0.30 V | at least 18 | 19.238 | % | tt | 19.238 | 19.238 | met |
| largest gm step between adjacent trim codes, in percent of the lower code's gm (the trim's resolution) | at most 3 | 2.7698 | % | tt | 2.7698 | 2.7698 | met |
| smallest gm step between adjacent trim codes, in percent of the lower code's gm: gm rises with the code | at least 1 | 2.276 | % | tt | 2.276 | 2.276 | met |
| standby current of both rails with EN = 0, read from the transient after each off state settles (goal 0.1 uA at tt) | at most 1 | 0.39984 | uA | fast | 0.0012044 | 0.39984 | met |
| from EN's rising edge until the core current stays within 5 percent of its final value, the worst of three wakes | at most 2 | 0.57122 | us | slow | 0.19856 | 0.57122 | met |
| each wake's core current against a start-up from the supply ramp with EN tied high, the worst of three | at least -1, at most 1 | -0.00011621 | % | tt | -0.00011621 | 3.0279e-07 | met |

- **Typical corner** (same run): S11 -15.32 dB, voltage gain 13.45 dB, NF 5.84 dB, least Rollett K 2.72 from
  0.1 to 10 GHz (mu at least 1.017), out-of-band gain 11.2 dB under the band's, gm 3.311 mS at trim code 8,
  123.8 uW in all (49.5 uW on the core rail, I(VDDC) 164.99 uA), standby 0.0074 uA with EN low, each wake
  settled 0.32 us after EN's rise.
- **The stretch row nf_typ (5.5 dB) is missed**: 5.84 dB at tt with M1 on the kit's RF card, which adds M1's
  gate and substrate resistance; the core before its redraw, on the DC card and without supply leads, read
  5.45 dB (CI of commit c47b7aa). The RF card's NF on the schematic beside the extracted core's is in
  doc/design.md section 12 (design review R-19).
- **gm over 30 fixed-seed mismatch samples a corner**, the trim code picked by the supply current (nearest
  164.99 uA at 27 C and 1.20 / 0.30 V): trimmed 3.275-3.344 mS at tt, 3.244-3.337 mS at slow, 3.360-3.504 mS at
  fast, where the untrimmed part (code 8) read 3.051-3.432, 2.706-3.131 and 3.504-3.830 mS; the search chose
  codes 7-11 at tt, 10-15 at slow and 3-8 at fast. The fast edge keeps 0.75 % to the row's 3.53 mS: a half step
  plus gm's rise from 27 C to 85 C; a first cut of the pick took one fast sample to 3.536 mS (doc/failures.md
  item 66).
- **Power-down**: standby 0.0074 / 0.0012 / 0.40 uA and the worst wake 0.32 / 0.57 / 0.20 us at tt / slow /
  fast (at fast the standby is M1's own leakage at 85 C; doc/design.md section 9).
- **The drawn cells and the macro** (same CI run; doc/layout.md): lna_core 52051 um^2 (323.7 x 160.8 um, most
  of it CDEC's 45.9 pF; load tank at code 3 at 2.325 / 2.412 / 2.509 GHz, its row load_f0); cgm_bias 3690 um^2
  (66.8 x 55.2 um; the largest step of 1/R_B 3.656-3.722 % against 3.85 %, the smallest 2.902-2.957 % against
  1.35 %); gate_feed 2051 um^2 (35.0 x 58.6 um; R_G 37.6 / 52.2 / 24.7 kohm at tt / slow / fast against 19-75
  kohm); thaboost_ic 63934 um^2 (397.6 x 160.8 um; its own row ic_gain, the whole macro extracted at once,
  13.45 / 10.37 / 13.40 dB at tt / slow / fast against 8 dB, the same as the rf bench on the three cells to 0.001 dB). Wiring capacitance from signoff's extraction: 815, 468, 34 and 1352 fF.
  signoff's DRC missed the kit's spacing rules beside wide metal (M3.e, M4.e, TM2.bR) on fefb6a6's core
  (doc/failures.md item 72): they were checked by hand on this run's GDS, not in CI (doc/layout.md, Sign-off).
- **signoff/pending** holds `rf-op-slow`: with M1 on the RF card ngspice's operating point can end in NaN; rf and
  stab start with gmin stepping, with which every CI deck converges, but recorded runs at slow at high trim codes
  can still lose a run (doc/failures.md item 64; the model's fit needed 1 Tohm shunts at slow once cgm_bias was
  drawn, item 69). Every part of the specification is built.

Recorded runs outside CI, each on the commit its file names: runs/crossings.md (`make crossings`, 84d5ee1's
cells, cgm_bias and gate_feed then schematic: 104 runs, none failed, no locked row missed in scope at the
crossings, with either rail first, at trim codes 0 and 15; the code sweep, codes 0-7 reaching 2.355-2.499 GHz at
the MIM's extremes with `gain_oob` at most -4.35 dB; the power-down with EN low through the ramp and EN high
before the rails; stability at every tuning code and trim codes 0 and 15, least K 1.18 at code 0 at fast; the
trim against the secondary's DC resistance, picked by gm then), runs/rc.md (`make rc`, below), runs/spread.md
(`make spread`, da554ab's cells, every cell drawn: gain, NF and S11 over 30 samples a corner at trim code 8 and at
the searched code; gain 9.69-13.65 dB, NF 5.44-6.34 dB, S11 -16.44 to -13.05 dB over all, every locked RF row
met; four slow samples (6, 8, 13, 25) lost a run to an operating point that ngspice did not find, item 64),
runs/sweeps.md (`make sweeps`, 84d5ee1's cells: NF 5.35 dB at -20 C to 6.41 dB at 85 C, tt),
runs/two-tone.md (`make two-tone`, below), runs/ic_wiring.md (`make ic-wiring`: the straps' capacitance);
doc/design.md (contribution tables of the three-bit design, noise shares, the match against NF, the power-down,
the four-bit trim and its pick at the pins, M1's RF card).

**The wires' resistance** (`make rc`, runs/rc.md, commit 396aaa6, every cell drawn; not in CI, which extracts
capacitance only): on Magic's RC extraction of all three cells the gain reads 12.73 / 9.81 / 12.84 dB and NF
6.05 / 5.88 / 6.32 dB at tt / slow / fast, 0.56-0.73 dB and 0.20-0.21 dB from the capacitance-only figures
(targets 1 dB and 0.5 dB), every locked RF row met; the core alone on RC (84d5ee1) lost 0.37-0.54 dB, the core
as first drawn (3cc56dc) 7.0-8.7 dB. Magic's extraction uses the kit's nominal sheet and via values;
doc/layout.md counts the high values by hand. The macro's straps enter as capacitance only.

**The model** (`model` bench, same CI run) is fitted at 2.44 GHz from the blocks, so its gain agrees there by
construction (0.004 / 0.005 / 0.006 dB at tt / slow / fast, VDDC a fitted port); the gate bias line VG is a
fitted node, not an AC ground. It reads IIP3 -2.45 / -6.01 / +0.99 dBm at tt / slow / fast with two tones of
-40 dBm each at 2.43 and 2.45 GHz; the `iip3` row (at least -18 dBm) keeps 12 dB of margin at slow. Its planted
fault is a slip in the model itself: `model_dot`, the secondary's dot reversed in the Verilog-A, fails
`model_gain` at every corner. The transistors' own two tones (runs/two-tone.md, `make two-tone` on da554ab's
cells, every cell drawn, 41 runs, none failed): IIP3 -3.45 / -6.76 / +0.12 dBm at tt / slow / fast at -40 dBm per
tone, IM3 slopes 2.92-2.95 dB/dB, so the model reads 0.75-1.0 dB above the transistors; no input P1dB inside the
devices' rating at tt and slow (the gain stays within 1 dB up to -6 and -4 dBm, where OUT's swing reaches the
rating; 0.13 and 0.72 dB of expansion before it).

## Pins and codes

Ports of the chip `thaboost_ic` (netlist/thaboost_ic.spice, the macro's pins): RFIN OUT S VDDC VDDB B2 B1 B0 T3
T2 T1 T0 EN VSS, where S is M1's source, the transformer secondary's hot end. The bench's top `thaboost`
(netlist/thaboost.spice) adds the transformer and the load coil and has the same ports less S. In the macro
(build/layout/thaboost_ic.lef, doc/layout.md): RFIN (TopMetal2), EN and T3..T0 (Metal4) on the right edge, B2..B0
(Metal4) on the lower edge, VDDB (Metal4) on the upper edge, and OUT, VDDC, S (TopMetal2) and VSS (Metal5) over the
core's own pads inside the outline, where the coils and the supply join on top metal.

- **Tuning code B2 B1 B0** (static, VDDB levels): sets the load's four banks and the secondary's bank together;
  code 3 is the design code at tt. Each code step lowers the load tank's f0 by 1.5-2.4 %, less at the higher
  codes: 1.9-2.4 % from code 0 to 4, 1.5-1.9 % from 4 to 7 (runs/crossings.md, code sweep).
- **Bias trim code T3 T2 T1 T0** (static, VDDB levels): R_B (xschem/rb_trim.sch inside cgm_bias) is a chain of
  eight rppd segments, all W 4u, shorted by seven nMOS switches: each of T2 T1 T0 drives two switches, one in
  each of two sub-chains, and T3's one switch shorts the second sub-chain with its fixed segment, so codes 0-7
  step by both sub-chains and codes 8-15 by one (two slopes: gm goes as about R_B^-0.77, so equal ohms a step
  would make the top steps too large). Code 8 is the untrimmed centre; a higher code lowers R_B and raises gm.
  At 27 C and 1.20 / 0.30 V (this run's `gm` search at tt): gm 2.705 2.767 2.835 2.904 2.984 3.061 3.146 3.234
  3.323 3.399 3.479 3.563 3.662 3.757 3.858 3.965 mS at codes 0..15, code 0
  -18.59 % and code 15 +19.34 % of code 8, steps 2.28 to 2.78 %, rising at every code
  (architecture 5a asks for at least -18 % / +18 % and steps of at most 3 %).
- **How production sets the trim (at the pins):** at test, at 27 C and 1.20 / 0.30 V, **with the real transformer
  attached**, read the supply current of VDDC at each of the 16 codes after it settles; keep the code whose current
  is nearest **164.99 uA** (a tie to the lower code) and hold it over temperature and supply. 164.99 uA is the
  typical part's I(VDDC) at code 8 (tt, 27 C, nominal rails, every cell drawn; the gm bench's search at tt, named
  in benches/gm.spice). gm/Id at 27 C is about 20.0-20.6 /V over the corners, so the current sets gm; G, S and VG
  are inner nets that no tester reaches (design review R-14). A trimmed part therefore draws about 165 uA from
  VDDC at 27 C whatever its code (49.5 uW at 0.30 V). M1's source sits on the secondary's DC resistance, which the
  replica copies from the bench model (RD in gm_mirror): a winding of 0.5-1.5 times the bench's 17.1 ohm moves
  the untrimmed gm by about 1.5 % per 4.3 ohm, and a trim made with that winding in place takes it out
  (runs/crossings.md part 7, recorded with the earlier pick by gm; the datasheet's table). The `gm` bench does the
  search for every corner and mismatch sample in one ngspice run and then measures gm at the corner's own rails
  and temperature with that code; every other bench runs at code 8, the untrimmed part.
- **Power-down EN** (VDDB level, 1 = on): EN = 0 lifts the loop's pMOS gate line PB to VDDB, grounds its nMOS
  gate line NN and the replica's gate line VG (M1 and the replica carry no current), opens R_B from NR and holds
  the start-up off; the complement is made inside cgm_bias. EN = 1 re-arms the start-up, so each wake starts the
  loop as the supply ramp does. Benches that do not test it tie EN to VDDB (benches/drive.spice). EN has no
  deglitch: a 20 ns low glitch at slow drops I(VDDC) to 1 uA and it is back 0.40 us later (a hand run at the
  review of the fourth landing), so EN must be driven clean.

## Use

    make                            # netlist the cells, draw the core, every bench but tran at tt side by side (no samples; about a minute)
    make typ-tran                   # the tran bench at tt (1.0 us of soft start, then 60 ns of tone)
    make sim BENCH=rf CORNER=tt     # one bench at one corner
    make layout                     # draw the cells and the macro: build/layout/CELL.gds, thaboost_ic.gds and .lef (Magic in batch)
    make layout-picture             # doc/layout.png (the core) and doc/layout_ic.png (the macro)
    make ic-wiring                  # the straps' capacitance between the macro's cells (runs/ic_wiring.md)
    make model                      # compile the Verilog-A model (OpenVAF): build/model/thaboost_lna.osdi
    make sim BENCH=model CORNER=slow  # fit the model at a corner and run it (model/fit.tcl)
    make test                       # the project's own tests (the test command CI calls)
    make check                      # CI: bash .ci/run
    make crossings                  # recorded runs outside CI: runs/crossings.md
    make contributions              # recorded runs outside CI: runs/contributions.txt (doc/design.md 4-5)
    make two-tone                   # recorded runs outside CI: two tones and P1dB on the transistors, the model beside (runs/two-tone.md)
    make sweeps                     # recorded runs outside CI: gain, NF, S11 against temperature and supply (runs/sweeps.md)
    make spread                     # recorded runs outside CI: gain, NF, S11 over 30 mismatch samples a corner (runs/spread.md)
    make rc                         # recorded runs outside CI: rf and stab on the core's RC extraction beside C only (runs/rc.md)
    make datasheet RUN=build/signoff/thaboost   # doc/datasheet.md and its curves from a finished signoff run (gnuplot)

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`): CI runs `signoff
run` on each configuration in signoff/. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed stands in signoff/pending, the one list of unmet rows and unbuilt parts, which CI
prints. It also needs xschem, Magic, ngspice 45, OpenVAF, tclsh with tcllib, make and the IHP SG13G2 kit under
$PDK_ROOT; `make layout` (gate_feed's nSD layer, added to Magic's GDS) and `make layout-picture` need the klayout module of $PYTHON_EXE (else python3); `make datasheet` needs gnuplot (it
installs Debian's gnuplot-nox with apt-get where gnuplot is missing).

## Files

| path | what |
|---|---|
| xschem/ | the cells, one block a file: lna_core (M1, gm_mirror, five tune_bank, C_LF, code-line caps), gm_mirror, tune_bank, cgm_bias (start-up, power-down, rb_trim), rb_trim (R_B, the four-bit trim), gate_feed |
| layout/ | one Magic script a cell: lna_core.tcl (the drawn core: the shared island of M1 and the replica, the RF nets and the tank's loop on top metal, CDEC), cgm_bias.tcl (R_B's bars side by side, the switches, start-up and power-down), gate_feed.tcl (R_G, C_C, C_M, the RF path on top metal), thaboost_ic.tcl (the macro: the three cells, straight straps, pins, LEF); picture.py (doc/layout.png, doc/layout_ic.png) |
| netlist/ | thaboost_ic.spice (the chip: thaboost_ic, its devices, which the macro's LVS compares; thaboost_ic_wired, the same with the straps' extracted capacitance, which the benches simulate), thaboost.spice (the bench's top: the chip with the bench transformer and load coil) |
| benches/ | the bench models (passives.spice), the pins' drive (drive.spice: rails through their supply leads, tuning code, trim code, EN, included by every deck and the model's fit) and one deck per purpose: rf, stab, gm, startup, tran, wake, core_f0, twotone, p1db, ic_rf (the macro whole), rb_codes (cgm_bias alone), feed (gate_feed alone); benches/lib/ the measurement code |
| model/ | thaboost_lna.va (the Verilog-A model), fit.tcl (the `model` bench: fit at a corner from the blocks, run the model), fitlib.tcl (the fit's arithmetic) |
| signoff/ | thaboost.toml (every locked row, every cell extracted), lna_core.toml, cgm_bias.toml, gate_feed.toml (each drawn cell: DRC, LVS, extraction, its own row, its layout fault), thaboost_ic.toml (the macro: DRC, LVS, LEF, ic_gain), thaboost.limits.toml (the lock's copy), pending |
| tests/ | the own tests: run.tcl with model.tcl, twotone.tcl, wake.tcl and rb_codes.tcl, cases/ (inputs written here), fixtures/ (inputs from elsewhere: none yet), faults/ (planted bugs), misses.txt (listed misses: none) |
| doc/ | datasheet.md and ds_*.png (generated by datasheet.tcl from a signoff run), design.md (notes, contribution tables), layout.md, layout.png and layout_ic.png (the drawn cells and the macro), failures.md, review.md (the review findings and their tests), design_review.rst |
| runs/ | recorded runs outside CI: crossings (crossings.toml, crossings.tcl, crossings.md), contributions (contrib.tcl, contributions.txt), two tones (two-tone.toml, twotone.tcl, two-tone.md, two-tone.csv), sweeps (sweeps.toml, sweeps.tcl, sweeps.md, sweeps.csv), the RF spread (spread.tcl, spread.md, spread.csv), the RC extraction (rc.tcl, rc.csv, rc.md), the macro's straps (ic_wiring.tcl, ic_wiring.md), jobs.tcl (their job runner), hand decks |
