# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that showed them; all come
from the schematic (no layout exists yet) unless marked otherwise.

## Match and core (2.44 GHz)

1. **Over-match: S11 -12.5 dB at tt with an ideal bias.** Cause: with gm = 3.33 mS the input read 33.6 + j11.5
   ohm (hand .ac sweep at tt, ideal elements), as the plan's review expected (DR-7): the primary's loss and the
   secondary's reactance lower Re(Zin) below 1/(6 gm) and leave it inductive. Lp (2 to 3.5 nH) and C_C
   (0.5 to 2 pF) moved it only to 28-34 ohm. Fix: a shunt C_M (cap_cmim, 0.5 pF) at RFIN in gate_feed cancels
   the inductive part; the same sweep then gave -17.6 dB, 14.5 dB gain and 5.3 dB NF.
2. **A bank given `m` on its X line held the wrong capacitance.** Cause: in ngspice-45, once an X line of a
   subcircuit carries `m`, every kit device inside every instance of it takes that instance's `m` in place of
   its own (a bank with m=4 held 12 units, not 28; hand decks). Fix: no `m` > 1 on any project instance: the
   bank's bits are vector instances of one unit, and the load has four bank instances in parallel.
3. **Load code 7 at cap_bcs reached only 2.355 GHz.** Cause: the LSB (3.2 um unit cap, 4.5 um switch) was
   too small (DR-12). Fix: a 3.3 um unit (LSB 2.2% of f0) and a 5 um switch: 2.345 GHz at cap_bcs code 7 and
   2.535 GHz at cap_wcs code 0, R_on of the load MSB <= 10 ohm at slow (hand decks, ideal VG).
4. **The secondary tank cannot be centred by its own bank.** Cause: the peak of |Z(S)| follows the load tank
   through M1; a 4x bank at S over-matched (S11 -9.6 dB at code 3). Fix: one bank at S; the input is judged by
   its S11 minimum, which covers 2.33-2.525 GHz over the codes at both MIM extremes.
5. **R_G read 44 kohm instead of the symbol's 40 kohm.** Cause: the symbol's value formula reads about 9% low
   against the model. Fix: L 11.5 um, 37.6 kohm as simulated.

## Bias (constant-gm loop, replica)

6. **Plain cascoded replica: gm -17% / +20% at slow / fast.** Cause: with L 0.5-1 um the K-times loop device's
   drain sat 0.45 V above the 1x device's, and DIBL moved the effective K by up to 57%. Fix: level diodes
   MNC1/MNC2 hold the K-times device's drain at NN (equal Vds in the pair).
7. **The replica's cascode cannot hold MR's drain at VDDC at the fast corner.** Cause: VG (0.30 V) falls below
   VDDC (0.33 V) there, so MR's drain sits 60 mV under VDDC (+2% on the fast centre). Fix: none in one stage;
   a follower loop helped 0.5% and would need a phase-margin row, so it was left out.
8. **The kit's L spread is drawn once per instance: one replica instance gave sigma(gm) 2.7%.** Fix: the
   replica is eight separate 5 um instances (1.9%).
9. **The first start-up kept injecting 18.7 uA.** Cause: its pull-down was stronger than the sense device.
   Fix: the sense device is a copy of MP2 and the pull-down is 0.15u/20u; once running the injector leaks 6 pA
   at tt and 0.45 nA at fast (hand transients).
10. **gm spread with R_B on rppd alone: centres -10.5% / +11.8% at slow / fast, worst of 30 mismatch samples
    -15.7% / +17.0% (hand decks).** Cause: gm of a constant-gm loop goes as 1/R_B, and rppd spreads +-10% at
    wcs/bcs in the direction that adds to the process corner; the inversion level offsets only about 3% of it.
    A trial with 60% of R_B in rsil (TC +3.1e-3/K, offsetting the spread through temperature at slow-cold and
    fast-hot) met the row at both corners (worst -12.8% / +12.7%) but reads +15.7% at the ss / bcs / -20 C /
    1.32 V crossing and departs from the specification's "beta multiplier on rppd". Status: R_B stays on rppd;
    the gm_mismatch row stands where signoff/pending says, with its figures; attempt 1 of 3 (the rsil mix) is
    recorded here.
11. **I(VDDC) reads 2.4% under M1's drain current (startup bench, idrain_err_pct -2.37 at tt).** Cause: the
    diode MD that sets the replica's cascode gate returns its 4 uA into VDDC. Not a bench fault: the mixer
    draws no DC; MD's current is constant, so gm (a difference) is unaffected and icore_ua errs low (the safe
    side of the 70 uA floor). Closed in doc/review.md (DR-6) with the figures at all three corners.

## Benches and build

12. **xschem exited 10 on gm_mirror with a good-looking netlist.** Causes: the kit's xschemrc reads $PDK, which
    named another kit in this shell, and the symbol's VG pin was `out` while the schematic's was `iopin`. Fix:
    the Makefile exports PDK=ihp-sg13g2, VG is an opin, and `make netlist` fails on any non-zero exit or a
    missing subcell.
13. **tran gain 0.5 dB high at 1/40 of a period a step** (gear, on a stand-in). Fix: 1/100 of a period and a
    2 us run (the same gain as a 3 us run).
14. **Fourier gain off by 0.01 dB.** Cause: the DC level leaked into the 2.44 GHz bin with uneven time steps.
    Fix: subtract the window's mean first.
15. **gm step of +-0.25 uA moved Vgs by +-10.9 mV** and curvature crept into the central difference. Fix:
    +-0.15 uA; the post script refuses a step outside +-1 to +-10 mV.
16. **A dead bias would have printed a passing power.** Cause: the startup post script printed p_total_uw and
    p_core_uw whatever the core current, and a dead circuit's near-zero power meets the "at most" power rows
    (read in the script; no run showed it, since no corner's bias was dead). Fix: under 1 uA of core current
    only icore_ua is printed; tests/run.tcl `startup_dead_no_settle` checks that the powers are absent.

## Bias trim (milestone 2)

17. **gm over corners and mismatch, attempt 2: a 3-bit R_B trim (closes the `gm_mismatch` miss of item 10).**
    R_B is now an rppd chain whose three lower segments (6.56 k fixed, then 1.78 k, 870 and 430 ohm) are
    shorted by nMOS switches (W 40u L 0.13u, R_on 17.5 ohm at ss / -20 C, 0.2% of R_B: runs/trim_switch_ron.spice);
    code 4 is the former 7.88 kohm. The `gm` bench searches the code at 27 C and 1.20 / 0.30 V and then measures
    at the corner (`signoff sim signoff/thaboost.toml gm --corner C --samples 30`, schematic: trimmed gm
    3.261-3.396 mS at tt, 3.160-3.336 at slow, 3.349-3.501 at fast, against 2.833-3.829).
18. **The trim reaches -14.4% / +14.3% of gm around code 4, not the planned -18% / +18%.** Cause: the switches
    short binary segments, so R_B moves in equal ohms while gm goes as R_B^-0.76 (doc/design.md section 4): the
    gm step is largest at the top code, and the 5% LSB there fixes the smallest segment; below code 4 the same
    ohms give only 3.5-3.8% steps (tt steps 3.5, 3.8, 3.8, 4.8, 4.2, 4.7, 4.7%, trim search at 27 C). Fix not
    made: no 8-code trim can hold both limits (seven steps of at most 5% span at most 1.05^7 = 1.41, while
    -18% to +18% spans 1.18/0.82 = 1.44; a fourth bit would), and equal 5% steps would need a thermometer
    decode of series and parallel switches (about 17 devices). At 27 C a part needs about +18.9% / -15.0% at 2.5 sigma (doc/design.md section 4), so the shorter range leaves the
    far tails of a large population partly uncorrected. With the eight-instance replica 7 of the `gm` bench's
    93 runs (30 samples and the nominal part at each corner) chose an end code and still landed within +-5.1%
    of 3.33 mS; with the two-instance replica (item 37) the untrimmed spread grew (sigma 3.9 / 4.9 / 2.9% at
    tt / slow / fast, doc/design.md section 4) and 10 of 90 samples chose an end code (6 at code 7 at slow, 4
    at code 0 at fast; `--samples 30 --schematic`), of which one slow sample ran past the top code and read
    3.070 mS (-7.8%): inside the row, but the range now reaches only about 1.8 sigma of slow parts. Listed in
    signoff/pending as `trim-range`.
19. **A PWL with a repeat (`r=`) was refused by ngspice** ("Error on line 74 ... Simulation interrupted") in
    the gm bench's code-stepping stimulus. Fix: two pulse trains.

## Recorded runs (contributions)

20. **Noise vectors written with `wrdata` came out in the wrong columns.** Cause: the kit's noise vector names
    hold spaces ("nr1_body 1/f noise"). Fix: an ASCII raw file, whose names sit in their own fields.
21. **The first noise shares were off by about 1e9.** Cause: ngspice gives each device's noise in V/sqrt(Hz).
    Fix: square each figure; runs/contrib.tcl fails unless the devices add up to the total within 1%.
22. **A bank switch's noise was counted twice.** Cause: the `[0]` of a vector instance name acts as a glob
    pattern. Fix: match the exact name prefix.
23. **A per-seed check of the group split could not work.** Cause: switching a device's mismatch off with
    `mm_ok=0` moves where each seed's random stream falls, so a group's draws are not those of the full
    sample. Fix: compare spreads (root sum of squares against all groups together), not seeds.
24. **A rerun could have printed a stale figure.** Cause: run folders were not cleared. Fix: a fresh folder a
    run and a check of each run's exit code.
25. **The bench's 1 kohm code-line drivers add to the noise and loss of the load tank** (0.107 of F-1 at tt
    from the B2 driver alone; a scratch run with 10 pF on B2 gave NF 5.46 dB, gain 13.97 dB, S11 -18.0 dB
    against 5.61 dB, 13.56 dB, -17.7 dB; doc/design.md section 5). Cause: the on switches' gate capacitance ties
    the tank to the code line, whose driver resistance is then a lossy, noisy path. Fix: a 0.5 pF cap_cmim from
    each code line to VSS in lna_core (CB2 CB1 CB0): on the extracted core at tt NF 5.48 dB, gain 13.68 dB,
    S11 -18.3 dB against 5.56 dB, 13.51 dB, -18.2 dB without them (0.95 pF gained 0.003 dB more; doc/layout.md).

## The drawn core (milestone 2)

26. **rppd was no device in LVS.** Cause: Magic writes rppd without EXTBlock (111/0). Fix: the layout script
    adds it over the resistor as a mask hint (in um: a first try in internal units wrote nothing).
27. **LVS refused the schematic's wire estimates** (CW1-CW3, ideal capacitors in lna_core). Fix: removed, as
    planned: the extracted parasitics replace them.
28. **DRC M2.d (Metal2 area) on 260 unused gate-contact pads.** Fix: gate contacts only on the strapped side,
    with 0.8 um of Metal2 on the used pads.
29. **DRC M1.b (Metal1 spacing) between the generator's separate gate pads** at L 0.13 and 0.2 um. Fix: the
    generator joins the gates (`conn_gates 1`) below L 0.42 um.
30. **The first drawing put 112 fF of wiring on OUT and pulled the load tank 4.6% low.** Causes: an OUT line
    under the secondary's bank (36 fF to S) and long parallel strap tails. Fix: C_LF lands on the load row's
    Metal5 strip, rows right-aligned to the trunks, each strap ends at its own trunk, drain and source Metal2 on
    opposite halves of the fingers: OUT 62 fF.
31. **C_LF sized on the schematic left the drawn core's tank 3.5% low** (code 3 at 2.384 GHz at tt, gain
    9.40 dB at slow; extracted, `signoff sim signoff/thaboost.toml rf`). Fix: C_LF 21.7 um square (0.71 pF),
    chosen on the extracted core: gain peak 2.439 GHz at tt, gain 11.03 dB at slow (doc/layout.md).
32. **The load_f0 row's band taken from the schematic's code steps was looser than the drawn core's own.**
    Fix: the band comes from the extracted core's code steps (2.302-2.540 GHz, inside the schematic's
    2.287-2.572), so a code 3 inside it keeps the reach of codes 0-7 on the drawn core.
33. **A 2 pF trial of the code-line cap (21 x 63.5 um) read worse.** Cause: Magic's cap_cmim generator draws
    at most 30 um a side, the script's bottom-plate tabs missed the plate and it floated; `signoff extract`'s
    LVS caught it, while a `signoff sim` on that layout still gave figures. Fix: the point was dropped; the
    drawn cap is 0.5 pF.
34. **The f0 bench gave no figure at slow with a fixed VG of 0.38 V** (M1 at 15 uA). Fix: a DC-only bench servo
    holds M1 at 168 uA at every corner behind a 160 Hz filter that does not act on the sweep.
35. **The core-alone f0 bench stood ideal parts in for blocks.** Cause: its first form held the loop off and
    set VG with a behavioural servo, with ideal capacitors and a resistor for gate_feed's C_C, C_M and R_G;
    the specification allows no ideal amplifier or stand-in between the IP's blocks. Fix: the deck places the
    drawn core in the whole LNA (netlist/thaboost.spice with cgm_bias and gate_feed from their xschem
    netlists); f0 at code 3 read 2.340 / 2.427 / 2.525 GHz at slow / tt / fast against 2.340 / 2.427 / 2.524
    with the servo (`signoff sim signoff/lna_core.toml core_f0 --corner C`, extracted core).
36. **The gm bench could void a run by reading a code before the rail was up.** Cause: its code read-back
    compared each trim pin with half of V(VDDB), and at t = 0 both are 0 V, so a pin's leakage of a few aV
    read as a 1 and code 7 "appeared twice" (met in a contribution run with a 1 mV offset source at M1's
    gate). A first fix with a 0.1 V margin on the threshold made rising and falling bits cross at different
    times, and code 0 appeared twice at the 3-to-4 step. Fix: every bit reads 0 while V(VDDB) is under 0.1 V;
    the threshold stays at half of VDDB (`signoff sim signoff/thaboost.toml gm --corner tt --samples 0`:
    trim code 4, 3.2982 mS, as before).

## The smaller replica (milestone 2)

37. **Bias power 171.6 uW at tt, 98 uW of it in the replica MR (82 uA from VDDB); a typical part forced to
    trim code 7 drew 205.7 uW against the 200 uW row** (runs/crossings.md before the change). Cause: the replica
    was sized for matching (M1/2 in area) before the trim existed. Fix: with the trim in, MR is two 5u/0.2u
    instances (M1/8), MP3 5 fingers, MC 4 fingers, RD 136 ohm (8 x the secondary's 17.1 ohm): 98.9 uW at tt,
    118.4 uW at forced code 7; trimmed gm 3.255-3.401 / 3.070-3.327 / 3.354-3.497 mS at tt / slow / fast over
    30 samples each (`signoff sim signoff/thaboost.toml gm --corner C --samples 30 --schematic`, commit b42bd22).
38. **A three-instance replica moved gm by one trim step.** Cause: MP3 is built from whole 4.1 uA fingers of
    MP2, and three instances need 7.5 fingers to hold M1's current density; 8 or 7 fingers moved gm at code 4
    by +5.1% / -5.2%, and 8 fingers put the core rail at 52.7 uW. Fix: an instance count that the fingers
    divide (2 instances with 5 fingers; 4 with 10 would also do).
39. **The gm bench read a code in passing.** Cause: the trim code stepped in binary order, so at 3 to 4 three
    pins crossed together and one time point between the crossings read code 6 (fast, sample 11); the post
    refused the run as "code 6 appears twice". Fix: the codes step in Gray order (0 1 3 2 6 7 5 4), one pin a
    step; over 90 samples the figures agree with binary order within 1e-4 mS.

## Faults with the core drawn (milestone 2)

40. **The planted start-up cut was no longer caught by the locked start-up rows.** In the first CI run with
    the drawn core and the two-instance replica, `startup_cut` left every `startup_level` item passing
    (121-227 uA): with the injector cut the loop still leaves its zero state through leakage, only late:
    settle_us 5.10 us after a 1 us ramp at slow on the extracted core (the fault run of the second CI run;
    11.5 us on the schematic), 0.011 us at tt, 0 at fast and 0 after a 1 ms ramp, against 0.25 us at slow
    with the injector. Before the replica was shrunk the same cut left the loop dead at slow (0.0005 uA,
    schematic). A first retarget to the locked settling row (10 us) rested on a hand run whose two results
    were read in the wrong order (the 11.5 us was the schematic's) and was not caught in the second CI run.
    Fix: a row of the project's own, `startup_budget`, holds the plan's 2 us start-up budget (architecture
    section 5) after a 1 us ramp at every corner; the fault targets it. The design is unchanged: the start-up
    now buys speed at the cold corner rather than starting the loop at all.

## The model (milestone 3)

41. **The plan's model-moving fault does not fail the iip3 row.** R_B drawn at a third of its width in
    cgm_bias (architecture section 11) drops M1's current under the benches' 70 uA floor at tt and slow, so
    the model bench prints nothing there (a run that fails is no catch); with the floor lifted in a scratch
    copy the model reads -11.8 / -14.7 / -8.4 dBm at tt / slow / fast, above the row's -18 dBm. Cause: M1 sits
    in moderate inversion near the null of its third-order term, and the design's own IIP3 (-0.9 / -4.7 /
    +1.7 dBm, the model bench) is 13 dB or more above the row; no slip tried in cgm_bias or gate_feed with the
    bias alive crosses it (doc/design.md section 8). Fix: the planted fault is aimed at model_gain instead
    (`rg_strap`: R_G drawn as a 17 ohm rppd strap, caught at every corner, 1.44-1.79 dB against 1 dB). The
    design is unchanged.
42. **Two tones on the transistors read an IM3 floor of the integrator.** With signoff's `method=gear` at a
    12.5 ps step the extracted LNA at tt read gain 13.40 dB (the .ac: 13.68 dB) and IIP3 -11.6 dBm at -40 dBm
    per tone, -5.7 dBm at -30 dBm (slope 1.8); at 10 ps a linear RC case read IM3 at -81 dBc and the LNA -4.26
    dBm, and a tighter reltol (1e-5) made it worse (-12.0 dBm, fifth-order bins up to -80 dBm): gear's uneven
    steps, not the circuit. Fix: the model's deck sets `method=trap`; benches/twotone.spice and p1db.spice hold
    a 5 ps step, which reads -2.18 dBm at tt, -40 dBm, against -2.19 dBm at 2.5 ps and -2.16 dBm with trapezoidal
    integration (single runs), and the linear case's floor at 5 ps is about -163 dBc (tests/twotone.tcl).
43. **The two-tone arithmetic met two slips of its own, both caught by its tests:** the IM3 slope divided
    whole numbers in Tcl (levels -40 and -30 with -100 and -71 dBm gave 2 instead of 2.9; fix: double()), and
    `linearize` at 2.5 ps ended 5e-20 s short of the window, which the post refused (fix: a window tolerance of
    1e-9 of its length).
44. **The planted fault rg_strap was caught by a simplification of the model, not by a circuit failure.** The
    model held the gate bias line VG as an ideal AC ground behind R_G. With R_G drawn as a 17 ohm rppd strap,
    the transistors lost 0.1 dB (VG is the replica's node, not an AC ground), while the model's gate became an
    AC ground and lost 1.4-1.8 dB (gain_err 1.61 / 1.79 / 1.44 dB at tt / slow / fast, the earlier record), so
    the row failed for the model's sake. Cause: VG was the one node of the model that was not fitted. Fix: VG is
    a node of the fitted network (model/thaboost_lna.va: R_G from G to VG, gvg and cvg to ground with vg0 behind
    them, its couplings to RFIN, S and D; model/fit.tcl drives VG in the core's and the feed's matrices), with
    known-answer tests for the new branch (tests/model.tcl). The fitted VG reads 232 uS and 75 fF at tt (188 uS,
    77 fF slow; 439 uS, 82 fF fast), about 0.8 kohm at 2.44 GHz. With it, rg_strap on a patched copy reads
    gain_err 0.004 / 0.010 / 0.005 dB (model 13.654 / 11.014 / 13.011 dB, transistors 13.658 / 11.024 / 13.006
    dB; hand runs of the model bench, extracted core): the model follows the transistors, so rg_strap is no
    fault of the model and was taken out of signoff/thaboost.toml and tests/faults/. A slip in a block moves the
    fit with it; the planted fault for model_gain is now a slip in the model itself, `model_dot` (the
    secondary's dot reversed in the Verilog-A), caught at 6.5 dB at every corner. The unpatched model meets the
    transistors within 0.0005 dB at 2.44 GHz and 0.018 dB over 2.40-2.48 GHz, IIP3 -0.89 / -4.61 / +1.62 dBm
    (doc/design.md section 8).

## The four-bit bias trim (architecture section 5a)

45. **A four-bit chain of equal-ohm steps misses the step limit at the top.** On a scratch rb_trim (16 equal
    steps of 270 ohm, 5.97-10.13 kohm, ideal switches; gm bench at tt, nominal, lna_core extracted) gm read
    2.710-4.062 mS: -17.1 % / +24.3 % around code 8, steps 1.90 % at code 0 to 3.81 % at code 15. Cause: gm goes
    as R_B^-0.754 to R_B^-0.777 over that span, so equal ohms are small steps in gm at large R_B and large ones
    at small R_B. Fix: two slopes (codes 8-15 by the a-chain, codes 0-7 by the a- and b-chains), the eight
    values from a minimax fit on that curve: -18.60 % / +19.36 %, steps 2.29-2.78 % (xschem/rb_trim.sch). The
    fit wants a 72 ohm segment, under the 100 ohm of rppd W 2u at the kit's L 0.5 um: the chain is W 4u.
46. **The gm bench's stand-in test lost its rails.** tests/run.tcl dropped every `.include` of benches/gm.spice
    when it ran the deck on tests/cases/gm_vccs.spice; once the rails and the trim code moved into
    benches/drive.spice, the stand-in had no VDDB and ngspice stopped (gm_vccs failed, 400 of 401 passed). Fix:
    the test keeps the drive fixture's include, by its path, and drops only the netlist's and passives'.
47. **A regenerated rb_trim.sch without its pin objects netlisted anyway.** xschem took the ports from the
    symbol and wrote the netlist, but exited 10; make failed on the first build after an edit and passed on the
    next, the output already newer than its sources. Fix: the six pin objects are back; make netlist exits 0 on
    a fresh edit, twice in a row, and the netlist is the one the runs used.

## The power-down (architecture section 5b)

48. **A wake from standby waited 4 us for leakage.** The first cut (PB pulled to VDDB, NN and VG grounded, Z
    held high by MZ and re-armed by MS2 on EN) woke at tt with MS3 injecting 56 uA into NN while I(VDDC) stayed
    at 5 nA for 3.5 us (wake bench, tt, extracted core). Cause: with PB at VDDB, MP1 is off and N2 (MNC2's
    gate, inside gm_mirror) follows NN down, so MNC2 stays off however hard NN is driven; a supply ramp instead
    starts with PB at 0. Fix: MS4, a small pMOS from PB to VSS gated by Z, pulls PB down to about |Vtp| while
    the start-up is armed (0.32 / 0.57 / 0.18 us at tt / slow / fast).
49. **Standby with NR grounded missed 1 uA at fast.** With R_B left to ground NR, standby read 1.13 uA at fast
    (0.85 uA on VDDB, 0.28 uA on VDDC, wake bench). Cause: MNC2 (drain on PB = VDDB) and MN2 in series at Vgs
    near 0 leak 0.84 uA at ff / 85 C (op of the schematic with EN = 0). Fix: R_B is opened from NR in standby
    (MRS, 80u/0.13u, 0.1 % of R_B when on; first at R_B's foot, then at its head so that rb_trim's VSS stays
    the bodies' true VSS): NR floats to 88 mV, the stack carries 72 nA, standby 0.362 uA at fast. NR is
    therefore not held at VSS in standby, though architecture section 5b asks for it; it carries no current.
50. **The kick MS4 made the planted start-up cut pass.** With MS3's drain cut (tests/faults/startup_cut.patch
    as it was) MS4 alone started the loop 0.61 us after a 1 us ramp at slow, inside the 2 us budget. Fix: the
    patch cuts both (MS3's drain and MS4's source on nets of their own): 5.16 us at slow (startup bench,
    extracted core, hand run on a patched copy). The design is unchanged.
51. **The fault wake_no_rearm is caught at tt only.** MS2's gate on VSS: the loop's leakage lifts it 11.0-11.4
    us after EN's rise at tt, not within the 20 us on state at slow (no figure), and within 0.50 us at fast
    (wake bench, extracted core, hand runs on a patched copy). With the first bench's 10 us on states tt read
    nothing either (dead), so the on states last 20 us: a late wake is read, not refused as a dead bias.
52. **The first wake level read the next edge.** Read at the last sample before EN's falling crossing, each
    wake's level stood 0.34 / 0.44 / 0.20 % above the ramp's at tt / slow / fast once MRS sat at R_B's head:
    the falling edge's charge, through MRS's overlap onto NR, moves I(VDDC) by up to 2 % within the 1 ns edge.
    Fix: the level (and the settling band's final value) is read 1 % of the on state before its end (0.2 us):
    within 2e-4 % at every corner. Tested with a step in the last 0.5 % of a state (tests/wake.tcl).

53. **Halving the replica did not reach the 85 uW goal.** With the four-bit trim holding gm at slow (3.142-3.338
    mS over 30 samples with a one-instance replica, schematic, scratch copy of gm_mirror), the total at tt was
    90.5 uW at code 8 and about 88 uW with the core trimmed back: the replica's 10 uA saved 12 uW on VDDB, but
    the untrimmed part draws more on VDDC and the loop (2 x 8 uA), MD and the start-up remain. Cause: the
    replica is a third of the bias current, not most of it. Not mended: the drawn core keeps its two-instance
    replica (doc/design.md section 10); the goal stays open as a goal.
54. **The drawn core loses its gain to wire resistance.** On Magic's RC extraction the core of 3cc56dc reads gain
    5.09 / 3.54 / 6.16 dB and NF 8.87 / 8.95 / 8.84 dB at tt / slow / fast, against 13.77 / 11.13 / 13.13 dB
    and 5.45 / 5.24 / 5.74 dB with capacitance only (runs/rc.md, `make rc`). The gain and NF rows fail at every
    corner. Cause: M1's fingers reach their ports through Metal3 bands into 0.8 um Metal4 trunks, 23-25 ohm
    away, and the tank's VSS return is as thin (design review R-17). CI's capacitance-only extraction hid it.
    Fix: the core redrawn on TopMetal strips with via arrays, the tank's loop closed by CDEC beside C_LF
    (doc/layout.md). At dd19829 it loses 0.45-0.66 dB of gain and 0.17-0.18 dB of NF (runs/rc.md).
55. **The model had no VDDC port.** Once every bench fed its rails through a supply lead (1 nH, 0.5 ohm) and the
    core held CDEC, the tank's RF current returned through CDEC and the supply lead. The model was fitted from blocks
    that saw both, but its deck fed VDDC from an ideal source and the fit never read the core's VDDC pin. The
    model's gain at 2.44 GHz, which should agree by construction, was off by 0.142 / 0.740 / 1.186 dB at tt /
    slow / fast on the extracted core, with the band off by up to 1.395 dB (model bench at 437c8de). Fix: the fit
    drives the core's VDDC pin like G, S, D and VG. The model carries the result as the branch cdec, gdec to VSS,
    with VDDC's few fF to OUT and VG drawn to ground at both ends: left out, they read 0.043 dB at tt. The
    model's deck feeds it through drive.spice's leads (llead, rlead). Result: 0.003-0.006 dB at 2.44 GHz and
    0.016-0.020 dB over the band (7a39653, doc/design.md section 8).

## The core redrawn for RF (architecture section 8)

56. **Two abutted devices drew two via arrays on their shared stripe.** On the island of row A the first DRC
    run failed V1.a and V1.b on the stripes shared between the replica and the isolation fingers. Cause: the
    generator sizes a stripe's Via1 region by the side of the gate contact, so a device contacted above and one
    contacted below put cuts 0.1 um apart on the same stripe. An earlier slip had made it worse: `expr {c ? "-45"
    : "+45"}` returns 45 for "+45", the generator's centred via, not the lower one. Fix: the generator draws no
    stripe vias on the island; the script draws Via1 and Metal2 on every stripe alike, upper or lower by net.
57. **CDEC's TopMetal2 plane and the column failed Slt.c.TM2 and TM2.bR.** One TopMetal2 plane over the 214 um x
    160 um array is wider than the 30 um allowed without slits, and the column's TopMetal2, 2 um from it over
    more than 50 um, needed 5 um. Fix: TopMetal2 in stripes of at most 30 um, one over each lane's TopVia2
    (5 um apart since item 72), and the array 3 um further left. A first cut of the stripes left the outer ones
    with no TopVia2 under them, and VDDC's label would have sat on a floating stripe. Fix: a TopMetal1 lane
    outside the last column with TopVia2 on it, under the right stripe.
58. **OUT's and S's Metal5 at M1 failed M5.f.** The two planes sat 0.46 um apart, but a line wider than 5 um
    needs 0.6 um over a parallel run of 10 um. Fix: each plane drawn 0.08 um back from its band.
59. **MD's source lost its rail.** LVS found VDDC's port short of one source or drain: VDDC's Metal4 trunk
    ended at row B, and the stack up to TopMetal2 and across to CDEC started at the top of the rows. Fix: the
    trunk drawn up to the stack.
60. **With the supply leads and CDEC the load tank sat 0.8 % high.** CDEC's reactance in series with the coil (-j1.42
    ohm) shortens it: at C_LF 21.75u the gain peak read 2.459 GHz at tt (extracted). C_LF 22.05u put it at
    2.440 GHz, but it left code 7 at fast at 2.361 GHz, above the 2.36 GHz reach, and 22.1u left code 7 at
    2.366 GHz with the MIM at bcs and tt devices (the code sweep once item 62 was mended). Fix: 22.3u (peak at
    2.422 GHz at tt, code 7 at 2.356 GHz at MIM bcs, 2.345 GHz at fast; commit 41ad4aa); the load_f0 row's band
    follows the narrower steps (2.317-2.525 GHz).
61. **The first G path counted about 4.5 ohm.** It had one TopVia2 cut at its pad, one Via1 and one Via2 cut a
    finger and a 2.6 um stack. Fix: Metal2, Metal3 and Metal4 straps stacked over the gate pads, two more Via1
    cuts a finger on a Metal1 stub, the replica's gates on Metal1 risers under those straps, and a 6 um stack.
    The count is now 0.79 ohm at nominal and 1.55 ohm at the high-resistance values (doc/layout.md).
62. **The drive fixture drove the tuning code's bits wrong.** A known-answer test of benches/drive.spice at
    every code found B0 at 1.6 V at code 3 and codes 4 and 5 (6 and 7) alike: ngspice pastes a braced expression
    into a B source's expression unbracketed, so `v(VDDB)*{code - 2*floor(code/2)}` read as `v(VDDB)*code -
    2*floor(code/2)`. Every bench since the drive fixture was written held B0 at 1.6 V at the design code
    (through 1 kohm, above the switches' 1.2 V), and the code sweeps of runs/crossings.md showed codes 4 = 5 and
    6 = 7. At code 3 it moved gain and NF by a few hundredths of a dB (rf, 6499926 against dd19829). Fix: each
    bit's expression in parentheses; tests/run.tcl checks the pins at codes 0-7 (drive_pins_*). runs/rc.md's
    record of 3cc56dc ran with that commit's fixture as it was.
63. **With the redrawn core one slow sample ran past the trim's upper end.** `make spread` at 41ad4aa (extracted
    core, the gm bench's 30 samples a corner) read the trimmed gm 3.046 mS at slow sample 21 (the row
    `gm_trimmed` asks at least 3.13 mS) at code 15, the top. The redraw added and reordered the core's
    instances, so each seed drew anew; sample 21 gave the two replica instances a mean Vt shift of -7.8 mV
    (-2.8 sigma of their 2.76 mV), and its untrimmed gm read 13 % under the corner's centre at tt and 16 % at
    slow (sigma 4.3 / 5.3 / 3.3 % at tt / slow / fast over the 30). The trim's upper end is 19 % over code 8
    and cannot go past 23 % with steps of at most 3 %: the replica's spread, not the chain, was short (section
    10 of doc/design.md had found one slow sample at code 15 on the schematic). Fix: four replica instances
    (M1/4, sigma(Vt) 1.95 mV), MP3 50u, MC 40u, RD 68 ohm, at 25 uW more from VDDB (124.4 uW at tt). The gm
    runs of `make spread` at 945c912 then read sigma 3.55 / 4.38 / 2.73 % untrimmed (worked out by hand from
    their gm_untrimmed_ms) and the trimmed gm 3.292-3.366, 3.165-3.294 and
    3.377-3.488 mS at tt / slow / fast (new draws: the four instances move the seeds' streams again).
64. **Operating points that ngspice does not find (M1's RF card; partly open).** `make spread` at 945c912 ran
    the rf bench at every trim code that the search chose, for all 30 samples: at slow, 15 of the 210 runs at
    codes 9-15 (2 of them at the chosen code: samples 15 and 28, so runs/spread.md has 28 samples at slow)
    and the nominal run at code 14 found no operating point, and the CI run of 74a733a lost the stab bench at
    slow the same way (its spec check failed). ngspice's plain Newton from zero ends in NaN at every node, and
    gmin stepping, source stepping and the transient start all begin from there and fail. Cause: M1's RF card,
    the kit's pspnqs103va with five NQS points a finger (swnqs 5) and its gate and substrate resistors: on 45
    test decks (the CI decks of rf and stab at tt, slow and fast, the 15 failed runs, 24 that had converged)
    M1 on the DC card converged in all 45, and with the RF card no solver setting did: gmin stepping first
    (`noopiter`) in 42, 1 Tohm or 1 Gohm to ground (`rshunt`) in 44 and others, a `.nodeset` of VG, PB and NN
    in 41, each failing a different few; changing the netlist's order (the supply leads' inductors as 1 mohm)
    moves them too. A ladder in the deck (on a failure: reset, then the next setting) solved them, but signoff
    fails a run whose log holds an ngspice error, so a first attempt's failure still fails the run. Fix, in
    part: rf and stab start with gmin stepping (`noopiter`), with which every CI deck converges; the recorded
    runs at other trim codes, codes and samples may still lose a run, which their records list
    (signoff/pending `rf-op-slow`).
65. **Two planted faults stopped reaching the simulated circuit once cgm_bias was drawn.** `startup_cut` and
    `wake_no_rearm` were patches to xschem/cgm_bias.sch; with cgm_bias's layout key in signoff/thaboost.toml the
    benches simulate its extraction, so the patched schematic never reaches them (the case DR-10 names): on
    patched copies the startup bench at slow settled in 0.232 us and the wake bench at tt read 0.319 us, both
    passing. Fix: the same two slips as patches to layout/cgm_bias.tcl (tests/faults/cgm_startup_cut.patch,
    tests/faults/cgm_wake_no_rearm.patch, `build = "make layout"`); hand runs on patched copies read 8.31 us at
    slow (startup_budget, 2 us) and 13.66 us at tt (wake, 2 us), and at slow no wake within 20 us.
66. **The trim picked by the supply current took one fast sample past gm_trimmed's top.** With the pick moved from
    gm to I(VDDC) at 27 C and nominal rails (design review R-14) and the target the typical part's current at
    code 8 with cgm_bias still from its schematic (165.77 uA, commit 01fa223), `signoff sim ... gm --corner fast
    --samples 30` (lna_core extracted) read 3.5364 mS at sample 29 against the row's 3.53 mS. Cause: that sample's
    target fell half a step between codes 8 and 9 (2.575 against 2.572 uA away), so the pick took code 9, +1.55 %
    in gm at 27 C, and gm then rose 4.83 % from 27 C to 85 C at the fast rails (the fast samples' drift spans
    +2.5 to +4.8 %; gm/Id of that sample was 20.04 /V, as at tt): 3.3223 mS x 1.0155 x 1.0483. The fast corner's
    trimmed spread sits against the top of the 6 % window, slow's against the bottom (there one sample needs code
    15, whose current is still 2.7 % under the target). Done: the target is the typical part's current at code 8
    with every cell drawn (164.99 uA, the drawn R_B 0.46 % higher), and the cells' new instances draw every sample
    anew; `signoff sim ... gm --samples 30` then read 3.360-3.504 mS at fast and 3.244-3.337 mS at slow, all
    inside. Not fixed: the fast margin is 0.75 %, and a sample that lands half a step over its target with the
    largest drift would miss again. A fifth trim bit (half the step) or less gm drift from 27 C to 85 C would
    cure it; a target set under the typical part's current would only trade the fast margin for slow's.
67. **Layout slips in cgm_bias's first drawing (DRC), each fixed in the script.** The kit's generator puts the
    gate contact of a 0.15-0.3 um device too close to its source and drain contacts (M1.b, M2.b, V1.b) and their
    Metal1 too small (M1.d): those six devices are drawn without the generator's gate contacts, poly run 0.55 um
    past the diffusion to a contact of the script's own. The rppd bars' ends are off the 5 nm grid, so the
    generator's poly runs a little long and an EXTBlock grown 0.18 um (lna_core's) enclosed it by 0.175 um
    (Rppd.d): 0.19 um at the ends. A via stack painted as Magic's via area alone leaves Metal4 no end enclosure
    (M4.c1): a Metal4 pad at each stack. The switch gates' per-finger Metal2 pads left notches under the gate
    strap (M2.b): one Metal2 plate over them. The generator rounds bar lengths to 10 nm (0.85 for 0.845 um and so
    on): within LVS's 1 %, and the extraction simulates the drawn lengths.
68. **CI ran past its 30 minutes, set by the tran bench.** The tran bench ramped the rails in 1 us and ran to
    2 us at a 4.1 ps step (488k steps, 10.5 minutes at tt in CI, more at slow); with three more configurations
    CI would run longer still. Fix: the configurations and the tests run side by side in .ci/run, and the tran
    bench ramps in 0.2 us and stops 0.8 us later (244k steps). A first cut stopped 0.4 us after the ramp (146k
    steps): 13.443 dB at tt against the old schedule's 13.445 dB and 13.508 against 13.522 dB at fast, but 10.129
    dB at slow against 10.311, where the bias was still settling (a hand run to 1.2 us: 10.299 dB over the window
    ending at 0.8 us, 10.3068 at 1.0 us, 10.3072 at 1.2 us), which the bench's check of two adjacent windows (16 ns
    apart) does not see; hence 1.0 us in all. (Hand runs, gate_feed drawn, cgm_bias from its schematic.)
69. **The model's fit found no operating point at slow once cgm_bias was drawn.** The CI run of 4e94049 (every cell
    extracted) lost the `model` bench at slow: model/fit.tcl's second deck (M1 in place with the bias block, its
    gate, source and drain held by sources) failed at the first point of its DC sweep, and its op before it, with
    dynamic and true gmin stepping, source stepping and the transient start all failing ('trouble with node
    xbias.enb', EN's complement in cgm_bias); the whole-LNA deck of the same fit converged. So `iip3` and
    `model_gain` had no figure at slow, and the fault `model_dot` could catch nothing. Hand runs of that deck:
    `noopiter`, a `.nodeset` of xbias.enb, an `op` first, trapezoidal integration and more iterations each still
    failed; 1 Tohm from every node to ground (`.option rshunt=1e12`) converged, as it had on 44 of 45 decks of item
    64. Fix: that deck carries `rshunt=1e12` (1 pA at 1 V, nothing against its uA and the fitted admittances);
    the model bench then reads IIP3 -2.45 / -6.01 / +0.99 dBm and a gain error of 0.004 / 0.005 / 0.006 dB at tt /
    slow / fast (`signoff sim`, hand runs).
70. **Recorded runs at slow still lose samples to the operating point (item 64, open).** `make spread` with every
    cell drawn lost one run each of slow samples 6, 8, 13 and 25 (at code 8 for samples 6 and 25, at the searched
    code for 8 and 13): 'Transient op failed, timestep too small', as in item 64. Hand runs of the two code-8 decks:
    `.option rshunt=1e12` without `noopiter` converged both (gain 10.33 and 10.60 dB, NF 5.67 and 5.58 dB), with
    `noopiter` it did not (one failed, one ran past 600 s). Not adopted: the rf and stab decks start with gmin
    stepping because the CI's stab deck at slow failed without it, and the setting has not been tried on every CI
    and test deck; signoff/pending `rf-op-slow` stays.
71. **On a slower machine CI's tran bench ran past signoff's 30 minutes.** Two CI runs on one machine, of
    8d7b0d4 and of b5a96ca (cells and benches as at da554ab), left `function_tt` and `function` unmeasured:
    ngspice had not finished the tran bench (244k steps of 4.1 ps, item 68) after 30 minutes at tt and slow in
    the second run, and at all three corners in the first; fast finished in the second at 13.494 dB. There
    `signoff sim signoff/thaboost.toml tran` took 1517 s at tt alone (13.421 dB, met), 1749 s at fast beside one
    other run (13.494 dB) and ran past 1800 s at slow beside it. The same cells' CI on the machine of da554ab
    measured both rows in 20 minutes all told. Cause: one transient held every step of the 1.0 us at 1/100 of
    a period, though only the last 85 periods need it; ngspice's maximum step is one for the whole run. Fix: the
    ramp runs as ngspice's transient operating point (`optran`, 1.0 us at up to 1 ns a step), and the tone's
    transient starts from the state it leaves and runs 60 ns at 1/100 of a period (15k steps). optran holds a
    PWL source at its t = 0 value, so the rails come up by a 50 ns soft start from an RC at the board
    (benches/drive.spice, soft = 1). `signoff sim` at tt / slow / fast, three at a time, every cell extracted:
    13.4202 / 10.2824 / 13.4953 dB in 146 / 140 / 135 s; 0.6 us of ramp read slow 10.2495 dB (hand run), still
    settling. CI of 620c6c6 on the slower machine: the same three figures, every configuration signed off, 21
    minutes in all.
72. **The core broke M3.e, M4.e and TM2.bR, and signoff's DRC passed it.** On the GDS of fefb6a6: 8 places on
    Metal3 and 12 on Metal4 where a replica patch or riser (0.4 um) stood 0.21 um from M1's OUT or S band or
    from G's Metal4 strap (0.24 um needed beside a line wider than 0.39 um over more than 1 um), and CDEC's
    seven TopMetal2 gaps, 2 um over 159 um between stripes 24.8 um wide (5 um needed beside a line wider than
    5 um over more than 50 um). Cause: the gaps were sized for Mn.b alone, and the kit's deck reported none of
    these (signoff's DRC: 0 errors; run_drc.py of the kit with its default rules, run by hand on that GDS: 0).
    Fix (layout/lna_core.tcl): band gaps 0.43 um each side of a replica stripe and patches and risers 0.3 um
    wide (0.28 um apart; the next stripe's Via2 keeps 0.055 um of Metal3 beyond it, M3.c1), and CDEC's
    TopMetal2 stripes 21.8 um wide, 5 um apart. CI of 4a624a0: every configuration signed off.
