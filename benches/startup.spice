thaboost startup: rails ramp from 0 in {tramp}, no RF; settling, level and power of the bias, tuning code 3
* Figures (benches/lib/post.tcl startup): settle_us = the last time from the ramp's end on that I(VDDC)
* lies outside +-5 % of its final value, minus the ramp's end (0 only when it stays inside from the ramp's end
* on: a bias that starts late reads its late entry); icore_ua = I(VDDC) at the end; p_total_uw (both rails)
* and p_core_uw (VDDC) at the end; idrain_err_pct = I(VDDC) against M1's source current, read in the bench
* transformer's secondary (the only DC path of S), design review DR-6. The run goes 25 us past the ramp.
.param tramp=1u
.csparam tramp_c={tramp}
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 0 thaboost
xmix OUT 0 mixer

* rails ramp from 0 to full in tramp
vvddb VDDB 0 pwl(0 0 {tramp} {vdd})
vvddc VDDC 0 pwl(0 0 {tramp} {vcore})
* tuning code 3 (B2 B1 B0 = 0 1 1) at VDDB level, through a logic driver's ~1 kohm
rb2 B2 0 1k
rb1 VDDB B1 1k
rb0 VDDB B0 1k
* the input at rest: 50 ohm source, no signal
rs RFIN 0 50

.control
set wr_singlescale
set wr_vecnames
echo "tramp $&tramp_c" > startup_par.txt
let tstop = tramp_c + 25u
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
