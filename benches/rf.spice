thaboost rf: gain, S11 and noise figure at 2.44 GHz with the mixer load, tuning code {code} (3), trim code {trim} (4)
* Figures (printed by benches/lib/post.tcl rf from the files written here): gain_db = 20 log |v(OUT)/v(RFIN)|,
* s11_db from Zin = v(RFIN)/i(RFIN) against 50 ohm, nf_db, f0_ghz (gain peak: the load tank), s11_min_ghz
* (the S11 minimum: the input's tuned centre, which the secondary's bank moves), s11_lo_ghz / s11_hi_ghz
* (-10 dB edges). No figure unless the operating point carries I(VDDC) >= 70 uA (design review DR-2).
* Noise figure (DR-3): the source resistor is noiseless (noisy=0), so ngspice's input-referred noise is the
* output noise of everything else over |v(OUT)/EMF|^2 and F = 1 + inoise^2 / (4 k 290 K 50 ohm), whatever the
* corner's temperature. tests/cases/nf_r50.spice reads a matched 50 ohm resistor this way (3.09 dB at 27 C).
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T2 T1 T0 0 thaboost
* the next stage's input: switch gates behind a DC block
xmix OUT 0 mixer

* rails (decoupled, as on the board): bias rail VDDB, core rail VDDC
vvddb VDDB 0 dc {vdd}
vvddc VDDC 0 dc {vcore}
* tuning code {code} (B2 B1 B0; design code 3 = 0 1 1, the default, CI's) at VDDB level, each bit through a
* logic driver's ~1 kohm; a run may set code = 0..7 (e.g. signoff's --at code=7); bit k is floor(code/2^k) mod 2
.param code=3
eb2 nb2 0 VDDB 0 {floor(code/4)}
eb1 nb1 0 VDDB 0 {floor(code/2) - 2*floor(code/4)}
eb0 nb0 0 VDDB 0 {code - 2*floor(code/2)}
rb2 nb2 B2 1k
rb1 nb1 B1 1k
rb0 nb0 B0 1k
* bias trim code {trim} (T2 T1 T0, code 4 = untrimmed R_B) at VDDB level, each bit through a logic
* driver's ~1 kohm; a run may set trim = 0..7 (e.g. signoff's --at trim=0); bit k is floor(trim/2^k) mod 2
.param trim=4
et2 nt2 0 VDDB 0 {floor(trim/4)}
et1 nt1 0 VDDB 0 {floor(trim/2) - 2*floor(trim/4)}
et0 nt0 0 VDDB 0 {trim - 2*floor(trim/2)}
rt2 nt2 T2 1k
rt1 nt1 T1 1k
rt0 nt0 T0 1k

* 50 ohm source: EMF behind a noiseless 50 ohm (see above)
vs EMF 0 dc 0 ac 1
rs EMF RFIN 50 noisy=0

.option sparse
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
.endc
.end
