# thaboost — review table

Each finding of the plan's design review (thaboost design review of the plan, DR-1 to DR-12) with the test or
run that covers it and its status. "Owed" names the milestone in which it lands (architecture, section 13:
1 = whole circuit at tt, 2 = corners, mismatch and layout, 3 = model and datasheet). Status words: *covered*
(the test or row runs in CI and its result is as stated), *partly* (what runs and what does not is said),
*owed* (not built yet; it stands in signoff/pending).

| DR | finding | covered by | status |
|---|---|---|---|
| 1 | gm under mismatch | `gm_mismatch` row: 30 fixed-seed samples at tt, slow and fast (`signoff run`) | see signoff/pending; contribution table owed (2) |
| 2 | stability passes on a dead amplifier | `stab` port 2 at dc {vcore}; `rf` and `stab` print nothing under 70 uA of VDDC current, `stab` nothing where max abs(Delta) >= 1; test cases: VDDB at 0 | covered (make test) |
| 3 | NF not referred to 290 K | `rf` deck's NF method; test case: a matched 50 ohm resistor reads 3.09 dB at 27 C, 3.49 dB at 85 C | covered (make test) |
| 4 | gm bench dies after layout | `gm` deck measures dI(VDDC)/d(V(G)-V(S)) electrically, no device name; test case with a known transconductance | partly: the electrical method runs; the extracted run is owed (2) |
| 5 | settle_us negative or failed at 1 ms | `settle_us` from the last time outside +-5% (stricter than the plan, see doc/design_review.rst case 1); test cases: known settling, never leaves, late starter, missing waveform | covered (make test); `startup` row at 1 us and 1 ms |
| 6 | mixer draws DC from OUT | mixer model's 10 pF DC block (benches/passives.spice) | partly: see the startup bench's check |
| 7 | over-match, fast corner on the limit | `s11` and `nf` rows at all corners; match/NF trade in doc/design.md | partly: rows run at all corners; trade at fast owed (2) |
| 8 | NF at the hot corner | `nf` row at fast; noise contributions at tt and fast in doc/ | owed (2): contributions |
| 9 | model cannot fail IIP3 | `make two-tone` at slow beside the model's figure; model fit with vsb (doc/design_review.rst case 2) | owed (3) |
| 10 | planted fault in a drawn cell escapes | [[fault]] entries in cgm_bias (schematic) and the layout script | owed (2, 3) |
| 11 | crossings miss fast-hot-low-supply | runs/crossings.md | owed (2) |
| 12 | banks cannot reach MBAN at bcs | recorded code sweep: f0 of both tanks at codes 0 and 7, MIM bcs and wcs | see runs/ |
