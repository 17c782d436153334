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
loop) is drawn in Magic from the kit's generators for wire resistance as well as capacitance, and every sign-off
row simulates it extracted, with each rail fed through a 1 nH, 0.5 ohm supply lead. A power-down pin EN turns
the bias off (standby under 1 uA at every corner) and each wake restarts it within 2 us.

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
clone of commit cb66294 (`.ci/run` with an empty HOME and the lock compared, 2026-12-24, 30 minutes on 8 cores;
a later CI run re-makes it in build/signoff/thaboost/spec/). Every row simulates **lna_core extracted** from its
layout (build/layout, Magic, capacitance only; the wires' resistance is in `make rc`, below) inside the whole
LNA, with M1 on the kit's RF card and each rail behind a 1 nH, 0.5 ohm supply lead; cgm_bias and gate_feed are
schematic, which is why signoff's status reads "on the schematic" (it names any schematic block in the bench).
Corners: tt (1.20 / 0.30 V, 27 C), slow (ss, wcs passives, 1.08 / 0.27 V, -20 C), fast (ff, bcs passives, 1.32
/ 0.33 V, 85 C). `gm`, `gm_mismatch` and `gm_trimmed` are gm with the trim code that the `gm` bench's search
chose; every other row runs at trim code 8 (untrimmed), tuning code 3 and EN tied to VDDB, except the
power-down rows. That run's verdict: **SIGNOFF PASS** (spec 23 of 23; faults 3 of 3: startup_cut by
`startup_budget`, model_dot by `model_gain`, wake_no_rearm by `wake`; signoff/lna_core.toml SIGNOFF PASS with its
layout fault caught by lvs); CI's last line "591 passed, 0 failed". Only SIGNOFF PASS is signed off. Rows of the
project's own, after the specification's: `startup_budget` (the plan's 2 us start-up budget), `gain_oob` (the
highest gain outside 2.0-3.0 GHz against the band's, design review R-21), `gm_trimmed` (3.33 mS +-6 % over 30
samples a corner), the trim's reach (`trim_lo`, `trim_hi`, `trim_step_max`, `trim_step_min`, at tt) and the
power-down (`standby`, `wake`, `wake_level`). `iip3` and `model_gain` judge the Verilog-A model
(model/thaboost_lna.va) fitted at each corner from the blocks, the core extracted, by the `model` bench
(doc/design.md section 8).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent power of both rails after start-up, transistors | at most 200 | 124.35 | uW | tt tramp=1u | 124.35 | 124.35 | met on the schematic |
| voltage gain from the input pin to the mixer load at 2.44 GHz, tuning code fixed | at least 8 | 10.374 | dB | slow | 10.374 | 13.465 | met on the schematic |
| noise figure at 2.44 GHz from .noise, 50 ohm source at 290 K | at most 7.5 | 6.1183 | dB | fast | 5.6583 | 6.1183 | met on the schematic |
| input reflection at 2.44 GHz into 50 ohm, tuning code fixed | at most -10 | -14.037 | dB | fast | -15.171 | -14.037 | met on the schematic |
| input-device transconductance: 3.33 mS within 15 percent | at least 2.833, at most 3.829 | 3.4628 | mS | fast | 3.2245 | 3.4628 | met on the schematic |
| input-device transconductance over fixed-seed mismatch at every corner | at least 2.833, at most 3.829 | 3.1646 | mS | slow sample 6 | 3.1646 | 3.4883 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz; above 1 is unconditionally stable | at least 1 | 2.4497 |  | fast | 2.4497 | 3.3179 | met on the schematic |
| from the end of the supply ramp until the core current stays within 5 percent of its final value | at most 10 | 0.23075 | us | slow tramp=1u | 0 | 0.23075 | met on the schematic |
| core current at the end of the start-up run; no bias that holds gm can carry less | at least 70 | 122.36 | uA | slow tramp=1u | 122.36 | 228.83 | met on the schematic |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 13.445 | dB | tt | 13.445 | 13.445 | met on the schematic |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 10.311 | dB | slow | 10.311 | 13.522 | met on the schematic |
| two tones 20 MHz apart around 2.44 GHz, on the Verilog-A model fitted at that corner | at least -18 | -5.9978 | dBm | slow | -5.9978 | 1.0556 | met on the schematic |
| absolute difference of the model's and the transistors' voltage gain at 2.44 GHz | at most 1 | 0.006399 | dB | fast | 0.004033 | 0.006399 | met on the schematic |
| noise figure at 2.44 GHz at the typical corner | at most 5.5 | 5.8337 | dB | tt | 5.8337 | 5.8337 | missed on the schematic (stretch) |
| quiescent power of the core rail at the typical corner | at most 50 | 49.717 | uW | tt tramp=1u | 49.717 | 49.717 | met on the schematic (stretch) |
| settling after a 1 us supply ramp, against the plan's 2 us budget (the specification's row allows 10 us) | at most 2 | 0.23075 | us | slow tramp=1u | 0.00034823 | 0.23075 | met on the schematic |
| highest gain from 0.1 to 2.0 GHz and from 3.0 to 10 GHz less the highest from 2.0 to 3.0 GHz, both rails behind 1 nH and 0.5 ohm | at most -3 | -9.3799 | dB | slow | -11.198 | -9.3799 | met on the schematic |
| input-device transconductance with the trim code chosen at 27 C and nominal rails: 3.33 mS within 6 percent | at least 3.13, at most 3.53 | 3.1646 | mS | slow sample 6 | 3.1646 | 3.4883 | met on the schematic |
| gm at trim code 0 against code 8 (the untrimmed centre), trim search at 27 C and 1.20 / 0.30 V | at most -18 | -18.592 | % | tt | -18.592 | -18.592 | met on the schematic |
| gm at trim code 15 against code 8 (the untrimmed centre), trim search at 27 C and 1.20 / 0.30 V | at least 18 | 19.337 | % | tt | 19.337 | 19.337 | met on the schematic |
| largest gm step between adjacent trim codes, in percent of the lower code's gm (the trim's resolution) | at most 3 | 2.7796 | % | tt | 2.7796 | 2.7796 | met on the schematic |
| smallest gm step between adjacent trim codes, in percent of the lower code's gm: gm rises with the code | at least 1 | 2.2847 | % | tt | 2.2847 | 2.2847 | met on the schematic |
| standby current of both rails with EN = 0, read from the transient after each off state settles (goal 0.1 uA at tt) | at most 1 | 0.39987 | uA | fast | 0.0013155 | 0.39987 | met on the schematic |
| from EN's rising edge until the core current stays within 5 percent of its final value, the worst of three wakes | at most 2 | 0.55826 | us | slow | 0.19362 | 0.55826 | met on the schematic |
| each wake's core current against a start-up from the supply ramp with EN tied high, the worst of three | at least -1, at most 1 | -0.00011563 | % | tt | -0.00011563 | 3.4947e-07 | met on the schematic |

- **Typical corner** (same run): S11 -15.17 dB, voltage gain 13.47 dB, NF 5.83 dB, least Rollett K 2.69 from
  0.1 to 10 GHz (mu at least 1.017), out-of-band gain 11.2 dB under the band's, gm 3.322 mS at trim code 8,
  124.4 uW in all (49.7 uW on the core rail), standby 0.0074 uA with EN low, each wake settled 0.31 us after
  EN's rise.
- **The stretch row nf_typ (5.5 dB) is missed**: 5.83 dB at tt with M1 on the kit's RF card, which adds M1's
  gate and substrate resistance; the core before its redraw, on the DC card and without supply leads, read
  5.45 dB (CI of commit c47b7aa). The RF card's
  NF on the schematic beside the extracted core's is in doc/design.md section 12 (design review R-19).
- **gm over 30 fixed-seed mismatch samples a corner**: trimmed 3.292-3.366 mS at tt, 3.165-3.294 mS at slow,
  3.377-3.488 mS at fast, where the untrimmed part (code 8) read 2.991-3.511, 2.635-3.223 and 3.460-3.907 mS;
  the search chose codes 6-12 at tt, 9-15 at slow and 2-8 at fast. One slow sample needs code 15: the
  replica is four instances since a two-instance replica took one slow sample past the trim's top
  (doc/failures.md item 63).
- **Power-down**: standby 0.0074 / 0.0013 / 0.40 uA and the worst wake 0.31 / 0.56 / 0.19 us at tt / slow /
  fast (at fast the standby is M1's own leakage at 85 C; doc/design.md section 9).
- **The drawn core alone** (`signoff run signoff/lna_core.toml`, same CI run): SIGNOFF PASS, zero DRC errors,
  LVS match, 52051 um^2 (323.7 um x 160.8 um, most of it CDEC's 45.9 pF), the load tank at code 3 at 2.324 /
  2.411 / 2.508 GHz at slow / tt / fast (its own row load_f0), the layout fault caught; doc/layout.md.
- **signoff/pending** holds the parts of the specification not built yet (trim-at-pin, design review R-14;
  cgm_bias-layout; gate_feed-layout; thaboost_ic) and `rf-op-slow`: with M1 on the RF card ngspice's operating
  point can end in NaN; rf and stab start with gmin stepping, with which every CI deck converges, but recorded
  runs at slow at high trim codes can still lose a run (doc/failures.md item 64).

Recorded runs outside CI, each on the commit its file names: runs/crossings.md (`make crossings`, 84d5ee1's
cells: 104 runs, none failed, no locked row missed in scope at the crossings, with either rail first, at trim
codes 0 and 15; the code sweep, codes 0-7 reaching 2.355-2.499 GHz at the MIM's extremes with `gain_oob` at most
-4.35 dB; the power-down with EN low through the ramp and EN high before the rails; stability at every tuning
code and trim codes 0 and 15, least K 1.18 at code 0 at fast; the trim against the secondary's DC
resistance), runs/rc.md (`make rc`, below), runs/spread.md (`make spread`, 945c912: gain, NF and S11 over 30
samples a corner at trim code 8 and at the searched code; two slow samples missing, item 64), runs/sweeps.md
(`make sweeps`: NF 5.35 dB at -20 C to 6.41 dB at 85 C, tt), runs/two-tone.md (`make two-tone`, below);
doc/design.md (contribution tables of the three-bit design, noise shares, the match against NF, the
power-down, the four-bit trim, M1's RF card).

**The wires' resistance** (`make rc`, runs/rc.md, commit 84d5ee1 with cb66294's cells; not in CI, which
extracts capacitance only): lna_core on Magic's RC extraction reads gain 12.93 / 10.01 / 13.05 dB and NF 5.98 /
5.80 / 6.25 dB at tt / slow / fast, 0.37-0.54 dB and 0.14-0.15 dB from the capacitance-only figures (targets 1
dB and 0.5 dB), every locked RF row met; the core as first drawn (3cc56dc) lost 7.0-8.7 dB of gain there.
Magic's extraction uses the kit's nominal sheet and via values; doc/layout.md counts the high values by hand.

**The model** (`model` bench, same CI run) is fitted at 2.44 GHz from the blocks, so its gain agrees there by
construction (0.004 / 0.005 / 0.006 dB at tt / slow / fast, VDDC a fitted port); the gate bias line VG is a
fitted node, not an AC ground. It reads IIP3 -2.40 / -6.00 / +1.06 dBm at tt / slow / fast with two tones of
-40 dBm each at 2.43 and 2.45 GHz; the `iip3` row (at least -18 dBm) keeps 12 dB of margin at slow. Its planted
fault is a slip in the model itself: `model_dot`, the secondary's dot reversed in the Verilog-A, fails
`model_gain` at every corner. The transistors' own two tones and compression (runs/two-tone.md) are of an
earlier core, before the supply leads, CDEC and the RF card (IIP3 -2.12 / -5.62 / +0.49 dBm then, the model 1.0-1.2
dB above them; input P1dB -6.61 dBm at tt), and were not rerun on this core.

## Pins and codes

Ports of the chip `thaboost_ic` (netlist/thaboost_ic.spice, the macro's pins): RFIN OUT S VDDC VDDB B2 B1 B0 T3
T2 T1 T0 EN VSS, where S is M1's source, the transformer secondary's hot end. The bench's top `thaboost`
(netlist/thaboost.spice) adds the transformer and the load coil and has the same ports less S. In the macro
(build/layout/thaboost_ic.lef, doc/layout.md): RFIN (TopMetal2), EN and T3..T0 (Metal4) on the right edge, B2..B0
(Metal4) on the lower edge, VDDB (Metal4) on the upper edge, and OUT, VDDC, S (TopMetal2) and VSS (Metal5) over the
core's own pads inside the outline, where the coils and the supply join on top metal.

- **Tuning code B2 B1 B0** (static, VDDB levels): sets the load's four banks and the secondary's bank together;
  code 3 is the design code at tt. Each code step moves the load tank by 1.9-2.5% (runs/crossings.md, code
  sweep).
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
    make typ-tran                   # the tran bench at tt (a 0.2 us ramp, 1.0 us in all)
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
$PDK_ROOT; `make layout-picture` needs the klayout module of $PYTHON_EXE; `make datasheet` needs gnuplot (it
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
