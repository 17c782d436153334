# feed post-processing: tclsh benches/lib/feed.tcl [DIR]
# Reads feed_op.txt (dv, the voltage from VG to G, and irg, R_G's current from VG into G) that
# benches/feed.spice wrote in DIR (default $SIGNOFF_DIR) and prints rg_kohm = dv / irg. Both must be positive
# (the bench holds VG above G): a current of the other sign, a missing or garbled file prints no figure, says
# why on a line without an equals sign and exits 1.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set dir [lindex $argv 0]
if {$dir eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} { puts "feed: no folder given and no SIGNOFF_DIR"; exit 1 }
    set dir $env(SIGNOFF_DIR)
}
if {[catch {
    set op [meas::keyval [file join $dir feed_op.txt] {dv irg}]
    set dv [dict get $op dv]
    set irg [dict get $op irg]
    if {[dict size $op] != 2} { error "feed_op.txt holds [dict size $op] values, expected dv and irg" }
    if {$dv <= 0} { error "dv [format %.4g $dv] V: the bench must hold VG above G" }
    if {$irg <= 0} { error "irg [format %.4g $irg] A: no current from VG into G" }
    meas::emit rg_kohm [expr {$dv/$irg/1e3}]
} msg]} {
    puts "feed: [string map {= :} $msg]"
    exit 1
}
