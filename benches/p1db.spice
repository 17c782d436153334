thaboost p1db: one tone at 2.44 GHz, {pin} dBm available, tuning code {code} (3), trim code {trim} (8)
* Gain compression on the transistors, one level a run (runs/twotone.tcl sweeps pin and reads the input 1 dB
* compression point with meas::p1db). The twotone bench's circuit, conditions and method (benches/twotone.spice:
* from the operating point, 50 ns to settle, then 100 ns = 244 periods on a uniform 5 ps grid), with one tone.
* Figures (benches/lib/post.tcl p1db): pout_dbm (v(OUT) at 2.44 GHz, its peak referred to 50 ohm,
* P = vpeak^2 / 100 ohm), gav_db = pout_dbm - pin_dbm (against the available power: the compression of the
* match counts too), gain_db = 20 log |v(OUT)/v(RFIN)| at 2.44 GHz, and gav_half_db, the difference of gav
* over the window's second and first 50 ns (122 periods each): the bias's own settling under a large tone
* (R_G C_C ~35 ns) shows there, and the post refuses the figure beyond 0.2 dB. Nothing unless I(VDDC) >= 70 uA
* at the operating point and as the window's mean.
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
* the next stage's input: switch gates behind a DC block
xmix OUT 0 mixer

* rails, tuning code, trim code and EN (benches/drive.spice: code 3, trim code 8, EN tied to VDDB)
.include drive.spice

* one tone, {pin} dBm available from 50 ohm: EMF peak = 2 sqrt(2 x 50 ohm x P) (6.32 mV at -40 dBm, 0.2 V at
* -10 dBm) behind a 50 ohm source resistor, phase 0 at t = 0
.param pin=-40
.param aemf={2*sqrt(2*50*1e-3*pwr(10, pin/10))}
vs EMF 0 0 sin(0 {aemf} 2.44e9)
rs EMF RFIN 50
* the level and the EMF as the run used them, for the post script
.csparam pin_c={pin}
.csparam aemf_c={aemf}

.control
set wr_singlescale
set wr_vecnames
* 15 digits: the time scale must show a uniform grid to 1e-6 of a step (meas::tones checks it)
set numdgt=15
op
* the bias must be alive (DR-2): post.tcl prints nothing below 70 uA
let icore = -i(vvddc)
echo "icore $&icore" > p1db_op.txt
echo "pin $&pin_c" > p1db_par.txt
echo "aemf $&aemf_c" >> p1db_par.txt
* the DFT window: the tran below writes from 50 ns, the window is the 100 ns after
echo "t1 50e-9" >> p1db_par.txt
echo "t2 150e-9" >> p1db_par.txt
save v(out) v(rfin) i(vvddc)
* 5 ps steps at most, output from 50 ns to 150 ns, then every vector on the exact 5 ps grid
tran 5p 150n 50n 5p
linearize v(out) v(rfin) i(vvddc)
let icore_t = -i(vvddc)
wrdata p1db_tran.txt v(out) v(rfin) icore_t
.endc
.end
