# thaboost — a 2.4 GHz gm-boosted common-gate LNA on IHP SG13G2

thaboost is a receiver low-noise amplifier IP for the radio of a wireless microcontroller in body-worn sensor
nodes (IEEE 802.15.6 MBAN, 2.36-2.40 GHz, and BLE, 2.402-2.480 GHz), on IHP SG13G2 (sg13_lv devices). A
common-gate nMOS has its gate and its source both driven by the input, through a 1:2.5 transformer (k 0.8,
secondary in antiphase): with T = k n = 2, Gm = (1 + T) gm and Zin = 1/(gm T (1 + T)), so a 50 ohm match needs
gm = 3.33 mS instead of 20 mS, and the whole amplifier draws at most 200 uW from a 0.30 V core rail and a
1.20 V bias rail. A constant-gm bias (beta multiplier on rppd) with a replica of the input device holds gm over
corners; two matched 3-bit cap_cmim banks, set by one static pin code, tune the secondary and the load.

```
 VDDB ─┬──────────────────────────┐                        VDDC
       │ cgm_bias: rppd R_B,      │ gm_mirror (in lna_core) │
       │ start-up                 │ loop + replica MR       Lload 3.5 nH Q 11.5 (bench model)
       └──────────┬───────────────┘      VG                 │
                  │  gate_feed: R_G (rhigh) ── G            OUT ──┬── tune_bank x4 (load)
 RFIN ──┬── C_C (cap_cmim) ─────────────────── G ──┤ M1      │     └── mixer model (bench)
        ├── C_M (cap_cmim) to VSS                 source S ──┤ (sg13_lv_nmos, common gate)
       Lp (primary)  ═══ k 0.8, 1:2.5, antiphase ═══  Ls ──── S ── tune_bank (secondary)
        │                                            │
 VSS ───┴────────────────────────────────────────────┘
```

## Results

The table below is signoff's spec/table.md from `signoff run signoff/thaboost.toml` in the CI run of a clean
clone of commit c6d3b79 (`.ci/run`, 2026-12-23; a later CI run re-makes it in build/signoff/thaboost/spec/). Every figure comes from the **schematic** (xschem cells with kit devices and
estimated wire loads, the bench models of benches/passives.spice); nothing is drawn or extracted yet, although
the specification's rows are to hold extracted. Corners: tt (1.20 / 0.30 V, 27 C), slow (ss, wcs passives,
1.08 / 0.27 V, -20 C), fast (ff, bcs passives, 1.32 / 0.33 V, 85 C). What is not met or not built stands in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent power of both rails after start-up, transistors | at most 200 | 171.61 | uW | tt tramp=1u | 171.61 | 171.61 | met on the schematic |
| voltage gain from the input pin to the mixer load at 2.44 GHz, tuning code fixed | at least 8 | 11.519 | dB | slow | 11.519 | 13.561 | met on the schematic |
| noise figure at 2.44 GHz from .noise, 50 ohm source at 290 K | at most 7.5 | 5.9029 | dB | fast | 5.3954 | 5.9029 | met on the schematic |
| input reflection at 2.44 GHz into 50 ohm, tuning code fixed | at most -10 | -13.956 | dB | fast | -17.712 | -13.956 | met on the schematic |
| input-device transconductance: 3.33 mS within 15 percent | at least 2.833, at most 3.829 | 3.7227 | mS | fast | 2.9848 | 3.7227 | met on the schematic |
| input-device transconductance over fixed-seed mismatch at every corner | at least 2.833, at most 3.829 | 3.9647 | mS | fast sample 30 | 2.8006 | 3.9647 | missed on the schematic |
| least Rollett K from 0.1 to 10 GHz; above 1 is unconditionally stable | at least 1 | 3.4228 |  | fast | 3.4228 | 5.2087 | met on the schematic |
| from the end of the supply ramp until the core current stays within 5 percent of its final value | at most 10 | 0.38725 | us | slow tramp=1u | 0 | 0.38725 | met on the schematic |
| core current at the end of the start-up run; no bias that holds gm can carry less | at least 70 | 121.1 | uA | slow tramp=1u | 121.1 | 227.26 | met on the schematic |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 13.589 | dB | tt | 13.589 | 13.589 | met on the schematic |
| whole LNA in transient from a supply ramp: a -40 dBm 2.44 GHz tone through 50 ohm | at least 8 | 11.489 | dB | slow | 11.489 | 13.589 | met on the schematic |
| two tones 20 MHz apart around 2.44 GHz, on the Verilog-A model fitted at that corner | at least -18 |  | dBm |  |  |  | not measured |
| absolute difference of the model's and the transistors' voltage gain at 2.44 GHz | at most 1 |  | dB |  |  |  | not measured |
| noise figure at 2.44 GHz at the typical corner | at most 5.5 | 5.6144 | dB | tt | 5.6144 | 5.6144 | missed on the schematic (stretch) |
| quiescent power of the core rail at the typical corner | at most 50 | 49.249 | uW | tt tramp=1u | 49.249 | 49.249 | met on the schematic (stretch) |

At the typical corner (same run): S11 -17.7 dB, voltage gain 13.6 dB (13.6 dB in transient from the supply
ramp), NF 5.61 dB, least Rollett K 3.98 from 0.1 to 10 GHz (mu at least 1.02), gm 3.30 mS (30 mismatch
samples 3.14-3.60 mS), 171.6 uW in all (49.2 uW on the core rail), start-up settled at the ramp's end
(0.004 us after a 1 us ramp, 0 after a 1 ms ramp).


## Use

    make                            # netlist the xschem cells, run every bench at the typical corner
    make sim BENCH=rf CORNER=tt     # one bench at one corner
    make test                       # the project's own tests (the test command CI calls)
    make check                      # CI: bash .ci/run

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`): CI runs
`signoff run` on each configuration in signoff/. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed stands in signoff/pending, the one list of unmet rows and unbuilt parts, which
CI prints. It also needs xschem, ngspice 45, tclsh with tcllib, make and the IHP SG13G2 kit under $PDK_ROOT.

## Files

| path | what |
|---|---|
| xschem/ | the cells, one block a file: lna_core (M1, gm_mirror, two tune_bank), gm_mirror, tune_bank, cgm_bias, gate_feed |
| netlist/thaboost.spice | the hand-written top: cells, bench passives, wire estimates |
| benches/ | the bench models (passives.spice) and one deck per purpose: rf, stab, gm, startup, tran; benches/lib/ the measurement code |
| signoff/ | thaboost.toml (the configuration), thaboost.limits.toml (the lock's copy), pending |
| tests/ | the own tests: cases/ (inputs written here), fixtures/ (inputs from elsewhere: none yet), faults/ |
| doc/ | design notes, failures.md, review.md (the review findings and their tests), design_review.rst |
| runs/ | recorded runs outside CI |
