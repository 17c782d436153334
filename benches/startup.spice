thaboost startup: rails ramp from 0 in {tramp} (VDDB from {tdb}, VDDC from {tdc}), no RF; settling, level and power of the bias, tuning code 3, trim code {trim} (8)
* Figures (benches/lib/post.tcl startup): settle_us = the last time from the end of the last ramp on that
* I(VDDC) lies outside +-5 % of its final value, minus that end (0 only when it stays inside from then on: a
* bias that starts late reads its late entry); icore_ua = I(VDDC) at the end; p_total_uw (both rails)
* and p_core_uw (VDDC) at the end; idrain_err_pct = I(VDDC) against M1's source current, read in the bench
* transformer's secondary (the only DC path of S), design review DR-6. The run goes 25 us past the last ramp.
* Rail order: VDDB's ramp starts at tdb, VDDC's at tdc (both 0 by default: the rails ramp together); each
* ramps 0 to full in tramp. The trim bits and EN follow VDDB. The last ramp ends at tend = max(tdb, tdc) + tramp,
* which the deck writes to startup_par.txt beside tramp for the post script.
.param tramp=1u tdb=0 tdc=0
.param tend={max(tdb, tdc) + tramp}
.csparam tramp_c={tramp}
.csparam tend_c={tend}
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer

* rails ramp from 0 to full in tramp, VDDB from tdb and VDDC from tdc, tuning code 3, trim code {trim} (8),
* EN tied to VDDB (benches/drive.spice; a run may set trim = 0..15, e.g. signoff's --at trim=0)
.include drive.spice
.param ramp=1
* the input at rest: 50 ohm source, no signal
rs RFIN 0 50

.control
set wr_singlescale
set wr_vecnames
echo "tramp $&tramp_c" > startup_par.txt
echo "tend $&tend_c" >> startup_par.txt
let tstop = tend_c + 25u
save v(vddb) v(vddc) i(vvddb) i(vvddc) l.xdut.xtr.lsec#branch
tran 10n $&tstop 0 20n
let vddb = v(vddb)
let ibias = -i(vvddb)
let vddc = v(vddc)
let icore = -i(vvddc)
* the secondary's inductor runs from ground (G0) to ns: M1's source current flows back through it
let isrc = -l.xdut.xtr.lsec#branch
wrdata startup_tran.txt vddb ibias vddc icore isrc
.endc
.end
