Second review of the plan: cases kept
=====================================

Cases found by reading the plan and the specification, each checked here with the shortest run that shows it.
Each entry says whether the case held for the plan, what was run, and where it now stands.

1. A late-starting bias reads ``settle_us = 0``
-----------------------------------------------

*Held for the plan.* The plan defined ``settle_us`` as the last time after the ramp's end that the VDDC
current *leaves* the +-5% band around its final value. A bias that is still dead at the ramp's end and enters
the band once, late, never leaves it, so the plan's rule gives 0 us while the true settling time is the late
entry. With an overshoot the rule reports the exit from the band, not the final return.

*Fix, in the measurement:* ``settle_us`` is the last time the current is *outside* the band, minus the ramp's
end; it is 0 only when the current is inside the band at every point from the ramp's end onward. The
known-answer cases of the settle measurement are synthetic waveforms written in ``tests/run.tcl`` itself (no
files in tests/cases/): an exponential settling from above and from below (``settle_known``,
``settle_known_below``: 4.605 us), one that never leaves the band from the ramp's end (``settle_never``: 0), this
late starter (ramp ends at 1 us, the current enters the band at 16 us and stays: ``settle_late``, 15 us), two
excursions of which the later counts (``settle_last_exit``: 7 us), and an empty, a short and a garbled time axis
(``settle_none``, ``settle_short_run``, ``settle_falling_time``: must fail); the late starter also runs through
the startup post script (``startup_late_settle``). All run by ``make test``.

2. The IIP3 model leaves out M1's body effect
---------------------------------------------

*Held for the plan.* M1's bulk is at VSS while its source swings by -T times the input, so the real drive is
gm (1 + T) vin + gmb T vin. A 2-D fit in vgs and vds alone holds vsb constant and misses the second term.
Run: an operating point of M1 alone at its typical bias (W 80 um, L 0.2 um, ng 16, V(G) 0.380 V, V(S) 3 mV,
V(D) 0.30 V; a hand run at the typical corner) gives gm = 3.34 mS and gmb = 0.43 mS, gmb/gm = 0.13, so the
drive is (3 + 2 x 0.13) vin = 3.26 vin: 0.7 dB more than the model's 3 vin, and the same excess in the cubic
terms that set IIP3.

*Rule for the model:* M1's current is
fitted as a polynomial in vgs, vds *and vsb* (or swept with gate and source moved in antiphase in the
circuit's ratio T, bulk at VSS, against drain voltage), so that the body effect enters both the linear gain
and the third-order terms; the model's IIP3 is then compared with the two-tone run on the transistors at the
slow corner.

*Built (milestone 3):* model/thaboost_lna.va carries M1's current as a third-order polynomial in vgs, vds and
vsb with all cross terms; model/fit.tcl fits it to a DC sweep of the core device in place with gate and source
in antiphase in the ratio T = 2, a common shift of both (so that vsb is told apart from vgs) and the drain,
bulk at VSS. The fit gives gmb/gm = 0.128 at tt (gm 3.340 mS, gmb 0.428 mS, the `model` bench, extracted
core), 0.120 at slow and 0.136 at fast, as the hand run above. The model's IIP3 against the transistors'
two-tone runs at tt, slow and fast: doc/design.md section 8 and runs/two-tone.md.
