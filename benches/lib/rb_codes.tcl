# rb_codes post-processing: tclsh benches/lib/rb_codes.tcl [DIR]
# Reads rb_codes.txt in DIR (default $SIGNOFF_DIR), written by benches/rb_codes.spice: "inr I" and "rbK R" for
# each trim code K = 0..15 (R_B in ohm at the forced current I). The trim's gm goes as 1/R_B to first order, so
# the steps are those of 1/R_B: step K = R_B(K)/R_B(K+1) - 1. Prints rb8_kohm (code 8, untrimmed),
# step_max_pct and step_min_pct (the largest and smallest of the fifteen steps; a negative one is gm falling),
# lo_pct and hi_pct (1/R_B at codes 0 and 15 against code 8). Prints nothing as a figure and exits 1 when a
# code is missing, given twice, garbled, or not a positive resistance.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval rbcodes {}
# R_B at codes 0..15 from the file: a list of 16 values
proc rbcodes::read {path} {
    set keys {inr}
    for {set k 0} {$k < 16} {incr k} { lappend keys rb$k }
    set d [meas::keyval $path $keys]
    foreach k [dict keys $d] {
        if {$k ni $keys} { error "$path: unexpected key $k" }
    }
    if {[dict get $d inr] <= 0} { error "$path: forced current [dict get $d inr] is not positive" }
    set rb {}
    for {set k 0} {$k < 16} {incr k} {
        set r [dict get $d rb$k]
        if {$r <= 0} { error "$path: R_B at code $k is $r ohm" }
        lappend rb $r
    }
    return $rb
}
# the figures from R_B at codes 0..15 (ohm): a dict
proc rbcodes::figures {rb} {
    if {[llength $rb] != 16} { error "[llength $rb] codes, not 16" }
    set steps {}
    for {set k 0} {$k < 15} {incr k} {
        lappend steps [expr {100.0*([lindex $rb $k]/[lindex $rb [expr {$k + 1}]] - 1.0)}]
    }
    set r8 [lindex $rb 8]
    dict create rb8_kohm [expr {$r8/1e3}] \
        step_max_pct [tcl::mathfunc::max {*}$steps] step_min_pct [tcl::mathfunc::min {*}$steps] \
        lo_pct [expr {100.0*($r8/[lindex $rb 0] - 1.0)}] hi_pct [expr {100.0*($r8/[lindex $rb 15] - 1.0)}]
}

if {[info exists rbcodes_noexec]} return
set dir [lindex $argv 0]
if {$dir eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} { puts "rb_codes: no folder given and no SIGNOFF_DIR"; exit 1 }
    set dir $env(SIGNOFF_DIR)
}
if {[catch {
    set f [rbcodes::figures [rbcodes::read [file join $dir rb_codes.txt]]]
    foreach n {rb8_kohm step_max_pct step_min_pct lo_pct hi_pct} { meas::emit $n [dict get $f $n] }
} msg]} {
    puts "rb_codes: [string map {= :} $msg]"
    exit 1
}
