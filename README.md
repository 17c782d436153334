# thaboost — a 2.4 GHz gm-boosted common-gate LNA on IHP SG13G2

thaboost is a receiver low-noise amplifier IP for the radio of a wireless microcontroller in body-worn sensor
nodes (IEEE 802.15.6 MBAN, 2.36-2.40 GHz, and BLE, 2.402-2.480 GHz), on IHP SG13G2 (sg13_lv devices). A
common-gate nMOS has its gate and its source both driven by the input, through a 1:2.5 transformer (k 0.8,
secondary in antiphase): with T = k n = 2, Gm = (1 + T) gm and Zin = 1/(gm T (1 + T)), so a 50 ohm match needs
gm = 3.33 mS instead of 20 mS, and the whole amplifier draws at most 200 uW from a 0.30 V core rail and a
1.20 V bias rail. A constant-gm bias (beta multiplier on rppd, trimmed by a static 3-bit code) with a replica
of the input device holds gm over corners and mismatch; two matched 3-bit cap_cmim banks, set by one static
pin code, tune the secondary and the load. The core (M1, the bias loop's matched devices and replica, both
banks) is drawn in Magic from the kit's generators and every sign-off row simulates it extracted.

```
 VDDB ─┬──────────────────────────┐                        VDDC
       │ cgm_bias: rppd R_B       │ gm_mirror (in lna_core) │
 T2..T0┤ trimmed, start-up        │ loop + replica MR       Lload 3.5 nH Q 11.5 (bench model)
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
clone of commit 074c965 (`.ci/run` with an empty HOME, 2026-12-23; a later CI run re-makes it in
build/signoff/thaboost/spec/). Every row simulates **lna_core extracted** from its layout (build/layout, Magic,
capacitance only) inside the whole LNA; cgm_bias and gate_feed are schematic, which is why signoff's status
reads "on the schematic" (it names any schematic block in the bench). Corners: tt (1.20 / 0.30 V, 27 C), slow
(ss, wcs passives, 1.08 / 0.27 V, -20 C), fast (ff, bcs passives, 1.32 / 0.33 V, 85 C). `gm` and `gm_mismatch`
are gm with the trim code that the `gm` bench's search chose (the other rows run at trim code 4, untrimmed).
What is not met or not built stands in signoff/pending. The last row, `startup_budget`, is the project's own:
the plan's 2 us start-up budget, tighter than the specification's 10 us, which catches the planted start-up cut.
That run's verdict: **SIGNOFF PASS** (spec 14 of 14, faults 2 of 2; signoff/lna_core.toml SIGNOFF PASS);
signoff/pending holds only `trim-range`, a plan item of the bias trim.
`iip3` and `model_gain` judge the Verilog-A model (model/thaboost_lna.va) fitted at each corner from the blocks,
the core extracted, by the `model` bench (model/fit.tcl; doc/design.md section 8). The datasheet, with min /
typ / max over the corners and its curves, is [doc/datasheet.md](doc/datasheet.md), generated from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent power of both rails after start-up, transistors | at most 200 | 98.896 | uW | tt tramp=1u | 98.896 | 98.896 | met on the schematic |
| voltage gain from the input pin to the mixer load at 2.44 GHz, tuning code fixed | at least 8 | 11.053 | dB | slow | 11.053 | 13.682 | met on the schematic |
| noise figure at 2.44 GHz from .noise, 50 ohm source at 290 K | at most 7.5 | 5.7652 | dB | fast | 5.2758 | 5.7652 | met on the schematic |
| input reflection at 2.44 GHz into 50 ohm, tuning code fixed | at most -10 | -14.382 | dB | fast | -18.389 | -14.382 | met on the schematic |
| input-device transconductance: 3.33 mS within 15 percent | at least 2.833, at most 3.829 | 3.4379 | mS | fast | 3.257 | 3.4379 | met on the schematic |
| input-device transconductance over fixed-seed mismatch at every corner | at least 2.833, at most 3.829 | 3.0933 | mS | slow sample 15 | 3.0933 | 3.5028 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz; above 1 is unconditionally stable | at least 1 | 2.3973 |  | fast | 2.3973 | 3.3457 | met on the schematic |
| from the end of the supply ramp until the core current stays within 5 percent of its final value | at most 10 | 0.24976 | us | slow tramp=1u | 0 | 0.24976 | met on the schematic |
| core current at the end of the start-up run; no bias that holds gm can carry less | at least 70 | 121.12 | uA | slow tramp=1u | 121.12 | 226.97 | met on the schematic |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 13.682 | dB | tt | 13.682 | 13.682 | met on the schematic |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 10.999 | dB | slow | 10.999 | 13.682 | met on the schematic |
| two tones 20 MHz apart around 2.44 GHz, on the Verilog-A model fitted at that corner | at least -18 | -4.7383 | dBm | slow | -4.7383 | 1.6635 | met on the schematic |
| absolute difference of the model's and the transistors' voltage gain at 2.44 GHz | at most 1 | 0.0012882 | dB | tt | 0.00047871 | 0.0012882 | met on the schematic |
| noise figure at 2.44 GHz at the typical corner | at most 5.5 | 5.4812 | dB | tt | 5.4812 | 5.4812 | met on the schematic (stretch) |
| quiescent power of the core rail at the typical corner | at most 50 | 49.228 | uW | tt tramp=1u | 49.228 | 49.228 | met on the schematic (stretch) |
| settling after a 1 us supply ramp, against the plan's 2 us budget (the specification's row allows 10 us) | at most 2 | 0.24976 | us | slow tramp=1u | 0 | 0.24976 | met on the schematic |

At the typical corner (same run): S11 -18.4 dB, voltage gain 13.7 dB (13.7 dB in transient from the supply
ramp), NF 5.48 dB (the stretch row's 5.5 dB is met at tt), least Rollett K 2.68 from 0.1 to 10 GHz (mu at least
1.019), gm 3.30 mS at trim code 4, 98.9 uW in all (49.2 uW on the core rail), start-up settled 0.03 us after a
1 us ramp and at the ramp's end after a 1 ms one. Over 30 fixed-seed mismatch samples a corner the trimmed gm
read 3.263-3.400 mS at tt, 3.093-3.350 mS at slow and 3.372-3.503 mS at fast, where the untrimmed part (code 4)
read 3.036-3.619, 2.693-3.350 and 3.495-3.983 mS; the search chose codes 2-6 at tt, 4-7 at slow and 0-4 at
fast. The drawn core alone (`signoff run signoff/lna_core.toml`, same CI run): SIGNOFF PASS, zero DRC errors,
LVS match, 12211 um2, the load tank at code 3 at 2.341 / 2.428 / 2.527 GHz at slow / tt / fast (its own row
load_f0), the layout fault caught; doc/layout.md. Recorded runs outside CI: runs/crossings.md (no locked row
missed at the crossings, with either rail first, at trim codes 0 and 7; the code sweep reaches 2.36-2.48 GHz
at both MIM extremes), doc/design.md (contribution tables, noise shares, the match against NF).

The model (`model` bench, same run) meets the transistors' voltage gain at 2.44 GHz within 0.002 dB at every
corner (0.02 dB over 2.40-2.48 GHz) and reads IIP3 -0.94 / -4.74 / +1.66 dBm at tt / slow / fast with two tones
of -40 dBm each at 2.43 and 2.45 GHz (IM3 slope 2.96-3.02 against -30 dBm). Two tones on the extracted
transistors (`make two-tone`, runs/two-tone.md) read -2.18 / -5.67 / +0.43 dBm at the same level (slopes
2.92-2.94), so the model is 0.9-1.2 dB optimistic; input P1dB -6.4 dBm at tt and +0.8 dBm at slow. Gain and NF
against temperature and supply: runs/sweeps.md (`make sweeps`; NF 5.0 dB at -20 C to 6.0 dB at 85 C, tt).
The planted fault `rg_strap` (R_G drawn as a 17 ohm strap in gate_feed) is caught by `model_gain`.

## Pins and codes

Ports of the top `thaboost` (netlist/thaboost.spice): RFIN OUT VDDC VDDB B2 B1 B0 T2 T1 T0 VSS.

- **Tuning code B2 B1 B0** (static, VDDB levels): sets the load's four banks and the secondary's bank together;
  code 3 is the design code at tt. Each code step moves the load tank by 1.9-2.5% (runs/crossings.md, code
  sweep).
- **Bias trim code T2 T1 T0** (static, VDDB levels): R_B in cgm_bias is an rppd chain (6.56 k fixed, then
  1.78 k, 870 and 430 ohm, each shorted by its own nMOS switch when its bit is 1; R_on 17.5 ohm at ss / -20 C,
  0.2% of R_B). Code 4 is the untrimmed centre (7.88 kohm); a higher code lowers R_B and raises gm. At 27 C and
  1.20 / 0.30 V the codes give -14.4% (code 0) to +14.3% (code 7) of gm around code 4, steps of 3.4 to 4.8%
  (the `gm` bench's search table, schematic). The plan asked for at least -18% / +18% with steps of at most
  5%: that range is not reached (doc/failures.md item 18, signoff/pending `trim-range`).
- **How production sets the trim:** at test, at 27 C and 1.20 / 0.30 V, measure gm (dI(VDDC)/d(V(G) - V(S))
  for a small step on the gate line) at each code and keep the code nearest 3.33 mS (ties to the lower code);
  hold it over temperature and supply. The `gm` bench does exactly this for every corner and mismatch sample
  in one ngspice run and then measures gm at the corner's own rails and temperature with that code; every
  other bench runs at code 4, the untrimmed part.

## Use

    make                            # netlist the cells, draw the core, every bench at tt side by side (no samples)
    make sim BENCH=rf CORNER=tt     # one bench at one corner
    make layout                     # draw lna_core: build/layout/lna_core.gds (Magic in batch)
    make model                      # compile the Verilog-A model (OpenVAF): build/model/thaboost_lna.osdi
    make sim BENCH=model CORNER=slow  # fit the model at a corner and run it (model/fit.tcl)
    make test                       # the project's own tests (the test command CI calls)
    make check                      # CI: bash .ci/run
    make crossings                  # recorded runs outside CI: runs/crossings.md
    make contributions              # recorded runs outside CI: runs/contributions.txt (doc/design.md 4-5)
    make two-tone                   # recorded runs outside CI: two tones and P1dB on the transistors, the model beside (runs/two-tone.md)
    make sweeps                     # recorded runs outside CI: gain, NF, S11 against temperature and supply (runs/sweeps.md)
    make datasheet RUN=build/signoff/thaboost   # doc/datasheet.md and its curves from a finished signoff run (gnuplot)

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`): CI runs
`signoff run` on each configuration in signoff/. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed stands in signoff/pending, the one list of unmet rows and unbuilt parts, which
CI prints. It also needs xschem, Magic, ngspice 45, OpenVAF, tclsh with tcllib, make and the IHP SG13G2 kit under
$PDK_ROOT; `make layout-picture` needs the klayout module of $PYTHON_EXE; `make datasheet` needs gnuplot (it installs
Debian's gnuplot-nox with apt-get where gnuplot is missing).

## Files

| path | what |
|---|---|
| xschem/ | the cells, one block a file: lna_core (M1, gm_mirror, five tune_bank, C_LF, code-line caps), gm_mirror, tune_bank, cgm_bias, gate_feed |
| layout/ | lna_core.tcl (the drawn core, one Magic script), picture.py (doc/layout.png) |
| netlist/thaboost.spice | the hand-written top: cells, bench passives, wire estimates between blocks |
| benches/ | the bench models (passives.spice) and one deck per purpose: rf, stab, gm, startup, tran, core_f0, twotone, p1db; benches/lib/ the measurement code |
| model/ | thaboost_lna.va (the Verilog-A model), fit.tcl (the `model` bench: fit at a corner from the blocks, run the model), fitlib.tcl (the fit's arithmetic) |
| signoff/ | thaboost.toml (every locked row, the core extracted), lna_core.toml (the drawn core: DRC, LVS, extraction, its own row, the layout fault), thaboost.limits.toml (the lock's copy), pending |
| tests/ | the own tests: run.tcl with model.tcl and twotone.tcl, cases/ (inputs written here), fixtures/ (inputs from elsewhere: none yet), faults/ (planted bugs) |
| doc/ | datasheet.md and ds_*.png (generated by datasheet.tcl from a signoff run), design.md (notes, contribution tables), layout.md and layout.png (the drawn core), failures.md, review.md (the review findings and their tests), design_review.rst |
| runs/ | recorded runs outside CI: crossings (crossings.toml, crossings.tcl, crossings.md), contributions (contrib.tcl, contributions.txt), two tones (two-tone.toml, twotone.tcl, two-tone.md, two-tone.csv), sweeps (sweeps.toml, sweeps.tcl, sweeps.md, sweeps.csv), hand decks |
