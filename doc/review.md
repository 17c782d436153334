# thaboost — review table

Each finding of the plan's design review (thaboost design review of the plan, DR-1 to DR-12), of the review
of the first landing (R-1 to R-6, same document, "Review of the first landing") and of the review of the second
and third landings (R-7 to R-13, same document, "Review of the second and third landings"), of the review of the
fourth landing (R-14 to R-17) and of the review of the changed plan (R-18 to R-21) with the test or run that
covers it and its status. "Owed" names the milestone in which it lands (architecture, section 13:
1 = whole circuit at tt, 2 = corners, mismatch and layout, 3 = model and datasheet, 4 = power-down, four-bit
trim, the model's VG node and the repairs, 5 and 7 = the rest of the IP drawn, 6 = the core redrawn for RF). Status words: *covered* (the test or
row runs in CI and its result is as stated), *recorded* (a recorded run outside CI, named), *partly* (what runs
and what does not is said), *owed* (not built yet; it stands in signoff/pending or in its milestone).

| DR | finding | covered by | status |
|---|---|---|---|
| 1 | gm under mismatch | `gm_mismatch` row: 30 fixed-seed samples at tt, slow and fast with the trim (`signoff run`, extracted core); the contribution table in doc/design.md section 4 (`make contributions`, schematic) | covered: met at every corner with the four-bit trim (CI of cb66294, extracted core: trimmed 3.165-3.488 mS over 90 samples, untrimmed at code 8 the same samples reach 2.635 / 3.907 mS); M1 and the replica carry most of sigma(gm) (section 4, recorded with the three-bit trim and two replica instances; four since cb66294's parent 945c912, doc/failures.md item 63) |
| 2 | stability passes on a dead amplifier | `stab` port 2 at dc {vcore}; `rf` and `stab` print nothing under 70 uA of VDDC current, `stab` no kmin where max abs(Delta) >= 1; tests/run.tcl: `signoff_rf_dead`, `signoff_stab_dead` (VDDB at 0 through `signoff sim`), `stab_negr` (abs(Delta) > 1) | covered (make test) |
| 3 | NF not referred to 290 K | `rf` deck: noiseless source resistor, F = 1 + inoise^2/(4 k 290 K 50 ohm); tests/cases/nf_r50.spice: a matched 50 ohm resistor reads 3.09 dB at 27 C and 3.49 dB at 85 C | covered (make test) |
| 4 | gm bench dies after layout | `gm` deck: +-0.15 uA steps into the top's gate net, gm = dI(VDDC)/d(V(G)-V(S)) as a central difference, no device name; tests/cases/gm_vccs.spice (a code-, supply- and temperature-dependent VCCS) and synthetic steps in both orders | covered: runs on the extracted core at every corner and sample in CI |
| 5 | settle_us negative or failed at 1 ms | `settle_us` = last time outside +-5% minus the ramp's end (stricter than the plan, doc/design_review.rst case 1); tests: known settling, never leaves (0), late starter (15 us), overshoot, missing waveform (fails) | covered (make test); `startup` row met at 1 us and 1 ms, every corner |
| 6 | mixer draws DC from OUT | the mixer model's 10 pF DC block (benches/passives.spice); `startup` prints idrain_err_pct, I(VDDC) against M1's source current read in the secondary | covered: the mixer draws no DC. I(VDDC) reads 2.37% under M1's current at tt, 2.37% at slow, 2.32% at fast (`signoff sim signoff/thaboost.toml startup --corner C --at tramp=1u`, schematic, commit 26019f8: 4.0, 2.9 and 5.4 uA), which is the replica cascode's diode MD returning its own current into VDDC, not a bench load. It is constant during the gm steps, so gm (a difference of I(VDDC)) is unaffected, and icore_ua reads M1's current less MD's, so the 70 uA start-up floor is judged conservatively; p_core_uw is what the VDDC supply delivers, as a supply meter reads it (1.2 uW under 0.30 V times M1's current at tt; MD's current is drawn from VDDB, where p_total_uw counts it) |
| 7 | over-match, fast corner on the limit | `s11` and `nf` rows at all corners; match against the equation in doc/design.md section 1; the match/NF trade at fast in doc/design.md section 7 (recorded runs, C_C and C_M varied) | covered: S11 -14.04 dB at fast, -15.17 dB at tt, NF 6.12 dB at fast (extracted core, M1 on the RF card, supply leads, CI of cb66294); C_M 0.6 pF would add 1.2 dB of S11 at fast for nothing lost (section 7) |
| 8 | NF at the hot corner | `nf` row at fast; noise contributions at tt and fast in doc/design.md section 5 | covered: 6.12 dB at fast (extracted core, M1 on the RF card, supply leads, CI of cb66294); the load coil is 69% of F-1 at both corners (schematic, three-bit record) |
| 9 | model cannot fail IIP3 | the model's polynomial in vgs, vds and vsb with cross terms, fitted from the core device in place with the drain swept (model/fit.tcl, the `model` bench; doc/design_review.rst case 2); `iip3` row at tt, slow and fast; `make two-tone` on the extracted transistors at tt, slow and fast beside the model's figures (runs/two-tone.md) | covered: the model reads IIP3 -2.40 / -6.00 / +1.06 dBm at tt / slow / fast at -40 dBm per tone (`model` bench, extracted core, CI of cb66294); the transistors read -2.12 / -5.62 / +0.49 dBm on an earlier core, before the supply leads, CDEC and the RF card (runs/two-tone.md, not rerun on this core): then the model was 1.0-1.2 dB optimistic, slopes 2.9-3.0. The row (-18 dBm) holds 12 dB of margin at slow; the paper estimate of the plan (-10 to -14 dBm) was low because M1 sits in moderate inversion near the null of its third-order term (doc/design.md section 8) |
| 10 | planted fault in a drawn cell escapes | every circuit slip in a drawn cell is planted in its layout script, since a schematic patch no longer reaches the extracted cell (doc/failures.md item 65): [[fault]] startup_cut (tests/faults/cgm_startup_cut.patch: the injector MS3 and the kick MS4 drawn between equal nets in layout/cgm_bias.tcl, caught at slow by the project's row `startup_budget`, the plan's 2 us start-up budget: items 40, 50, 65); [[fault]] wake_no_rearm (tests/faults/cgm_wake_no_rearm.patch: MS2's gate drawn to VSS, the start-up not re-armed by EN, caught by `wake` at tt and slow: items 51, 65); [[fault]] model_dot in the Verilog-A model (`make model`; caught by `model_gain`); the layout faults replica_drain_on_out (signoff/lna_core.toml), cgm_bias_switch_node (signoff/cgm_bias.toml), gate_feed_cm_floating (signoff/gate_feed.toml) and ic_bias_straps_crossed (signoff/thaboost_ic.toml), each caught by lvs. rg_strap (R_G as a strap in gate_feed) was taken out: with VG fitted the model follows the transistors (R-7, item 44) | covered: all run in `signoff run` of their configurations. The plan's model-moving example (R_B at a third of its width) does not fail `iip3` (-14.7 dBm at slow with the 70 uA floor lifted; the bias falls under it at tt and slow): doc/failures.md item 41, doc/design.md section 8 |
| 11 | crossings miss fast-hot-low-supply | runs/crossings.md (`make crossings`): rf, stab, gm and startup at ff / bcs / 85 C / 1.08 / 0.27 V, ss with bcs passives, ff with wcs passives, on the final cells with the core extracted | covered (recorded, 84d5ee1's cells): no locked row missed in scope; the worst figures there are NF 6.47 dB, gain 11.05 dB and S11 -13.38 dB (ff_wcs) |
| 12 | banks cannot reach MBAN at bcs | recorded code sweep (runs/crossings.md part 4, extracted core): f0 of the load tank and the input's S11 minimum at codes 0-7, MIM bcs and wcs; the load_f0 row of signoff/lna_core.toml | covered: code 7 at bcs 2.355 GHz, code 0 at wcs 2.499 GHz (runs/crossings.md at 84d5ee1's cells; doc/layout.md) |

| R | finding | covered by | status |
|---|---|---|---|
| R-1 | gm cannot hold 15% over corners and mismatch untrimmed | the R_B trim in cgm_bias (architecture 5a; four bits since this landing, R-9); the `gm` bench's trim search at 27 C / nominal rails in the same run, then gm at the corner; `gm`, `gm_mismatch` and `gm_trimmed` rows; tests/run.tcl `trim_*` (the pick: known best, ties in both orders, best at either end, missing or garbled tables) | covered: `gm`, `gm_mismatch` and `gm_trimmed` met at tt, slow and fast on the extracted core (CI of cb66294: trimmed 3.165-3.488 mS over 90 samples, untrimmed 2.635-3.907 mS); the range is R-9's; the DR-1 table is doc/design.md section 4 (three-bit record) |
| R-2 | two statements in the docs are not true | doc/design_review.rst case 1 now names the synthetic cases in tests/run.tcl (no tests/cases/settle_* files); benches/gm.spice gives R_G as about 38 kohm (37.6 kohm simulated) | mended. At this landing the README, doc/review.md, doc/layout.md, doc/design.md sections 1-3, doc/failures.md and the text blocks of lna_core.sch and cgm_bias.sch were read against the files and runs and corrected where stale; doc/design.md sections 4-7, gm_mirror.sch's text and the bench headers were written or rewritten with their runs at this landing and not read again as a whole |
| R-3 | DR-6 listed as open although gm is unaffected | the DR-6 line above, with the figures at three corners | closed: the key is out of signoff/pending |
| R-4 | start-up shown only with both rails ramping together | runs/crossings.md part 2: VDDB first and VDDC first (10 us apart, and 1 ms apart after a full 1 ms ramp), 1 us and 1 ms ramps, slow and fast, trim codes 0 and 15 (codes 0 and 7 of the three-bit trim before this landing) | covered (recorded): every case starts and settles within 0.24 us of its last ramp's end, 0 after 1 ms ramps; levels 93.2 / 155.5 uA at slow and 176.8 / 288.3 uA at fast at trim codes 0 / 15, as with the rails together (the record at 84d5ee1's cells) |
| R-5 | IM3 does not grow at 3 dB/dB at usable levels | the model bench states its levels (-40 and -30 dBm per tone) and prints the IM3 slope; `make two-tone` records both levels, the slope and P1dB on the extracted transistors (runs/two-tone.md) | covered: slopes 2.92-2.94 on the transistors and 2.96-3.02 on the model between -40 and -30 dBm, so IIP3 is quoted at -40 dBm. The review's slope (14.7 dB for 6 dB from -30 to -24 dBm, schematic) was not rerun in its own conditions; with signoff's gear integration at a coarse step the same kind of run reads a false IM3 floor and a slope of 1.8 (doc/failures.md item 42), which may be what it saw |
| R-6 | `make` took 5.5 minutes | `make` runs the typical benches side by side with `--samples 0` and leaves the tran bench (146 s at tt in a `signoff sim` run of 620c6c6's deck, every cell extracted, since its ramp runs as ngspice's transient operating point, doc/failures.md item 71) to `make typ-tran`; CI keeps the 30 samples a corner and the tran bench at every corner | mended: 57 s on a fresh clone on 8 cores, netlist, layout and model included (`time make` at the landing that mended it; not timed again since the redrawn core, the supply leads and the RF card), the wake bench in the table |
| R-7 | the model's gate bias line was an ideal AC ground, and the planted rg_strap was caught by that simplification | VG a fitted node of model/thaboost_lna.va (its admittance at 2.44 GHz fitted from VG's port in the core's and the feed's matrices, vg0 behind it); tests/model.tcl (a known five-node network recovered, wrong-sign and missing VG entries refused) and tests/cases/model_equiv.spice (the compiled model against its equations with VG's branches); rg_strap rerun and taken out; [[fault]] `model_dot` (the secondary's dot reversed in the Verilog-A, `make model`) for `model_gain` | covered: VG fits to 188-439 uS and 75-82 fF (about 0.8 kohm at 2.44 GHz); rg_strap on a patched copy now reads gain_err 0.004-0.010 dB, so the model follows the transistors (doc/failures.md item 44); model_dot is caught in CI by model_gain (6.47-6.59 dB); the agreement at 2.44 GHz holds by construction, and the band (gain_err_band_db 0.013-0.018 dB) and the IIP3 against `make two-tone` (runs/two-tone.md) are the model's test (doc/design.md section 8) |
| R-8 | matched fingers sit at diffusion edges | row A of layout/lna_core.tcl: M1's 16 fingers and the replica's four (two pairs, each on one drain stripe) on one diffusion of 28 gates at one pitch, isolation fingers MI1-MI4 (gates on VSS) between M1's nets and the replica's, dummies MDL and MDR at the ends, all in gm_mirror's schematic so that LVS matches them (doc/layout.md, floor plan); the layout fault replica_drain_on_out now plants its slip on that island | mended in the layout; the kit's model has no sa/sb, so no simulation shows the offset avoided (doc/layout.md says so); `replica-diffusion` is out of signoff/pending |
| R-9 | the plan's trim range was infeasible | the four-bit two-slope chain rb_trim (architecture 5a; doc/design.md section 10); the gm bench's search over 16 codes in Gray order with read-back; rows `trim_lo`, `trim_hi`, `trim_step_max`, `trim_step_min` (tt) and `gm_trimmed` (3.33 mS +-6 %, 30 samples at every corner); tests/run.tcl `trim_*` and `gm_vccs` (16 codes: known best, ties both orders, both ends, missing, garbled, out of range) | covered: see the README's table of this landing's CI run; `trim-range` is out of signoff/pending |
| R-10 | the P1dB sweep ran past the devices' rating | benches/p1db.spice prints OUT's least and greatest value over the window (meas::extremes, tests in tests/twotone.tcl); runs/twotone.tcl stops the compression sweep at the first level whose OUT leaves -0.30 .. 1.32 V and states the gain expansion and the swing beside P1dB | recorded (runs/two-tone.md, `make two-tone`, extracted core): at tt input P1dB -6.61 dBm, 0.04 dB of gain expansion before it, OUT -0.30 to 0.90 V at -6 dBm; at slow the gain expands by 0.49 dB and has not fallen 1 dB when OUT leaves the rating at -4 dBm, so no P1dB is quoted inside the rating (highest level -6 dBm, OUT -0.23 to 0.75 V); the earlier +0.8 dBm at slow came from levels beyond it |
| R-11 | the trim depends on the bench transformer's DC resistance | the datasheet's trim paragraph (production trims with the real transformer attached) and its table; runs/crossings.md part 7: the gm bench at tt with the secondary's series R at 0.5-1.5 x 17.1 ohm (`xfmr_rsec_scale`, benches/passives.spice) | recorded: untrimmed gm 3.427 / 3.374 / 3.323 / 3.274 / 3.227 mS at 0.5 / 0.75 / 1 / 1.25 / 1.5 x, about 1.5 % per 4.3 ohm; trimmed with that transformer 3.333 / 3.374 / 3.323 / 3.348 / 3.299 mS (codes 7, 8, 8, 9, 9) |
| R-12 | tune_bank's off-node note held for small signals only | xschem/tune_bank.sch's note: the off node self-biases under a large swing at OUT (hand runs at tt, schematic: +2 mV at 0.13 V peak to +0.47 V at 0.87 V peak) and recovers over about 100 us | mended (the note) |
| R-13 | stability shown at the design code only | runs/crossings.md part 6: stab at tuning codes 0-7 at tt, slow and fast, trim codes 0 and 15, and fast at code 0 up to 30 GHz; the stab bench now prints f_mu_min_ghz and k_ge1_to_ghz (meas::k_holds_to, tests) | recorded (the record at 84d5ee1's cells: redrawn core, supply leads, RF card, four replica instances): least K at code 0: 1.192 / 1.207 / 1.181 at tt / slow / fast (mu 1.0023-1.0028), all at 10 GHz, the sweep's top; codes 1-7 read 1.61-5.63, trim codes 0 and 15 2.40-3.42. At code 0 every bank switch is off, so the load tank has no switch loss and OUT is nearly lossless at 10 GHz (abs(S22) near 1), and Cgd feeds it back to the driven gate: K falls towards 1 as the output's loss vanishes. At fast and code 0, K stays at 1 or more up to 30 GHz, its least 1.004 at 17.3 GHz (abs(Delta) 0.993), where the bench models' winding resonances (10 and 15 GHz) no longer stand for real coils; the first drawn core on ideal rails fell under 1 at 26.3 GHz (doc/design.md section 11) |
| R-14 | the production trim cannot be done from the IP's pins | the `gm` bench's search picks the code whose I(VDDC) at 27 C and 1.20 / 0.30 V is nearest 164.99 uA, the typical part's current at code 8 with every cell drawn (benches/gm.spice names the run); meas::trim_pick and post.tcl's gm branch tested on a known answer, ties in both orders, targets below and above every code, missing and garbled tables (tests/run.tcl); the README and datasheet give the target and the tester's procedure | covered: `gm_trimmed` (3.33 mS +-6 %) on 30 samples at every corner, met in the CI run of da554ab (every cell drawn): 3.275-3.344 / 3.244-3.337 / 3.360-3.504 mS at tt / slow / fast; the fast margin is thin, 0.75 % (doc/failures.md item 66) |
| R-15 | nothing in the IP decoupled VDDC, the tank's RF return | CDEC in lna_core (cap_cmim 25 um x 25 um, m 48, 45.9 pF, no series resistor), drawn beside C_LF with its bottom plates on one Metal5 plane; every bench feeds both rails through 1 nH and 0.5 ohm (benches/drive.spice), the model's deck too; the project's row `gain_oob` on the rf bench's 0.1-10 GHz sweep at every corner; the sizing table in doc/design.md section 14 | covered: `gain_oob` -11.2 / -9.4 / -9.8 dB at tt / slow / fast (CI of cb66294) |
| R-16 | M1 was simulated on the DC card | M1 as sg13_lv_rf_nmos with rfmode=1 in xschem/lna_core.sch; signoff gives each of the 16 extracted fingers the card (runs/rc.md's run notes count them in each run's cells.spice) | covered: every row of signoff/thaboost.toml runs with the card |
| R-17 | the drawn core lost 8.7 dB of gain to its wires | the core redrawn for resistance (doc/layout.md); `make rc` (runs/rc.tcl, runs/rc.md): rf and stab at tt, slow and fast with C only and with RC, today's core (3cc56dc) first | recorded: the redrawn core (84d5ee1) loses 0.37-0.54 dB of gain and 0.14-0.15 dB of NF to its wires, every locked RF row met on RC; the landed core lost 7.0-8.7 dB and 3.1-3.7 dB. CI keeps C only |
| R-18 | a damping resistor in series with the decap sits in the tank's loop | CDEC undamped; the supply lead's own 0.5 ohm damps the supply lead-decap resonance; `gain_oob` holds the bump; doc/design.md section 14 (CDEC's size from none to m 96 with the supply leads, schematic) | covered: the bump sits near 0.7 GHz, 19-20 dB under the band (schematic) |
| R-19 | signoff simulates the RF card finger by finger | doc/design.md section 12: NF with the card on the schematic (one device, with the supply leads) beside the extracted core's, C and RC, at every corner | recorded: the NF budget holds the worse, 6.37 dB at fast (schematic), 1.13 dB under the 7.5 dB row |
| R-20 | the resistance targets disagreed, and the slow corner's metal was not counted | one target (within 1 dB of gain and 0.5 dB of NF of C only, every locked RF row met on RC), runs/rc.md; the hand count of S, OUT, G and the tank's loop at nominal and at the kit's high-resistance values, each loop branch weighted by its share of the tank's current (doc/layout.md) | recorded: S 0.70 / 1.37, OUT 0.73 / 1.48, G 0.79 / 1.55 ohm and the loop 0.13 / 0.17 ohm weighted (nominal / high); Magic's RC run uses the nominal values only |
| R-21 | `gain_oob` as first planned measured the tank's detuning | gain_oob_db = the highest gain from 0.1 to 2.0 GHz and from 3.0 to 10 GHz less the highest from 2.0 to 3.0 GHz (meas::gain_oob, benches/lib/post.tcl); tests/run.tcl: a known answer, bumps below and above in both orders, a tank detuned below the band (+2 dB), a missing file, a garbled row, a sweep that stops short; the code sweep of runs/crossings.md records it at every tuning code | covered (make test); recorded at every code at the MIM's two corners (runs/crossings.md part 4): at most -4.35 dB, at mim_wcs code 7 |

Minor notes of the review of the fourth landing, for the docs of the next landing:

| note | fix | status |
|---|---|---|
| EN has no deglitch (a 20 ns low glitch at slow drops I(VDDC) to 1 uA, back 0.40 us later) | the datasheet's and the README's EN paragraphs say so, with that figure from the review's hand run | mended (docs) |
| the wake bench's post failed ('empty state') when EN follows VDDB from t = 0 | post.tcl's wake branch takes a low EN that ends by the last ramp's end as the ramp, not an off state; tests/wake.tcl `wake_en_follows_*` (a synthetic run of that case) | covered (make test); `signoff sim ... wake --corner tt --at en=1 --at en_on=0` reads standby 0.0072 uA and wake 0.31 us (hand run, gate_feed and cgm_bias from their schematics) |
| power_core is met at code 8; a typical part trimmed to code 11 draws about 54.6 uW on the core rail | with the trim picked by I(VDDC), a trimmed part draws the target current at 27 C whatever its code (164.99 uA, 49.5 uW at 0.30 V); the datasheet says at which code the power rows are quoted | mended (docs) |
| K at tuning code 0 judged a bench artefact | stays recorded (R-13, runs/crossings.md part 6) | recorded |
