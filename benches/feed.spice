thaboost feed: R_G at DC on gate_feed alone, VG to G
* Figure (printed by benches/lib/feed.tcl from feed_op.txt): rg_kohm = (V(VG) - V(G)) / I(R_G), the current
* read in the source that holds G. RFIN and VSS at ground; C_C and C_M carry no DC current.
xdut RFIN G VG 0 gate_feed

* VG and G at the bias line's level, 0.38 V of 1.2 V at tt (cgm_bias.sch), scaled with the corner's supply;
* 20 mV across R_G
vvg VG 0 {0.3167*vdd + 0.01}
vgate G 0 {0.3167*vdd - 0.01}
vin RFIN 0 0

.control
op
* R_G's current flows from VG into G and on through vgate (positive into its + node)
let dv = v(vg) - v(g)
let irg = i(vgate)
echo "dv $&dv" > feed_op.txt
echo "irg $&irg" >> feed_op.txt
.endc
.end
