R_G method on a known answer: a 37.5 kohm resistor from VG to G
* The sources and the .control block are benches/feed.spice's at tt (VG 0.39 V, G 0.37 V); tests/run.tcl reads
* feed_op.txt with benches/lib/feed.tcl: 37.5 kohm.
rg VG G 37.5k
vvg VG 0 0.39
vgate G 0 0.37
.control
op
let dv = v(vg) - v(g)
let irg = i(vgate)
echo "dv $&dv" > feed_op.txt
echo "irg $&irg" >> feed_op.txt
.endc
.end
