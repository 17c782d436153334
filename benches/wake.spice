thaboost wake: rails ramp with EN low, then three EN cycles (on, off); power-down standby, wake time and wake level, tuning code 3, trim code {trim} (8)
* The power-down of architecture section 5b, on one short bench (no RF: the input rests on 50 ohm).
* Run 1 (wake_tran.txt): both rails ramp from 0 to full in {tramp} (VDDB from {tdb}, VDDC from {tdc}) with
*   EN at {en} (0: low), first edge at ten = tend + {toff0}, then three cycles of {ton} with EN at {en_on} (1: on)
*   and {toff} back at {en} (off), tper = ton + toff; the run ends with the third off state.
* Run 2 (wake_ref.txt), the reference: the same rails with EN tied high (alterparam en = en_on = 1, reset),
*   25 us past the last ramp (as the startup bench): the level a start-up from the supply ramp reaches.
* Figures (benches/lib/post.tcl wake; the windows are found from v(EN) itself, at half of the final VDDB):
*   standby_ua          both rails, |mean I(VDDB)| + |mean I(VDDC)| over the last fifth of each off state after
*                       the last ramp's end (the worst of them); refused while the current still rises
*   wake_us             the worst on state: from EN's rising edge (an on state that starts before the last ramp's
*                       end counts from that end) until I(VDDC) stays within 5 % of its final value, read 1 % of
*                       the state's length before EN's falling edge (meas::settle, as the startup bench's settle_us)
*   wake_level_err_pct  each on state's final I(VDDC) against run 2's final I(VDDC), the worst by magnitude, signed
*   (an off state's standby is read from its part after the last ramp's end: EN low through a long ramp; a low
*   state that ends by then is EN following the ramping VDDB, --at en=1 --at en_on=0, and is not an off state)
*   (+ wake_cN_us, wake_cN_level_err_pct per on state, standby_sN_ua per off state, standby_vddb_ua and
*   standby_vddc_ua of the worst, ref_icore_ua, ref_settle_us)
*   Nothing is printed for a dead bias (an on state or the reference under 70 uA at its end; the post exits 0,
*   saying why, so the rows fail as unmeasured) or a failed read (exit 1).
* Scenarios by --at alone: the default is EN low through the ramp, then high (--at tramp=1m stretches the
* ramp); EN high before the rails: --at en_abs=1 --at en=1 --at en_on=0 --at tdb=5u --at tdc=5u (EN from a rail
* of its own at {vdd}, high from t = 0; its first on state is the rails' start-up, counted from the last ramp's
* end; the pulse's ton is then the off state, so on states last 10 us and off states 20 us).
.param tramp=1u tdb=0 tdc=0
.param tend={max(tdb, tdc) + tramp}
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer

* rails ramp from 0 to full in tramp, VDDB from tdb and VDDC from tdc, tuning code 3, trim code {trim} (8),
* EN a pulse train at VDDB level through 1 kohm (benches/drive.spice)
.include drive.spice
* the EN schedule: 10 us off after the ramp, then 20 us on and 10 us off, three times. The off state settles
* within about 1 us and the standby check reads its last fifth; a wake settles within 0.6 us at every corner,
* but an on state lasts 20 us so that a wake the loop's leakage lifts late (11.0-11.4 us at tt with the
* start-up not re-armed: the planted fault wake_no_rearm) is read as late, not refused as a dead bias; the
* settling check needs an on state of at least 5 us.
* (after the include: drive.spice's own ton would win otherwise)
.param ramp=1 en=0 en_on=1 toff0=10u ton=20u toff=10u ten={tend + toff0} tper={ton + toff}
.param tstop={tend + toff0 + 3*(ton + toff)}
.csparam tramp_c={tramp}
.csparam tend_c={tend}
.csparam tstop_c={tstop}
.csparam tref_c={tend + 25u}
* the input at rest: 50 ohm source, no signal
rs RFIN 0 50

.control
set wr_singlescale
set wr_vecnames
echo "tramp $&tramp_c" > wake_par.txt
echo "tend $&tend_c" >> wake_par.txt
save v(vddb) v(vddc) v(en) i(vvddb) i(vvddc)
tran 10n $&tstop_c 0 20n
let vddb = v(vddb)
let ibias = -i(vvddb)
let vddc = v(vddc)
let icore = -i(vvddc)
let en = v(en)
wrdata wake_tran.txt vddb ibias vddc icore en
* the reference: EN tied high, the same rails
alterparam en=1
alterparam en_on=1
reset
tran 10n $&tref_c 0 20n
let vddb = v(vddb)
let ibias = -i(vvddb)
let vddc = v(vddc)
let icore = -i(vvddc)
let en = v(en)
wrdata wake_ref.txt vddb ibias vddc icore en
.endc
.end
