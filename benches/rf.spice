thaboost rf: gain, S11 and noise figure at 2.44 GHz with the mixer load, tuning code {code} (3), trim code {trim} (8)
* Figures (printed by benches/lib/post.tcl rf from the files written here): gain_db = 20 log |v(OUT)/v(RFIN)|,
* s11_db from Zin = v(RFIN)/i(RFIN) against 50 ohm, nf_db, f0_ghz (gain peak: the load tank), s11_min_ghz
* (the S11 minimum: the input's tuned centre, which the secondary's bank moves), s11_lo_ghz / s11_hi_ghz
* (-10 dB edges), gain_oob_db (the highest gain from 0.1 to 2.0 GHz and from 3.0 to 10 GHz less the highest
* from 2.0 to 3.0 GHz, design review R-21) and f_oob_ghz (where that out-of-band gain sits). No figure unless
* the operating point carries I(VDDC) >= 70 uA (design review DR-2).
* Noise figure (DR-3): the source resistor is noiseless (noisy=0), so ngspice's input-referred noise is the
* output noise of everything else over |v(OUT)/EMF|^2 and F = 1 + inoise^2 / (4 k 290 K 50 ohm), whatever the
* corner's temperature. tests/cases/nf_r50.spice reads a matched 50 ohm resistor this way (3.09 dB at 27 C).
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
* the next stage's input: switch gates behind a DC block
xmix OUT 0 mixer

* rails behind their supply leads, tuning code, trim code and EN (benches/drive.spice: code 3, trim code 8, EN
* tied to VDDB)
.include drive.spice

* 50 ohm source: EMF behind a noiseless 50 ohm (see above)
vs EMF 0 dc 0 ac 1
rs EMF RFIN 50 noisy=0

* operating point: gmin stepping first (noopiter). M1's RF card (pspnqs103va, five NQS points a finger) can
* take ngspice's plain Newton from zero to NaN at every node, and the later methods start from there: the stab
* bench at slow did (doc/failures.md item 64). The solution is the same; I(VDDC) is still checked (DR-2).
.option sparse noopiter
.control
set wr_singlescale
set wr_vecnames
op
* the bias must be alive (DR-2): post.tcl prints nothing below 70 uA
let icore = -i(vvddc)
echo "icore $&icore" > rf_op.txt
* 1 MHz steps, 2.44 GHz on the grid
ac lin 3001 1e9 4e9
wrdata rf_ac.txt v(out) v(rfin) i(vs)
* noise over the band and around it (2.14-2.74 GHz, 10 MHz steps, 2.44 GHz on the grid: post.tcl reads nf_db
* at that point exactly, and fails if it is missing); the sweep is the datasheet's NF curve
noise v(out) vs lin 61 2.14e9 2.74e9
setplot noise1
wrdata rf_noise.txt inoise_spectrum
* out of band, 0.1 to 10 GHz in 10 MHz steps (2.0 and 3.0 GHz on the grid): the supply leads' resonance with
* the core's decoupling (near 0.7 GHz) shows here; after the noise, whose plot names a second ac would move
ac lin 991 1e8 1e10
wrdata rf_oob.txt v(out) v(rfin)
.endc
.end
