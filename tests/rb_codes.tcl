# thaboost tests of the trim-code measurement (benches/lib/rb_codes.tcl). Sourced by tests/run.tcl: it uses
# run.tcl's pass, fail, near, raises, ok, newdir, wkv, fig and absent.
# Known answers: R_B tables written as the deck writes them, then the bench's own deck on a stand-in through
# ngspice (tests/cases/rb_standin.spice).

set rbpost [file join $root benches lib rb_codes.tcl]
set rbcodes_noexec 1
source $rbpost
unset rbcodes_noexec
proc runrb {dir} {
    set rc 0
    if {[catch {exec tclsh $::rbpost $dir 2>@1} out opts]} { set rc 1 }
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set figs $k $v }
    }
    list $rc $figs $out
}
# rb_codes.txt from a list of 16 resistances (ohm)
proc rb_fixture {d rb} {
    set kv [list inr 8e-06]
    set k 0
    foreach r $rb { lappend kv rb$k $r; incr k }
    wkv [file join $d rb_codes.txt] {*}$kv
}

# ============================================================================================ known answers
# equal steps of 3 %: R_B = 10 kohm / 1.03^K; a factor 2 or a sign in any figure is far outside the tolerances
set rb {}
for {set k 0} {$k < 16} {incr k} { lappend rb [expr {1e4/pow(1.03, $k)}] }
set d [newdir rb_geometric]
rb_fixture $d $rb
lassign [runrb $d] rc f
near rb_geo_r8 [fig $f rb8_kohm] [expr {10.0/pow(1.03, 8)}] 1e-5
near rb_geo_step_max [fig $f step_max_pct] 3.0 1e-6
near rb_geo_step_min [fig $f step_min_pct] 3.0 1e-6
near rb_geo_lo [fig $f lo_pct] [expr {100.0*(pow(1.03, -8) - 1)}] 1e-3
near rb_geo_hi [fig $f hi_pct] [expr {100.0*(pow(1.03, 7) - 1)}] 1e-3
if {$rc == 0} { pass rb_geo_rc } else { fail rb_geo_rc "exit $rc" }

# unequal steps in both orders: 5 % first and 1 % last, then 1 % first and 5 % last (2.5 % elsewhere)
foreach {name first last} {rb_order_big_first 5.0 1.0 rb_order_big_last 1.0 5.0} {
    set rb [list 1e4]
    for {set k 0} {$k < 15} {incr k} {
        set s [expr {$k == 0 ? $first : ($k == 14 ? $last : 2.5)}]
        lappend rb [expr {[lindex $rb end]/(1 + $s/100.0)}]
    }
    set d [newdir $name]
    rb_fixture $d $rb
    lassign [runrb $d] rc f
    near ${name}_max [fig $f step_max_pct] 5.0 1e-6
    near ${name}_min [fig $f step_min_pct] 1.0 1e-6
}
# gm falling at one code (R_B rising from code 6 to 7): the smallest step is that negative one
set rb {}
for {set k 0} {$k < 16} {incr k} { lappend rb [expr {1e4 - 200*$k + ($k >= 7 ? 400 : 0)}] }
set d [newdir rb_falling]
rb_fixture $d $rb
lassign [runrb $d] rc f
near rb_falling_min [fig $f step_min_pct] [expr {100.0*(8800.0/9000.0 - 1)}] 1e-3

# ============================================================================================ refused inputs
# no file, a garbled line, a code missing or given twice, an unexpected key, a resistance that is not positive,
# no forced current: no figure and a non-zero exit
set good {}
for {set k 0} {$k < 16} {incr k} { lappend good [expr {1e4 - 200*$k}] }
set d [newdir rb_missing]
lassign [runrb $d] rc f
absent rb_missing_nothing $f rb8_kohm step_max_pct step_min_pct lo_pct hi_pct
if {$rc != 0} { pass rb_missing_rc } else { fail rb_missing_rc "exit 0" }
foreach {name rows} [list \
    garbled [lreplace $good 3 3 "1.2e4 ohm"] \
    text    [lreplace $good 5 5 lots] \
    nan     [lreplace $good 9 9 nan]] {
    set d [newdir rb_$name]
    rb_fixture $d $rows
    lassign [runrb $d] rc f
    absent rb_${name}_nothing $f rb8_kohm step_max_pct step_min_pct lo_pct hi_pct
    if {$rc != 0} { pass rb_${name}_rc } else { fail rb_${name}_rc "exit 0" }
}
set d [newdir rb_extra]
rb_fixture $d $good
set fh [open [file join $d rb_codes.txt] a]; puts $fh "rb16 6800"; close $fh
lassign [runrb $d] rc f
absent rb_extra_nothing $f rb8_kohm step_max_pct
if {$rc != 0} { pass rb_extra_rc } else { fail rb_extra_rc "exit 0" }
set d [newdir rb_short]
wkv [file join $d rb_codes.txt] inr 8e-06 {*}[concat {*}[lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} { list rb$k [expr {1e4 - 200*$k}] }]]
lassign [runrb $d] rc f
absent rb_short_nothing $f rb8_kohm step_max_pct step_min_pct lo_pct hi_pct
if {$rc != 0} { pass rb_short_rc } else { fail rb_short_rc "exit 0" }
set d [newdir rb_twice]
rb_fixture $d $good
set fh [open [file join $d rb_codes.txt] a]; puts $fh "rb15 7000"; close $fh
lassign [runrb $d] rc f
absent rb_twice_nothing $f rb8_kohm step_max_pct
if {$rc != 0} { pass rb_twice_rc } else { fail rb_twice_rc "exit 0" }
set d [newdir rb_zero]
rb_fixture $d [lreplace $good 4 4 0]
lassign [runrb $d] rc f
absent rb_zero_nothing $f rb8_kohm step_max_pct step_min_pct
if {$rc != 0} { pass rb_zero_rc } else { fail rb_zero_rc "exit 0" }
set d [newdir rb_noinr]
wkv [file join $d rb_codes.txt] {*}[concat {*}[lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { list rb$k [expr {1e4 - 200*$k}] }]]
lassign [runrb $d] rc f
absent rb_noinr_nothing $f rb8_kohm step_max_pct
if {$rc != 0} { pass rb_noinr_rc } else { fail rb_noinr_rc "exit 0" }
raises rb_figures_15 { rbcodes::figures [lrange $good 0 14] }

# ============================================================================================ the deck itself
# benches/rb_codes.spice on the stand-in through ngspice: its code loop (bits decoded from K) and its echo lines
set d [newdir rb_standin]
set fh [open [file join $here cases rb_standin.spice] r]; set head [read $fh]; close $fh
set fh [open [file join $root benches rb_codes.spice] r]; set bench [lrange [split [read $fh] \n] 1 end]; close $fh
set fh [open [file join $d rb_standin.spice] w]; puts $fh $head; puts $fh [join $bench \n]; close $fh
set cwd [pwd]; cd $d
set rc [catch {exec ngspice -b rb_standin.spice > ng.log 2>@1} msg]
cd $cwd
if {$rc} { fail rb_standin "ngspice failed: $msg (see [file join $d ng.log])" } else {
    lassign [runrb $d] rc f
    near rb_standin_r8 [fig $f rb8_kohm] 8.4 1e-4
    near rb_standin_step_max [fig $f step_max_pct] [expr {100*200/7000.0}] 1e-3
    near rb_standin_step_min [fig $f step_min_pct] [expr {100*200/9800.0}] 1e-3
    near rb_standin_lo [fig $f lo_pct] -16.0 1e-3
    near rb_standin_hi [fig $f hi_pct] 20.0 1e-3
    if {$rc == 0} { pass rb_standin_rc } else { fail rb_standin_rc "exit $rc" }
}
