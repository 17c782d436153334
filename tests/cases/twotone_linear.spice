Two-tone method on a linear circuit: the floor of meas::tones behind the twotone bench's transient settings
* A linear stand-in of the LNA: the twotone bench's two tones (-40 dBm each, 2.43 and 2.45 GHz, EMF 6.32 mV
* behind 50 ohm) into a matched 50 ohm input; a VCCS of 10 mS drives a parallel tank (3.5 nH, 1.2155 pF,
* 600 ohm: 2.44 GHz) hung from a 0.3 V rail that carries a DC current of 165 uA. Nothing in it makes
* intermodulation, so the IM3 bins read the method's floor (step control, linearize, DFT); the fundamental
* has the known answer |v(OUT)| = 10 mS x 3.162 mV x |Z_tank(f)|. The transient settings are the bench's
* (gear, reltol 1e-4 as signoff/thaboost.toml sets them; 5 ps steps from 50 ns to 150 ns, linearize).
* At 10 ps steps this case read its IM3 bins at -81 dBc (gear cut steps unevenly); at 5 ps below -160 dBc.
.options reltol=1e-4 method=gear
vs1 EMF M 0 sin(0 6.32456m 2.43e9)
vs2 M 0 0 sin(0 6.32456m 2.45e9)
rs EMF RFIN 50
rin RFIN 0 50
vvddc VDDC 0 dc 0.3
l1 VDDC OUT 3.5n
c1 OUT 0 1.2155p
* the tank's resistor returns to the rail, so that it takes no DC
r1 OUT VDDC 600
g1 OUT 0 RFIN 0 10m
i1 OUT 0 dc 165u
.param pin=-40
.csparam pin_c={pin}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let icore = -i(vvddc)
echo "icore $&icore" > twotone_op.txt
echo "pin $&pin_c" > twotone_par.txt
echo "t1 50e-9" >> twotone_par.txt
echo "t2 150e-9" >> twotone_par.txt
save v(out) v(rfin) i(vvddc)
tran 5p 150n 50n 5p
linearize v(out) v(rfin) i(vvddc)
let icore_t = -i(vvddc)
wrdata twotone_tran.txt v(out) v(rfin) icore_t
.endc
.end
