# Runs commands side by side for the recorded-run drivers (runs/twotone.tcl, runs/sweeps.tcl, runs/crossings.tcl), at most `jobs`
# at a time, each with its output collected. Fills the caller's global arrays log (output), rc (exit code: 0,
# the command's own, or 1 when it has none) and secs (wall time), indexed by id, prints one line a command as
# it ends, and returns the total wall time in seconds.
#   jobs::run LABEL JOBS CASES     CASES: a list of {id command}, command a list (argv)
namespace eval jobs {}

proc jobs::run {label jobs cases} {
    variable queue $cases
    variable running 0
    variable njobs $jobs
    variable tag $label
    variable done 0
    set t0 [clock seconds]
    start_next
    if {!$done} { vwait jobs::done }
    expr {[clock seconds] - $t0}
}

proc jobs::start_next {} {
    variable queue; variable running; variable njobs; variable done
    while {$running < $njobs && [llength $queue]} {
        lassign [lindex $queue 0] id command
        set queue [lrange $queue 1 end]
        set ::log($id) ""
        set ::secs($id) [clock seconds]
        set ch [open "|$command 2>@1" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list jobs::collect $ch $id]
        incr running
    }
    if {$running == 0} { set done 1 }
}

proc jobs::collect {ch id} {
    variable running; variable tag
    append ::log($id) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        if {[catch {close $ch} err opts]} {
            set ::rc($id) [lindex [dict get $opts -errorcode] end]
            if {![string is integer -strict $::rc($id)]} { set ::rc($id) 1 }
        } else {
            set ::rc($id) 0
        }
        set ::secs($id) [expr {[clock seconds] - $::secs($id)}]
        incr running -1
        puts "$tag: $id exit $::rc($id) ($::secs($id) s)"
        start_next
    }
}
