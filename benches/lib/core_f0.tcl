# core_f0 post-processing: tclsh benches/lib/core_f0.tcl [DIR]
# Reads what benches/core_f0.spice wrote in DIR (default $SIGNOFF_DIR): core_f0_op.txt (icore, the VDDC
# current at the operating point) and core_f0_ac.txt (frequency, v(OUT) as real and imaginary parts, for a
# 1 A AC current into OUT). Prints f0_ghz, the frequency of the largest |v(OUT)| (the tank's impedance peak,
# on the sweep's 1 MHz grid), only when I(VDDC) >= 70 uA; prints nothing else as a figure, says why on a
# line without an equals sign and exits 1 when it can't.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set ialive 70e-6
set dir [lindex $argv 0]
if {$dir eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} { puts "core_f0: no folder given and no SIGNOFF_DIR"; exit 1 }
    set dir $env(SIGNOFF_DIR)
}
if {[catch {
    set ic [dict get [meas::keyval [file join $dir core_f0_op.txt] icore] icore]
    if {$ic < $ialive} {
        error "VDDC current [format %.3g [expr {$ic*1e6}]] uA is below [expr {$ialive*1e6}] uA: dead bias, no figure"
    }
    set c [meas::table [file join $dir core_f0_ac.txt] {frequency v(out) v(out)} 100]
    set f [dict get $c 0]
    meas::check_scale $f core_f0
    set z {}
    foreach a [dict get $c 1] b [dict get $c 2] { lappend z [meas::cabs [list $a $b]] }
    meas::emit f0_ghz [expr {[meas::peak $f $z]/1e9}]
} msg]} {
    puts "core_f0: [string map {= :} $msg]"
    exit 1
}
