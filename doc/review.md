# thaboost — review table

Each finding of the plan's design review (thaboost design review of the plan, DR-1 to DR-12) with the test or
run that covers it and its status. "Owed" names the milestone in which it lands (architecture, section 13:
1 = whole circuit at tt, 2 = corners, mismatch and layout, 3 = model and datasheet). Status words: *covered*
(the test or row runs in CI and its result is as stated), *partly* (what runs and what does not is said),
*owed* (not built yet; it stands in signoff/pending).

| DR | finding | covered by | status |
|---|---|---|---|
| 1 | gm under mismatch | `gm_mismatch` row: 30 fixed-seed samples at tt, slow and fast (`signoff run`) | unmet at slow and fast (worst 2.80 / 3.96 mS; signoff/pending); the contribution table is owed (2) |
| 2 | stability passes on a dead amplifier | `stab` port 2 at dc {vcore}; `rf` and `stab` print nothing under 70 uA of VDDC current, `stab` no kmin where max abs(Delta) >= 1; tests/run.tcl: `signoff_rf_dead`, `signoff_stab_dead` (VDDB at 0 through `signoff sim`), `stab_negr` (abs(Delta) > 1) | covered (make test) |
| 3 | NF not referred to 290 K | `rf` deck: noiseless source resistor, F = 1 + inoise^2/(4 k 290 K 50 ohm); tests/cases/nf_r50.spice: a matched 50 ohm resistor reads 3.09 dB at 27 C and 3.49 dB at 85 C | covered (make test) |
| 4 | gm bench dies after layout | `gm` deck: +-0.15 uA steps into the top's gate net, gm = dI(VDDC)/d(V(G)-V(S)) as a central difference, no device name; tests/cases/gm_vccs.spice (3.33 mS VCCS) and synthetic steps in both orders | partly: runs on the schematic at every corner and sample; the extracted run is owed (2) |
| 5 | settle_us negative or failed at 1 ms | `settle_us` = last time outside +-5% minus the ramp's end (stricter than the plan, doc/design_review.rst case 1); tests: known settling, never leaves (0), late starter (15 us), overshoot, missing waveform (fails) | covered (make test); `startup` row met at 1 us and 1 ms, every corner |
| 6 | mixer draws DC from OUT | the mixer model's 10 pF DC block (benches/passives.spice); `startup` prints idrain_err_pct, I(VDDC) against M1's source current read in the secondary | covered: the mixer draws no DC. I(VDDC) reads 2.37% under M1's current at tt, 2.37% at slow, 2.32% at fast (`signoff sim signoff/thaboost.toml startup --corner C --at tramp=1u`, schematic, commit 26019f8: 4.0, 2.9 and 5.4 uA), which is the replica cascode's diode MD returning its own current into VDDC, not a bench load. It is constant during the gm steps, so gm (a difference of I(VDDC)) is unaffected, and icore_ua reads M1's current less MD's, so the 70 uA start-up floor is judged conservatively; p_core_uw is what the VDDC supply delivers, as a supply meter reads it (1.2 uW under 0.30 V times M1's current at tt; MD's current is drawn from VDDB, where p_total_uw counts it) |
| 7 | over-match, fast corner on the limit | `s11` and `nf` rows at all corners; match against the equation in doc/design.md section 1 (C_M 0.5 pF) | partly: S11 -13.96 dB at fast, -17.7 dB at tt, NF 5.90 dB at fast (schematic); the match/NF trade at fast is owed (2) |
| 8 | NF at the hot corner | `nf` row at fast; noise contributions at tt and fast in doc/ | partly: 5.90 dB at fast (schematic); contributions owed (2) |
| 9 | model cannot fail IIP3 | `make two-tone` at slow beside the model's figure; model fit with vsb (doc/design_review.rst case 2) | owed (3) |
| 10 | planted fault in a drawn cell escapes | [[fault]] startup_cut (tests/faults/startup_cut.patch: the start-up's injection cut, caught by `startup_level` at slow); the model-moving fault in cgm_bias and the layout fault | partly: startup_cut runs in `signoff run`; the other two are owed (2, 3) |
| 11 | crossings miss fast-hot-low-supply | runs/crossings.md | owed (2) |
| 12 | banks cannot reach MBAN at bcs | recorded code sweep: f0 of both tanks at codes 0 and 7, MIM bcs and wcs | partly: hand runs with an ideal VG (doc/design.md section 3) reach 2.345 GHz at bcs code 7 and 2.535 GHz at wcs code 0; the record on the final cells is owed (2) |
