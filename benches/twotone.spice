thaboost twotone: two tones 2.43 and 2.45 GHz at {pin} dBm available each, tuning code {code} (3), trim code {trim} (8)
* Third-order intermodulation on the transistors (design review DR-9, R-5): the rf bench's circuit and
* conditions (mixer load, 50 ohm source, codes), with two equal tones behind the 50 ohm source in place of
* the ac source. Figures (benches/lib/post.tcl twotone, from the files written here): at f1 = 2.43 GHz,
* f2 = 2.45 GHz and the third-order products 2f1-f2 = 2.41 GHz, 2f2-f1 = 2.47 GHz the output amplitude of
* v(OUT) and its power (pfund_dbm, pim3lo_dbm, pim3hi_dbm), IIP3 from each side and the worse, the gain
* v(OUT)/v(RFIN) at f1 and the 10 MHz bins 2.39-2.49 GHz. Nothing unless I(VDDC) >= 70 uA at the operating
* point and as the window's mean (DR-2). Output powers are the peak voltage referred to 50 ohm,
* P = vpeak^2 / (2 x 50 ohm) (meas::dbm): the IIP3 is a ratio of two such powers, so the convention cancels.
* Method: from the operating point, 50 ns to settle (the tanks' envelope tau = Q / (pi f) ~ 1.5 ns, R_G C_C
* ~35 ns sees only the tones' tiny rectified shift), then exactly 100 ns, a whole number of periods of every
* tone and product (the 10 MHz grid), on a uniform grid: the step is held at 5 ps (1/82 of a period at
* 2.45 GHz) and `linearize` puts the samples on exact 5 ps steps, so the DFT over 20000 samples has no
* leakage. At 10 ps (1/41) gear's error control cut steps unevenly and made intermodulation of its own: a
* linear circuit read IM3 at -81 dBc, and this bench read IIP3 2 dB low at -40 dBm (tt, extracted: -4.3
* against -2.2 dBm). At 5 ps the linear case (tests/cases/twotone_linear.spice) reads its IM3 bins below
* -160 dBc, and this bench agrees with 2.5 ps and with trapezoidal integration within 0.05 dB of IIP3 (tt,
* -40 dBm). The bins where no product of any order lands (2.40, 2.42, 2.44, 2.46, 2.48 GHz) show each run's
* own floor; runs/twotone.tcl prints the IM3 products' margin above it.
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
* the next stage's input: switch gates behind a DC block
xmix OUT 0 mixer

* rails, tuning code, trim code and EN (benches/drive.spice: code 3, trim code 8, EN tied to VDDB)
.include drive.spice

* two tones, each {pin} dBm available from 50 ohm: EMF peak = 2 sqrt(2 x 50 ohm x P) (6.32 mV at -40 dBm),
* in series behind a 50 ohm source resistor; both start at phase 0 at t = 0
.param pin=-40
.param aemf={2*sqrt(2*50*1e-3*pwr(10, pin/10))}
vs1 EMF M 0 sin(0 {aemf} 2.43e9)
vs2 M 0 0 sin(0 {aemf} 2.45e9)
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
echo "icore $&icore" > twotone_op.txt
echo "pin $&pin_c" > twotone_par.txt
echo "aemf $&aemf_c" >> twotone_par.txt
* the DFT window: the tran below writes from 50 ns, the window is the 100 ns after
echo "t1 50e-9" >> twotone_par.txt
echo "t2 150e-9" >> twotone_par.txt
save v(out) v(rfin) i(vvddc)
* 5 ps steps at most, output from 50 ns to 150 ns, then every vector on the exact 5 ps grid
tran 5p 150n 50n 5p
linearize v(out) v(rfin) i(vvddc)
let icore_t = -i(vvddc)
wrdata twotone_tran.txt v(out) v(rfin) icore_t
.endc
.end
