thaboost technique check: the antiphase secondary and the gate drive against Gm = (1+T) gm, Zin = 1/(gm T (1+T))
* A hand deck, run by `make technique` at the typical corner on the schematic (build/xschem); not a sign-off
* bench: it reads M1's gm by device name, which only the schematic has. It prints at 2.44 GHz:
*   t_ratio  = |v(S)/v(RFIN)| and its phase (antiphase: near 180 deg), the transformer's effective T
*   drive    = |v(G)-v(S)| / |v(RFIN)|, the gate-source drive per volt at the pin (the equation's 1+T)
*   gm_ms    = M1's gm at the operating point
*   zin      = v(RFIN)/i(RFIN) against the equation 1/(gm T (1+T)) with T = t_ratio
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcore=0.3
.include ../build/xschem/lna_core.spice
.include ../build/xschem/cgm_bias.spice
.include ../build/xschem/gate_feed.spice
.include ../netlist/thaboost.spice
.include ../benches/passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer
* rails, tuning code 3, trim code 8, EN tied to VDDB
.include ../benches/drive.spice
vs EMF 0 dc 0 ac 1
rs EMF RFIN 50

.control
op
let id = -i(vvddc)
let gm = @n.xdut.xic.xcore.xm1.nsg13_lv_nmos[gm]
if id < 70e-6
  echo "technique: the bias is dead (I(VDDC) < 70 uA): no figures"
  quit 1
end
ac lin 1 2.44e9 2.44e9
let t = mag(v(xdut.s)/v(rfin))
let tph = 180/pi*cph(v(xdut.s)/v(rfin))
let drive = mag(v(xdut.xic.g)-v(xdut.s))/mag(v(rfin))
let zin = v(rfin)/(-i(vs))
let zeq = 1/(op1.gm*t*(1+t))
let gmms = op1.gm*1e3
let idua = op1.id*1e6
let zr = real(zin)
let zi = imag(zin)
let gain = db(v(out)/v(rfin))
echo "technique at tt, schematic, 2.44 GHz, code 3"
echo "id_ua = $&idua"
echo "gm_ms = $&gmms"
echo "t_ratio = $&t"
echo "t_phase_deg = $&tph"
echo "drive_per_vin = $&drive"
echo "zin_re_ohm = $&zr"
echo "zin_im_ohm = $&zi"
echo "zin_equation_ohm = $&zeq"
echo "gain_db = $&gain"
quit 0
.endc
.end
