# thaboost tests of the power-down measurements (meas::logic_runs, meas::wake_time, meas::standby,
# meas::worst_index and post.tcl's wake branch). Sourced by tests/run.tcl near its end: it uses run.tcl's pass,
# fail, near, raises, ok, newdir, runpost, wtable, wkv, fig and absent.
# Known answers: synthetic runs of the wake bench's shape (10 ns samples, EN edges of 10 ns), whose on states
# rise as 1 - exp(-t/tau) (leaving the 5 % band at tau ln 20 after EN's edge) and whose off states draw set
# currents; then the bench's own deck on a stand-in through ngspice (tests/cases/wake_standin.spice).

# ============================================================================================ logic runs
# a pin low, high from 1.5 to 3.5 (crossings interpolated at half of 1), low again
set r [ok wake_runs_known { meas::logic_runs {0 1 2 3 4 5} {0 0 1 1 0 0} 0.5 }]
if {$r eq {{0 1.5 0} {1.5 3.5 1} {3.5 5 0}}} { pass wake_runs_states } else { fail wake_runs_states "got '$r'" }
# crossing at a quarter of the step: 0 -> 4 V against 1 V
set r [ok wake_runs_interp { meas::logic_runs {0 1 2} {0 4 4} 1.0 }]
near wake_runs_interp_t [lindex $r 0 1] 0.25 1e-12
raises wake_runs_short { meas::logic_runs {0} {0} 0.5 }
raises wake_runs_unequal { meas::logic_runs {0 1 2} {0 1} 0.5 }
raises wake_runs_thr { meas::logic_runs {0 1 2} {0 1 1} x }
raises wake_runs_falling_time { meas::logic_runs {0 2 1} {0 1 1} 0.5 }

# ============================================================================================ worst of a list
# the largest magnitude keeps its sign; unequal values in both orders
foreach {name vals want} {abs_neg {0.1 -0.7 0.4} 1 abs_neg_rev {0.4 -0.7 0.1} 1 abs_pos {-0.1 0.9 -0.4} 1 \
        abs_pos_rev {-0.4 0.9 -0.1} 1} {
    set i [ok wake_worst_$name [list meas::worst_index $vals]]
    near wake_worst_$name [expr {$i eq "" ? "x" : [lindex $vals $i]}] [lindex $vals $want] 0
}
foreach {name vals want} {max {0.3 0.9 0.6} 0.9 max_rev {0.6 0.9 0.3} 0.9 max_neg {-0.1 -0.7 0.05} 0.05} {
    set i [ok wake_worst_$name [list meas::worst_index $vals 1]]
    near wake_worst_$name [expr {$i eq "" ? "x" : [lindex $vals $i]}] $want 0
}
raises wake_worst_empty { meas::worst_index {} }
raises wake_worst_text { meas::worst_index {0.1 x} }

# ============================================================================================ synthetic runs
# One run of the bench's shape: samples every 10 ns from 0 to tstop; rails ramp 0 to 1.2 / 0.3 V over
# [tdel, tdel + 1 us]; EN follows the list states {t1 t2 level} with 10 ns edges (level 1 = 1.2 V), and
# crosses half of VDDB at the middle of each edge (t1 + 5 ns); in an on state I(VDDC) =
# lvl (1 - exp(-(t - t0)/tau)) + 5 nA, t0 the edge's middle (or t0 given), and I(VDDB) = 40 uA; in an off state
# I(VDDC) = 5 nA and I(VDDB) = ib (the state's own, A). states: {t1 t2 1 tau lvl} or {t1 t2 0 ib}.
# index of the state holding time t (the last one past the end, the first one before the start)
proc wk_state {states t} {
    set j 0
    foreach s $states {
        if {$t < [lindex $s 1]} { return $j }
        incr j
    }
    expr {[llength $states] - 1}
}
proc wk_run {path states tstop {tdel 0.0} {t0s {}}} {
    set rows {}
    set n [expr {round($tstop/1e-8)}]
    set k0 0
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k*1e-8}]
        set u [expr {$t < $tdel ? 0.0 : ($t < $tdel + 1e-6 ? ($t - $tdel)/1e-6 : 1.0)}]
        set vb [expr {1.2*$u}]; set vc [expr {0.3*$u}]
        # EN: a 10 ns edge from each state's start (the first state has none); the currents change state at
        # the edge's middle, where EN crosses half of VDDB
        set j [wk_state $states $t]
        lassign [lindex $states $j] t1 t2 lvl
        set e [expr {$lvl ? 1.2 : 0.0}]
        if {$j > 0 && $t < $t1 + 1e-8} {
            set prev [expr {[lindex $states $j-1 2] ? 1.2 : 0.0}]
            set e [expr {$prev + ($e - $prev)*($t - $t1)/1e-8}]
        }
        set j [wk_state $states [expr {$t - 5e-9}]]
        set st [lindex $states $j]
        lassign $st t1 t2 lvl
        if {$lvl} {
            lassign $st t1 t2 lvl tau lv
            set tz [expr {[llength $t0s] > $j && [lindex $t0s $j] ne "-" ? [lindex $t0s $j] : $t1 + 5e-9}]
            set ic [expr {$t < $tz ? 5e-9 : $lv*(1.0 - exp(-($t - $tz)/$tau)) + 5e-9}]
            set ib 40e-6
        } else {
            lassign $st t1 t2 lvl ib
            set ic 5e-9
        }
        lappend rows [list $t $vb $ib $vc $ic $e]
    }
    wtable $path {time vddb ibias vddc icore en} $rows
}
# the reference: EN high, I(VDDC) = lvl (1 - exp(-t/0.1 us)) + 5 nA from t = 0, 26 us
proc wk_ref {path lvl {en 1.2}} {
    set rows {}
    for {set k 0} {$k <= 2600} {incr k} {
        set t [expr {$k*1e-8}]
        set u [expr {$t < 1e-6 ? $t/1e-6 : 1.0}]
        lappend rows [list $t [expr {1.2*$u}] 40e-6 [expr {0.3*$u}] [expr {$lvl*(1.0 - exp(-$t/1e-7)) + 5e-9}] [expr {$en*$u}]]
    }
    wtable $path {time vddb ibias vddc icore en} $rows
}
# the default schedule: off 0-11 us, then on 10 us / off 10 us three times; taus and levels of the three wakes,
# the standby of the four off states
proc wk_fixture {d taus lvls ibs} {
    wkv [file join $d wake_par.txt] tramp 1e-6 tend 1e-6
    set st [list [list 0.0 11e-6 0 [lindex $ibs 0]]]
    foreach k {0 1 2} {
        set a [expr {11e-6 + 20e-6*$k}]
        lappend st [list $a [expr {$a + 10e-6}] 1 [lindex $taus $k] [lindex $lvls $k]]
        lappend st [list [expr {$a + 10e-6}] [expr {$a + 20e-6}] 0 [lindex $ibs $k+1]]
    }
    wk_run [file join $d wake_tran.txt] $st 71e-6
    wk_ref [file join $d wake_ref.txt] 168e-6
}
set ln20 [expr {log(20.0)}]
# taus 0.1 / 0.3 / 0.2 us: wakes 0.2996 / 0.8987 / 0.5992 us, the worst the middle one; levels +0.4 %, 0,
# -0.7 % of 168 uA: the worst -0.7 % (signed); standby 20, 20, 40, 20 nA on VDDB + 5 nA on VDDC: the worst 0.045 uA
set d [newdir wake_known]
wk_fixture $d {1e-7 3e-7 2e-7} [list [expr {168e-6*1.004}] 168e-6 [expr {168e-6*0.993}]] {20e-9 20e-9 40e-9 20e-9}
lassign [runpost wake $d] rc f
near wake_known_us [fig $f wake_us] [expr {0.3*$ln20}] 0.005
near wake_known_c1 [fig $f wake_c1_us] [expr {0.1*$ln20}] 0.005
near wake_known_c3 [fig $f wake_c3_us] [expr {0.2*$ln20}] 0.005
near wake_known_level [fig $f wake_level_err_pct] -0.7 0.002
near wake_known_level_c1 [fig $f wake_c1_level_err_pct] 0.4 0.002
near wake_known_standby [fig $f standby_ua] 0.045 1e-5
near wake_known_standby_vddb [fig $f standby_vddb_ua] 0.040 1e-5
near wake_known_standby_vddc [fig $f standby_vddc_ua] 0.005 1e-6
near wake_known_standby_s1 [fig $f standby_s1_ua] 0.025 1e-5
near wake_known_ref [fig $f ref_icore_ua] 168.005 1e-3
if {$rc == 0} { pass wake_known_rc } else { fail wake_known_rc "exit $rc" }
# the same in the other order: the worst wake first, the worst level positive and last, the worst standby first
set d [newdir wake_known_rev]
wk_fixture $d {3e-7 1e-7 2e-7} [list 168e-6 [expr {168e-6*0.996}] [expr {168e-6*1.007}]] {40e-9 20e-9 20e-9 20e-9}
lassign [runpost wake $d] rc f
near wake_rev_us [fig $f wake_us] [expr {0.3*$ln20}] 0.005
near wake_rev_level [fig $f wake_level_err_pct] 0.7 0.002
near wake_rev_standby [fig $f standby_ua] 0.045 1e-5
if {$rc == 0} { pass wake_rev_rc } else { fail wake_rev_rc "exit $rc" }
# a falling standby current is read as it stands (an upper bound); a rising one is not settled: nothing printed
set d [newdir wake_standby_rising]
wk_fixture $d {1e-7 1e-7 1e-7} [list 168e-6 168e-6 168e-6] {20e-9 20e-9 20e-9 20e-9}
set fh [open [file join $d wake_tran.txt] r]; set lines [split [string trim [read $fh]] \n]; close $fh
set out [list [lindex $lines 0]]
foreach l [lrange $lines 1 end] {
    set x [regexp -all -inline {\S+} $l]
    set t [lindex $x 0]
    # the last off state (61-71 us): VDDB from 20 nA rising 10 nA/us
    if {$t > 61.1e-6} { lset x 2 [format %.10e [expr {20e-9 + 10e-9*($t - 61e-6)/1e-6}]] }
    lappend out [join $x "  "]
}
set fh [open [file join $d wake_tran.txt] w]; puts $fh [join $out \n]; close $fh
lassign [runpost wake $d] rc f
absent wake_standby_rising_nothing $f standby_ua wake_us wake_level_err_pct
if {$rc != 0} { pass wake_standby_rising_rc } else { fail wake_standby_rising_rc "exit 0" }
# a dead wake (the second on state ends at 50 uA) and a dead reference: nothing at all, and a line that says
# why; exit 0 (a dead bias is a measured result that signoff must judge: its rows fail as unmeasured)
proc wk_dead {name d} {
    set rc [catch {exec tclsh $::post wake $d 2>@1} out]
    set there [regexp -all -inline {(?n)^\s*\w+\s*=} $out]
    if {$there eq ""} { pass ${name}_nothing } else { fail ${name}_nothing "printed $there" }
    if {$rc == 0 && [string match "*dead bias*" $out]} { pass ${name}_rc } else { fail ${name}_rc "exit $rc: $out" }
}
set d [newdir wake_dead]
wk_fixture $d {1e-7 1e-7 1e-7} [list 168e-6 50e-6 168e-6] {20e-9 20e-9 20e-9 20e-9}
wk_dead wake_dead $d
set d [newdir wake_dead_ref]
wk_fixture $d {1e-7 1e-7 1e-7} [list 168e-6 168e-6 168e-6] {20e-9 20e-9 20e-9 20e-9}
wk_ref [file join $d wake_ref.txt] 30e-6
wk_dead wake_dead_ref $d
# a late wake: the loop lifts 5 us after the second edge: wake_us reads it (5 us + tau ln 20)
set d [newdir wake_late]
wk_fixture $d {1e-7 1e-7 1e-7} [list 168e-6 168e-6 168e-6] {20e-9 20e-9 20e-9 20e-9}
wkv [file join $d wake_par.txt] tramp 1e-6 tend 1e-6
set st [list [list 0.0 11e-6 0 20e-9]]
foreach k {0 1 2} {
    set a [expr {11e-6 + 20e-6*$k}]
    lappend st [list $a [expr {$a + 10e-6}] 1 1e-7 168e-6] [list [expr {$a + 10e-6}] [expr {$a + 20e-6}] 0 20e-9]
}
wk_run [file join $d wake_tran.txt] $st 71e-6 0.0 {- - - 36.005e-6}
lassign [runpost wake $d] rc f
near wake_late_us [fig $f wake_us] [expr {5.0 + 0.1*$ln20}] 0.005
near wake_late_c2 [fig $f wake_c2_us] [expr {5.0 + 0.1*$ln20}] 0.005
# EN high before the rails (en_abs = 1): rails from 10 us, tend 11 us; EN high from 0 to 21 us, then off 10 us,
# on 10 us, three times; the first on state counts from tend: I(VDDC) rises from 11 us with tau 0.3 us
set d [newdir wake_en_first]
wkv [file join $d wake_par.txt] tramp 1e-6 tend 11e-6
set st [list [list 0.0 21e-6 1 3e-7 168e-6]]
foreach k {0 1 2} {
    set a [expr {21e-6 + 20e-6*$k}]
    lappend st [list $a [expr {$a + 10e-6}] 0 20e-9] [list [expr {$a + 10e-6}] [expr {$a + 20e-6}] 1 1e-7 168e-6]
}
wk_run [file join $d wake_tran.txt] $st 81e-6 10e-6 {11e-6}
set rows {}
for {set k 0} {$k <= 3600} {incr k} {
    set t [expr {$k*1e-8}]
    set u [expr {$t < 10e-6 ? 0.0 : ($t < 11e-6 ? ($t - 10e-6)/1e-6 : 1.0)}]
    lappend rows [list $t [expr {1.2*$u}] 40e-6 [expr {0.3*$u}] [expr {$t < 11e-6 ? 0.0 : 168e-6*(1.0 - exp(-($t - 11e-6)/1e-7))}] 1.2]
}
wtable [file join $d wake_ref.txt] {time vddb ibias vddc icore en} $rows
lassign [runpost wake $d] rc f
near wake_en_first_us [fig $f wake_us] [expr {0.3*$ln20}] 0.005
near wake_en_first_c1 [fig $f wake_c1_us] [expr {0.3*$ln20}] 0.005
near wake_en_first_c2 [fig $f wake_c2_us] [expr {0.1*$ln20}] 0.005
near wake_en_first_standby [fig $f standby_ua] 0.025 1e-5
if {$rc == 0} { pass wake_en_first_rc } else { fail wake_en_first_rc "exit $rc" }
# the same with tend at the first ramp's end (1 us): the rails are not up there, nothing printed
wkv [file join $d wake_par.txt] tramp 1e-6 tend 1e-6
lassign [runpost wake $d] rc f
absent wake_en_first_wrong_tend $f standby_ua wake_us wake_level_err_pct
# EN following VDDB from t = 0 (en = 1, en_on = 0): EN reads low until VDDB crosses half its final value (0.5 us
# here), which is the ramp, not an off state; then on to 11 us (the start-up, counted from tend = 1 us, tau
# 0.2 us), off 10 us and on 10 us three times; the three off states draw 20, 60 and 20 nA on VDDB
set d [newdir wake_en_follows]
wkv [file join $d wake_par.txt] tramp 1e-6 tend 1e-6
set st [list [list 0.0 0.5e-6 0 1e-6] [list 0.5e-6 11e-6 1 2e-7 168e-6]]
foreach k {0 1 2} ib {20e-9 60e-9 20e-9} {
    set a [expr {11e-6 + 20e-6*$k}]
    lappend st [list $a [expr {$a + 10e-6}] 0 $ib] [list [expr {$a + 10e-6}] [expr {$a + 20e-6}] 1 1e-7 168e-6]
}
wk_run [file join $d wake_tran.txt] $st 71e-6 0.0 {- 1e-6}
wk_ref [file join $d wake_ref.txt] 168e-6
lassign [runpost wake $d] rc f
near wake_en_follows_us [fig $f wake_us] [expr {0.2*$ln20}] 0.005
near wake_en_follows_c2 [fig $f wake_c2_us] [expr {0.1*$ln20}] 0.005
near wake_en_follows_standby [fig $f standby_ua] 0.065 1e-5
near wake_en_follows_s1 [fig $f standby_s1_ua] 0.025 1e-5
if {$rc == 0} { pass wake_en_follows_rc } else { fail wake_en_follows_rc "exit $rc" }
# a reference whose EN is low after the ramp (not tied high): nothing
set d [newdir wake_ref_en_low]
wk_fixture $d {1e-7 1e-7 1e-7} [list 168e-6 168e-6 168e-6] {20e-9 20e-9 20e-9 20e-9}
wk_ref [file join $d wake_ref.txt] 168e-6 0.0
lassign [runpost wake $d] rc f
absent wake_ref_en_low_nothing $f standby_ua wake_us wake_level_err_pct
# only two on states (the run cut at 51 us): nothing
set d [newdir wake_two_cycles]
wk_fixture $d {1e-7 1e-7 1e-7} [list 168e-6 168e-6 168e-6] {20e-9 20e-9 20e-9 20e-9}
set fh [open [file join $d wake_tran.txt] r]; set lines [split [string trim [read $fh]] \n]; close $fh
set fh [open [file join $d wake_tran.txt] w]; puts $fh [join [lrange $lines 0 5100] \n]; close $fh
lassign [runpost wake $d] rc f
absent wake_two_cycles_nothing $f standby_ua wake_us wake_level_err_pct
if {$rc != 0} { pass wake_two_cycles_rc } else { fail wake_two_cycles_rc "exit 0" }
# an on state too short for the settling check (2 us): nothing
set d [newdir wake_short_on]
wkv [file join $d wake_par.txt] tramp 1e-6 tend 1e-6
set st [list [list 0.0 11e-6 0 20e-9]]
foreach k {0 1 2} {
    set a [expr {11e-6 + 12e-6*$k}]
    lappend st [list $a [expr {$a + 2e-6}] 1 1e-7 168e-6] [list [expr {$a + 2e-6}] [expr {$a + 12e-6}] 0 20e-9]
}
wk_run [file join $d wake_tran.txt] $st 47e-6
wk_ref [file join $d wake_ref.txt] 168e-6
lassign [runpost wake $d] rc f
absent wake_short_on_nothing $f wake_us wake_level_err_pct standby_ua
# missing and garbled inputs: nothing printed, a failed exit
foreach {name what} {missing_ref ref missing_tran tran missing_par par garbled_ref garbled header_tran header} {
    set d [newdir wake_$name]
    wk_fixture $d {1e-7 1e-7 1e-7} [list 168e-6 168e-6 168e-6] {20e-9 20e-9 20e-9 20e-9}
    switch $what {
        ref { file delete [file join $d wake_ref.txt] }
        tran { file delete [file join $d wake_tran.txt] }
        par { file delete [file join $d wake_par.txt] }
        garbled { set fh [open [file join $d wake_ref.txt] a]; puts $fh "2.7e-05 1.2 nan 0.3 1.68e-4 1.2"; close $fh }
        header {
            set fh [open [file join $d wake_tran.txt] r]; set txt [read $fh]; close $fh
            set fh [open [file join $d wake_tran.txt] w]; puts -nonewline $fh [string map {icore icorx} $txt]; close $fh
        }
    }
    lassign [runpost wake $d] rc f
    absent wake_${name}_nothing $f standby_ua wake_us wake_level_err_pct
    if {$rc != 0} { pass wake_${name}_rc } else { fail wake_${name}_rc "exit 0" }
}
# the final value is read 1 % of the state before its end: a 10 % step in the last 0.05 us of a 10 us state
# (the next edge's charge) is not its level, nor does it count as leaving the band
set tg {}; set yg {}
for {set k 0} {$k <= 2000} {incr k} { set x [expr {$k*1e-8}]; lappend tg $x; lappend yg [expr {$x < 1e-6 ? 0.0 : ($x > 10.95e-6 ? 1.1e-4 : 1e-4)}] }
set r [ok wake_guard { meas::wake_time $tg $yg 1e-6 11e-6 }]
if {$r ne ""} {
    near wake_guard_final [dict get $r final] 1e-4 1e-12
    near wake_guard_time [dict get $r wake] 0.0 1e-12
}
raises wake_time_empty { meas::wake_time {0 1 2} {0 1 1} 2 1 }
raises wake_standby_frac { meas::standby {0 1 2 3} {0 0 0 0} {0 0 0 0} 0 3 0.7 }

# ============================================================================================ the deck itself
# benches/wake.spice on the stand-in through ngspice: its schedule, its reference run (alterparam, reset) and
# its wrdata, read by post.tcl wake
set d [newdir wake_standin]
set fh [open [file join $here cases wake_standin.spice] r]; set head [read $fh]; close $fh
set fh [open [file join $root benches wake.spice] r]; set bench [split [read $fh] \n]; close $fh
set body [lmap l [lrange $bench 1 end] { expr {[string match {.include*thaboost.spice} $l] || [string match {.include*passives.spice} $l] ? [continue] : $l} }]
file copy -force [file join $root benches drive.spice] [file join $d drive.spice]
set fh [open [file join $d wake_standin.spice] w]; puts $fh $head; puts $fh [join $body \n]; close $fh
set cwd [pwd]; cd $d
set rc [catch {exec ngspice -b wake_standin.spice > ng.log 2>@1} msg]
cd $cwd
if {$rc} { fail wake_standin "ngspice failed: $msg (see [file join $d ng.log])" } else {
    lassign [runpost wake $d] rc f
    # within 0.01 us: the deck's 20 ns largest step and the stand-in's comparator, which switches at the first
    # time point past EN's crossing, add a few ns (0.603-0.606 us read); a factor of 2 in tau reads 0.30 or 1.20
    near wake_standin_us [fig $f wake_us] [expr {0.2*$ln20}] 0.01
    near wake_standin_standby [fig $f standby_ua] 0.035 2e-4
    near wake_standin_level [fig $f wake_level_err_pct] 0.6463 0.002
    near wake_standin_level_c1 [fig $f wake_c1_level_err_pct] 0.0479 0.002
    near wake_standin_ref [fig $f ref_icore_ua] [expr {168*1.0026}] 0.01
    if {$rc == 0} { pass wake_standin_rc } else { fail wake_standin_rc "exit $rc" }
}
