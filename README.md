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

RESULTS_TABLE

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
