# thaboost — review table

Each finding of the plan's design review (thaboost design review of the plan, DR-1 to DR-12), of the review
of the first landing (R-1 to R-6, same document, "Review of the first landing") and of the review of the second
and third landings (R-7 to R-13, same document, "Review of the second and third landings") with the test or run
that covers it and its status. "Owed" names the milestone in which it lands (architecture, section 13:
1 = whole circuit at tt, 2 = corners, mismatch and layout, 3 = model and datasheet, 4 = power-down, four-bit
trim, the model's VG node and the repairs, 5 = the rest of the IP drawn). Status words: *covered* (the test or
row runs in CI and its result is as stated), *recorded* (a recorded run outside CI, named), *partly* (what runs
and what does not is said), *owed* (not built yet; it stands in signoff/pending or in its milestone).

| DR | finding | covered by | status |
|---|---|---|---|
| 1 | gm under mismatch | `gm_mismatch` row: 30 fixed-seed samples at tt, slow and fast with the trim (`signoff run`, extracted core); the contribution table in doc/design.md section 4 (`make contributions`, schematic) | covered: met at every corner (worst 3.093 mS at slow, 3.503 mS at fast; untrimmed the same samples reach 2.693 / 3.983 mS); M1 and the replica carry most of sigma(gm) (section 4) |
| 2 | stability passes on a dead amplifier | `stab` port 2 at dc {vcore}; `rf` and `stab` print nothing under 70 uA of VDDC current, `stab` no kmin where max abs(Delta) >= 1; tests/run.tcl: `signoff_rf_dead`, `signoff_stab_dead` (VDDB at 0 through `signoff sim`), `stab_negr` (abs(Delta) > 1) | covered (make test) |
| 3 | NF not referred to 290 K | `rf` deck: noiseless source resistor, F = 1 + inoise^2/(4 k 290 K 50 ohm); tests/cases/nf_r50.spice: a matched 50 ohm resistor reads 3.09 dB at 27 C and 3.49 dB at 85 C | covered (make test) |
| 4 | gm bench dies after layout | `gm` deck: +-0.15 uA steps into the top's gate net, gm = dI(VDDC)/d(V(G)-V(S)) as a central difference, no device name; tests/cases/gm_vccs.spice (a code-, supply- and temperature-dependent VCCS) and synthetic steps in both orders | covered: runs on the extracted core at every corner and sample in CI |
| 5 | settle_us negative or failed at 1 ms | `settle_us` = last time outside +-5% minus the ramp's end (stricter than the plan, doc/design_review.rst case 1); tests: known settling, never leaves (0), late starter (15 us), overshoot, missing waveform (fails) | covered (make test); `startup` row met at 1 us and 1 ms, every corner |
| 6 | mixer draws DC from OUT | the mixer model's 10 pF DC block (benches/passives.spice); `startup` prints idrain_err_pct, I(VDDC) against M1's source current read in the secondary | covered: the mixer draws no DC. I(VDDC) reads 2.37% under M1's current at tt, 2.37% at slow, 2.32% at fast (`signoff sim signoff/thaboost.toml startup --corner C --at tramp=1u`, schematic, commit 26019f8: 4.0, 2.9 and 5.4 uA), which is the replica cascode's diode MD returning its own current into VDDC, not a bench load. It is constant during the gm steps, so gm (a difference of I(VDDC)) is unaffected, and icore_ua reads M1's current less MD's, so the 70 uA start-up floor is judged conservatively; p_core_uw is what the VDDC supply delivers, as a supply meter reads it (1.2 uW under 0.30 V times M1's current at tt; MD's current is drawn from VDDB, where p_total_uw counts it) |
| 7 | over-match, fast corner on the limit | `s11` and `nf` rows at all corners; match against the equation in doc/design.md section 1; the match/NF trade at fast in doc/design.md section 7 (recorded runs, C_C and C_M varied) | covered: S11 -14.38 dB at fast, -18.39 dB at tt, NF 5.77 dB at fast (extracted core, CI of this landing); C_M 0.6 pF would add 1.2 dB of S11 at fast for nothing lost (section 7) |
| 8 | NF at the hot corner | `nf` row at fast; noise contributions at tt and fast in doc/design.md section 5 | covered: 5.77 dB at fast (extracted core, CI); the load coil is 69% of F-1 at both corners (schematic) |
| 9 | model cannot fail IIP3 | the model's polynomial in vgs, vds and vsb with cross terms, fitted from the core device in place with the drain swept (model/fit.tcl, the `model` bench; doc/design_review.rst case 2); `iip3` row at tt, slow and fast; `make two-tone` on the extracted transistors at tt, slow and fast beside the model's figures (runs/two-tone.md) | covered: the model reads IIP3 -0.94 / -4.74 / +1.65 dBm at tt / slow / fast at -40 dBm per tone (`model` bench, extracted core), the transistors -2.18 / -5.67 / +0.43 dBm (runs/two-tone.md): within 1.3 dB, slopes 2.9-3.0. The row (-18 dBm) holds 13 dB of margin at slow; the paper estimate of the plan (-10 to -14 dBm) was low because M1 sits in moderate inversion near the null of its third-order term (doc/design.md section 8) |
| 10 | planted fault in a drawn cell escapes | [[fault]] startup_cut in cgm_bias (schematic; tests/faults/startup_cut.patch, caught at slow by the project's row `startup_budget`, the plan's 2 us start-up budget, since the drawn core: doc/failures.md item 40); [[fault]] rg_strap in gate_feed (schematic; tests/faults/rg_strap.patch: R_G drawn as a 17 ohm rppd strap, caught by `model_gain` through the model); [[fault]] replica_drain_on_out in signoff/lna_core.toml (a patch to layout/lna_core.tcl, caught by lvs) | covered: all three run in `signoff run`. The plan's model-moving example (R_B at a third of its width) does not fail `iip3` (-14.7 dBm at slow with the 70 uA floor lifted; the bias falls under it at tt and slow): doc/failures.md item 41, doc/design.md section 8 |
| 11 | crossings miss fast-hot-low-supply | runs/crossings.md (`make crossings`): rf, stab, gm and startup at ff / bcs / 85 C / 1.08 / 0.27 V, ss with bcs passives, ff with wcs passives, on the final cells with the core extracted | covered (recorded): no locked row missed in scope; the worst figures there are NF 6.09 dB and gain 11.8 dB (ff_wcs), S11 -14.9 dB (ff_hot_low) |
| 12 | banks cannot reach MBAN at bcs | recorded code sweep (runs/crossings.md part 4, extracted core): f0 of the load tank and the input's S11 minimum at codes 0-7, MIM bcs and wcs; the load_f0 row of signoff/lna_core.toml | covered: code 7 at bcs 2.358 GHz, code 0 at wcs 2.537 GHz (doc/design.md section 3) |

| R | finding | covered by | status |
|---|---|---|---|
| R-1 | gm cannot hold 15% over corners and mismatch untrimmed | the 3-bit R_B trim in cgm_bias (architecture 5a); the `gm` bench's trim search at 27 C / nominal rails in the same run, then gm at the corner; `gm` and `gm_mismatch` rows; tests/run.tcl `trim_*` (the pick: known best, ties in both orders, best at either end, missing or garbled tables) | covered: `gm` and `gm_mismatch` met at tt, slow and fast on the extracted core (CI of this landing: trimmed 3.093-3.503 mS over 90 samples, untrimmed 2.693-3.983 mS); the trim's range (-14.4% / +14.3%) is short of the plan's +-18% (signoff/pending `trim-range`); the DR-1 table is doc/design.md section 4 |
| R-2 | two statements in the docs are not true | doc/design_review.rst case 1 now names the synthetic cases in tests/run.tcl (no tests/cases/settle_* files); benches/gm.spice gives R_G as about 38 kohm (37.6 kohm simulated) | mended. At this landing the README, doc/review.md, doc/layout.md, doc/design.md sections 1-3, doc/failures.md and the text blocks of lna_core.sch and cgm_bias.sch were read against the files and runs and corrected where stale; doc/design.md sections 4-7, gm_mirror.sch's text and the bench headers were written or rewritten with their runs at this landing and not read again as a whole |
| R-3 | DR-6 listed as open although gm is unaffected | the DR-6 line above, with the figures at three corners | closed: the key is out of signoff/pending |
| R-4 | start-up shown only with both rails ramping together | runs/crossings.md part 2: VDDB first and VDDC first (10 us apart, and 1 ms apart after a full 1 ms ramp), 1 us and 1 ms ramps, slow and fast, trim codes 0 and 7 | covered (recorded): every case starts and settles within 0.26 us of its last ramp's end, 0 after 1 ms ramps; levels 98.5 / 145.1 uA at slow and 186.7 / 269.9 uA at fast at trim codes 0 / 7, as with the rails together |
| R-5 | IM3 does not grow at 3 dB/dB at usable levels | the model bench states its levels (-40 and -30 dBm per tone) and prints the IM3 slope; `make two-tone` records both levels, the slope and P1dB on the extracted transistors (runs/two-tone.md) | covered: slopes 2.92-2.94 on the transistors and 2.96-3.02 on the model between -40 and -30 dBm, so IIP3 is quoted at -40 dBm. The review's slope (14.7 dB for 6 dB from -30 to -24 dBm, schematic) was not rerun in its own conditions; with signoff's gear integration at a coarse step the same kind of run reads a false IM3 floor and a slope of 1.8 (doc/failures.md item 42), which may be what it saw |
| R-6 | `make` took 5.5 minutes | `make` runs the five typical benches side by side with `--samples 0`; CI keeps the 30 samples a corner | mended (the Makefile's `typ`); its time depends on the slowest bench (startup at the 1 ms ramp) |

