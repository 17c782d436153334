# thaboost tests of the project's own measurements: tclsh tests/run.tcl
# Known answers fed to benches/lib/measure.tcl, benches/lib/post.tcl, benches/lib/core_f0.tcl and
# benches/lib/feed.tcl: synthetic signals, and small ngspice decks in tests/cases/ on known circuits (no kit
# needed). Then the rf and stab benches through `signoff sim` at tt, with a live bias (must print) and a dead
# one (VDDB at 0: must print nothing, and say why); these need the cells built (make netlist) and fail without
# them.
# Ends with one line "N passed, N failed"; exits 1 on a failure not listed in tests/misses.txt.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set post [file join $root benches lib post.tcl]
# post.tcl's procs without its main part, for tests that call one proc
set bench test
source $post
source [file join $root benches lib measure.tcl]

set npass 0
set nfail 0
set failed_names {}

proc pass {name} { incr ::npass; puts "pass  $name" }
proc fail {name msg} { incr ::nfail; lappend ::failed_names $name; puts "FAIL  $name: $msg" }

# a value within tol (absolute) of want
proc near {name got want tol} {
    if {![meas::finite $got]} { fail $name "got '$got'"; return }
    if {abs($got - $want) <= $tol} { pass $name } else { fail $name "got $got, want $want +- $tol" }
}
# script must raise an error
proc raises {name script} {
    if {[catch {uplevel 1 $script} msg]} { pass $name } else { fail $name "no error (returned '$msg')" }
}
# script must succeed; returns its result
proc ok {name script} {
    if {[catch {uplevel 1 $script} msg]} { fail $name $msg; return "" }
    return $msg
}

# scratch folder for this run
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thaboost-tests-[pid]]
file delete -force $tmp
file mkdir $tmp
proc newdir {name} {
    set d [file join $::tmp $name]
    file mkdir $d
    set fh [open [file join $d .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
    return $d
}

# run post.tcl BENCH in dir: returns {rc figures-dict}
proc runpost {bench dir} {
    set rc 0
    if {[catch {exec tclsh $::post $bench $dir 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc]} { set rc 99 }
    }
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set figs $k $v }
    }
    list $rc $figs
}

# copy a case deck into dir (extra lines after its title) and run ngspice there
proc runcase {case dir {extra {}}} {
    set fh [open [file join $::here cases $case.spice] r]; set lines [split [read $fh] \n]; close $fh
    set fh [open [file join $dir $case.spice] w]
    puts $fh [lindex $lines 0]
    foreach l $extra { puts $fh $l }
    puts -nonewline $fh [join [lrange $lines 1 end] \n]
    close $fh
    set cwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b $case.spice > ng.log 2>@1} msg]
    cd $cwd
    if {$rc} { error "ngspice failed on $case: $msg (see [file join $dir ng.log])" }
}

# write a wrdata-like table: names (header) and rows
proc wtable {path names rows} {
    set fh [open $path w]
    puts $fh [join $names "  "]
    foreach r $rows { puts $fh [join [lmap x $r {format %.10e $x}] "  "] }
    close $fh
}
proc wkv {path args} {
    set fh [open $path w]
    foreach {k v} $args { puts $fh "$k $v" }
    close $fh
}
proc fig {figs name} { if {[dict exists $figs $name]} { dict get $figs $name } else { return "" } }
proc absent {name figs args} {
    set there {}
    foreach a $args { if {[dict exists $figs $a]} { lappend there $a } }
    if {$there eq ""} { pass $name } else { fail $name "printed [join $there ,]" }
}

# ============================================================================================ input readers
set d [newdir readers]
raises table_missing { meas::table [file join $d none.txt] {time a} }
wtable [file join $d t.txt] {time a} {{0 1} {1 2}}
raises table_header { meas::table [file join $d t.txt] {time b} }
set fh [open [file join $d g.txt] w]; puts $fh "time a\n0 1\n1 nan\n"; close $fh
raises table_nan { meas::table [file join $d g.txt] {time a} }
set fh [open [file join $d s.txt] w]; puts $fh "time a\n0 1\n1\n"; close $fh
raises table_short_row { meas::table [file join $d s.txt] {time a} }
set fh [open [file join $d x.txt] w]; puts $fh "time a\n0 1\n1 1.5e-3x\n"; close $fh
raises table_text { meas::table [file join $d x.txt] {time a} }
raises table_too_few_rows { meas::table [file join $d t.txt] {time a} 5 }
wkv [file join $d k.txt] icore 1.7e-4
near keyval_ok [dict get [meas::keyval [file join $d k.txt] icore] icore] 1.7e-4 1e-12
raises keyval_missing_key { meas::keyval [file join $d k.txt] tramp }
wkv [file join $d k2.txt] icore nan
raises keyval_nan { meas::keyval [file join $d k2.txt] icore }
raises emit_nan { meas::emit x nan }

# ============================================================================================ K, mu, Delta
# 3 dB matched pad: S11 = S22 = 0, S21 = S12 = a
set a 0.7079458
set pad [meas::stability {1e9} {{0 0}} [list [list $a 0]] [list [list $a 0]] {{0 0}}]
near k_pad [dict get $pad kmin] [expr {(1 + $a**4)/(2*$a**2)}] 1e-9
near mu_pad [dict get $pad mu_min] [expr {1/$a**2}] 1e-9
near delta_pad [dict get $pad delta_max] [expr {$a**2}] 1e-9
# potentially unstable: S11 = S22 = 0.5, S12 = 0.1, S21 = 5: K 0.5625, mu 2/3, |Delta| 0.25
set un [meas::stability {2e9} {{0.5 0}} {{0.1 0}} {{5 0}} {{0.5 0}}]
near k_unstable [dict get $un kmin] 0.5625 1e-12
near mu_unstable [dict get $un mu_min] [expr {2.0/3}] 1e-12
near delta_unstable [dict get $un delta_max] 0.25 1e-12
# the same with phases (S21 = 5 j, S12 = 0.1 j: S12 S21 = -0.5, Delta = 0.75): K = 1.0625, catches a sign slip
set ph [meas::stability {2e9} {{0.5 0}} {{0 0.1}} {{0 5}} {{0.5 0}}]
near k_phase [dict get $ph kmin] [expr {(1 - 0.25 - 0.25 + 0.5625)/1.0}] 1e-12
near delta_phase [dict get $ph delta_max] 0.75 1e-12
# the worst is picked in both orders, with its frequency
set s1 [list [list 0 0] [list 0.5 0]]; set s12 [list [list $a 0] [list 0.1 0]]
set s21 [list [list $a 0] [list 5 0]]; set s2 [list [list 0 0] [list 0.5 0]]
set w1 [meas::stability {1e9 2e9} $s1 $s12 $s21 $s2]
set w2 [meas::stability {2e9 1e9} [lreverse $s1] [lreverse $s12] [lreverse $s21] [lreverse $s2]]
near kmin_order1 [dict get $w1 kmin] 0.5625 1e-12
near kmin_order2 [dict get $w2 kmin] 0.5625 1e-12
near fkmin_order1 [dict get $w1 f_kmin] 2e9 0
near fkmin_order2 [dict get $w2 f_kmin] 2e9 0
near mumin_order1 [dict get $w1 mu_min] [expr {2.0/3}] 1e-9
near mumin_order2 [dict get $w2 mu_min] [expr {2.0/3}] 1e-9
near dmax_order1 [dict get $w1 delta_max] 0.50118 1e-3
near dmax_order2 [dict get $w2 delta_max] 0.50118 1e-3
# the curves (the datasheet's K and mu plot): each point's own K, mu and |Delta|, in the sweep's order, "" for
# a unilateral point's K
set cv [meas::stability_curves {1e9 2e9 3e9} [concat $s1 {{0 0}}] [concat $s12 {{0 0}}] [concat $s21 {{1 0}}] [concat $s2 {{0 0}}]]
near curve_k0 [lindex [dict get $cv k] 0] [expr {(1 + $a**4)/(2*$a**2)}] 1e-9
near curve_k1 [lindex [dict get $cv k] 1] 0.5625 1e-12
if {[lindex [dict get $cv k] 2] eq ""} { pass curve_k_unilateral } else { fail curve_k_unilateral "got '[lindex [dict get $cv k] 2]'" }
near curve_mu0 [lindex [dict get $cv mu] 0] [expr {1/$a**2}] 1e-9
near curve_mu1 [lindex [dict get $cv mu] 1] [expr {2.0/3}] 1e-12
near curve_delta0 [lindex [dict get $cv delta] 0] [expr {$a**2}] 1e-9
near curve_delta1 [lindex [dict get $cv delta] 1] 0.25 1e-12
raises curve_unequal { meas::stability_curves {1e9 2e9} {{0 0}} {{0 0}} {{1 0}} {{0 0}} }
# how far up K holds: known falls in both orders of the neighbouring values, a skipped unilateral point, the
# sweep's end when it never falls, and bad inputs
near kholds_fall [meas::k_holds_to {1 2 3 4} {1.5 1.2 0.9 1.1} 1.0] 2 0
near kholds_fall_rev [meas::k_holds_to {1 2 3 4} {1.2 1.5 1.1 0.9} 1.0] 3 0
near kholds_skip [meas::k_holds_to {1 2 3 4} {1.5 {} 1.2 0.5} 1.0] 3 0
near kholds_never [meas::k_holds_to {1 2 3} {1.5 1.2 1.0} 1.0] 3 0
raises kholds_first { meas::k_holds_to {1 2} {0.9 1.5} 1.0 }
raises kholds_unequal { meas::k_holds_to {1 2} {1.5} 1.0 }
raises kholds_empty { meas::k_holds_to {} {} 1.0 }
raises kholds_text { meas::k_holds_to {1 2} {1.5 x} 1.0 }
raises kholds_undefined { meas::k_holds_to {1 2} {{} {}} 1.0 }
raises stab_unilateral { meas::stability {1e9} {{0 0}} {{0 0}} {{1 0}} {{0 0}} }
raises stab_unequal { meas::stability {1e9 2e9} {{0 0}} {{0 0}} {{1 0}} {{0 0}} }
raises stab_empty { meas::stability {} {} {} {} {} }

# ngspice .sp on known two-ports, through post.tcl stab
set d [newdir stab_pad]
if {![catch {runcase stab_pad $d} msg]} {
    lassign [runpost stab $d] rc f
    near sp_pad_kmin [fig $f kmin] 1.24833 2e-3
    near sp_pad_mu [fig $f mu_min] 1.99537 2e-3
    near sp_pad_delta [fig $f delta_max] 0.50115 1e-3
    if {$rc == 0} { pass sp_pad_rc } else { fail sp_pad_rc "exit $rc" }
} else { fail sp_pad $msg }
set d [newdir stab_kless1]
if {![catch {runcase stab_kless1 $d} msg]} {
    lassign [runpost stab $d] rc f
    near sp_kless1_kmin [fig $f kmin] 0.5625 1e-4
    near sp_kless1_mu [fig $f mu_min] 0.666667 1e-4
    near sp_kless1_delta [fig $f delta_max] 0.25 1e-4
} else { fail sp_kless1 $msg }
set d [newdir stab_negr]
if {![catch {runcase stab_negr $d} msg]} {
    lassign [runpost stab $d] rc f
    absent sp_negr_no_kmin $f kmin f_kmin_ghz
    if {[fig $f delta_max] ne "" && [fig $f delta_max] > 1} { pass sp_negr_delta } else { fail sp_negr_delta "delta_max '[fig $f delta_max]'" }
    if {$rc != 0} { pass sp_negr_rc } else { fail sp_negr_rc "exit 0 without kmin" }
    # the same S-parameters with a dead bias: nothing at all
    wkv [file join $d stab_op.txt] icore 5e-6
    lassign [runpost stab $d] rc f
    absent sp_dead_nothing $f kmin mu_min delta_max f_kmin_ghz
} else { fail sp_negr $msg }
# a stab file with a garbled header prints nothing
set d [newdir stab_garbled]
wkv [file join $d stab_op.txt] icore 1e-4
wtable [file join $d stab_sp.txt] {frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1} {{1e9 0 0 0.7 0 0.7 0} {2e9 0 0 0.7 0 0.7 0} {3e9 0 0 0.7 0 0.7 0}}
lassign [runpost stab $d] rc f
absent stab_garbled_nothing $f kmin mu_min
if {$rc != 0} { pass stab_garbled_rc } else { fail stab_garbled_rc "exit 0" }
set d [newdir stab_missing]
wkv [file join $d stab_op.txt] icore 1e-4
lassign [runpost stab $d] rc f
absent stab_missing_nothing $f kmin mu_min
if {$rc != 0} { pass stab_missing_rc } else { fail stab_missing_rc "exit 0" }

# ============================================================================================ noise figure
# formula: a 50 ohm device at T read through a noiseless 50 ohm source: inoise^2 = 4 k T 50
foreach T {300.15 358.15} want {3.0856 3.4928} {
    set inz [expr {sqrt(4*1.380649e-23*$T*50)}]
    near nf_formula_$T [meas::nf_db $inz 50] $want 1e-3
}
raises nf_zero { meas::nf_db 0 50 }
raises nf_text { meas::nf_db abc 50 }
# ngspice .noise on the matched resistor, at 27 C and 85 C (design review DR-3)
foreach tc {27 85} want {3.09 3.49} exact {3.0856 3.4928} {
    set d [newdir nf_r50_$tc]
    if {[catch {runcase nf_r50 $d [list ".temp $tc"]} msg]} { fail nf_r50_$tc $msg; continue }
    lassign [runpost rf_nf $d] rc f
    near nf_r50_$tc [fig $f nf_db] $exact 0.005
}
set d [newdir nf_missing]
lassign [runpost rf_nf $d] rc f
absent nf_missing_nothing $f nf_db
# the ngspice sweep holds 61 points (the rf bench's grid), so the test reads a sweep, not a single point
if {[file readable [file join $::tmp nf_r50_27 rf_noise.txt]]} {
    set c [meas::table [file join $::tmp nf_r50_27 rf_noise.txt] {frequency inoise_spectrum}]
    near nf_r50_sweep_rows [llength [dict get $c 0]] 61 0
} else { fail nf_r50_sweep_rows "no rf_noise.txt from the nf_r50 case" }
# meas::at_point: the sample at the point itself, no interpolation; none there, or two, fails
near at_point_mid [meas::at_point {2.43e9 2.44e9 2.45e9} {1 2 7} 2.44e9] 2 0
near at_point_round [meas::at_point {2.43e9 2.4400000001e9 2.45e9} {1 2 7} 2.44e9] 2 0
raises at_point_missing { meas::at_point {2.435e9 2.445e9} {1 3} 2.44e9 }
raises at_point_twice { meas::at_point {2.44e9 2.44e9} {1 3} 2.44e9 }
raises at_point_unequal { meas::at_point {2.44e9 2.45e9} {1} 2.44e9 }
# rf_nf on a sweep whose input noise rises with frequency: nf_db is the 2.44 GHz sample's (1.3 nV/rtHz), not an
# interpolation or an end point; on a grid 5 MHz off (no 2.44 GHz sample) nothing is printed and the exit fails
proc nf_sweep {d off} {
    set rows {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {2.14e9 + $off + $k*1e7}]
        lappend rows [list $f [expr {1e-9*(1.0 + ($f - 2.14e9)/1e9)}]]
    }
    wtable [file join $d rf_noise.txt] {frequency inoise_spectrum} $rows
}
set d [newdir nf_sweep]
nf_sweep $d 0.0
lassign [runpost rf_nf $d] rc f
near nf_sweep_at_244 [fig $f nf_db] [meas::nf_db 1.3e-9 50] 1e-4
if {$rc == 0} { pass nf_sweep_rc } else { fail nf_sweep_rc "exit $rc" }
set d [newdir nf_sweep_off]
nf_sweep $d 5e6
lassign [runpost rf_nf $d] rc f
absent nf_sweep_off_nothing $f nf_db
if {$rc != 0} { pass nf_sweep_off_rc } else { fail nf_sweep_off_rc "exit 0" }

# ============================================================================================ rf figures
# synthetic network: H = v(OUT)/v(RFIN) = 5 / (1 + ((f - 2.5 GHz)/0.3 GHz)^2) (peak 2.5 GHz, 13.638 dB at
# 2.44 GHz), Zin = 50 + zoff + j 200 (f - fz)/1 GHz (S11 least at fz, by default 2.44 GHz; with zoff 0 it goes
# to -inf there, -10 dB edges at fz -+ 0.16667 GHz)
proc rf_fixture {d icore {zoff 0.0} {fz 2.44e9}} {
    wkv [file join $d rf_op.txt] icore $icore
    set rows {}
    for {set k 0} {$k <= 3000} {incr k} {
        set f [expr {1e9 + $k*1e6}]
        set vin [list 0.5 0.1]
        set h [expr {5.0/(1 + (($f - 2.5e9)/0.3e9)**2)}]
        set vo [list [expr {$h*0.5}] [expr {$h*0.1}]]
        set zin [list [expr {50.0 + $zoff}] [expr {200.0*($f - $fz)/1e9}]]
        set i [meas::cdiv $vin $zin]
        # the bench records the source's branch current: minus the current into RFIN
        lappend rows [list $f {*}$vo {*}$vin [expr {-[lindex $i 0]}] [expr {-[lindex $i 1]}]]
    }
    wtable [file join $d rf_ac.txt] {frequency v(out) v(out) v(rfin) v(rfin) i(vs) i(vs)} $rows
    wtable [file join $d rf_noise.txt] {frequency inoise_spectrum} [list [list 2.44e9 1.5e-9]]
    oob_fixture $d
}
# out-of-band sweep, 0.1-10 GHz in 10 MHz steps: gain in dB a floor of -20 dB with triangles (1 dB per 10 MHz
# flank) peaking at the given frequencies (GHz) and levels (dB): by default the band's 12 dB at 2.44 GHz, a lead
# bump of 2 dB at 0.7 GHz and -1 dB at 5 GHz, so gain_oob_db = 2 - 12 = -10 dB at 0.7 GHz
proc oob_gain {f peaks} {
    set g -20.0
    foreach {fp gp} $peaks { set g [expr {max($g, $gp - 100.0*abs($f/1e9 - $fp))}] }
    return $g
}
proc oob_fixture {d {peaks {2.44 12.0 0.7 2.0 5.0 -1.0}}} {
    set rows {}
    for {set k 0} {$k <= 990} {incr k} {
        set f [expr {1e8 + $k*1e7}]
        set h [expr {10**([oob_gain $f $peaks]/20.0)}]
        lappend rows [list $f [expr {$h*0.3}] [expr {-$h*0.4}] 0.3 -0.4]
    }
    # the deck's ratio v(out)/v(rfin) is h: v(rfin) = 0.3 - 0.4 j, v(out) = h (0.3 - 0.4 j)
    wtable [file join $d rf_oob.txt] {frequency v(out) v(out) v(rfin) v(rfin)} $rows
}
set d [newdir rf_live]
rf_fixture $d 1.68e-4 5.0
lassign [runpost rf $d] rc f
near rf_gain [fig $f gain_db] [expr {20*log10(5.0/(1 + (0.06/0.3)**2))}] 1e-4
# Zin = 55 ohm at 2.44 GHz: S11 = 5/105
near rf_s11 [fig $f s11_db] [expr {20*log10(5.0/105)}] 1e-3
near rf_f0 [fig $f f0_ghz] 2.5 1e-3
near rf_s11_min [fig $f s11_min_ghz] 2.44 1e-6
# edges with Zin = 55 + jX: |(5 + jX)/(105 + jX)|^2 = 0.1 -> X^2 = (0.1 105^2 - 25)/0.9
set xe [expr {sqrt((0.1*105**2 - 25)/0.9)/200.0}]
near rf_s11_lo [fig $f s11_lo_ghz] [expr {2.44 - $xe}] 2e-4
near rf_s11_hi [fig $f s11_hi_ghz] [expr {2.44 + $xe}] 2e-4
near rf_nf [fig $f nf_db] [expr {10*log10(1 + 1.5e-9**2/(4*1.380649e-23*290*50))}] 1e-4
near rf_oob [fig $f gain_oob_db] -10.0 1e-6
near rf_oob_f [fig $f f_oob_ghz] 0.7 1e-9
if {$rc == 0} { pass rf_live_rc } else { fail rf_live_rc "exit $rc" }
# dead bias: the same data with 50 uA on VDDC prints nothing
set d [newdir rf_dead]
rf_fixture $d 5.0e-5 5.0
lassign [runpost rf $d] rc f
absent rf_dead_nothing $f gain_db s11_db nf_db f0_ghz s11_lo_ghz s11_hi_ghz gain_oob_db f_oob_ghz
if {$rc != 0} { pass rf_dead_rc } else { fail rf_dead_rc "exit 0" }
# the chip's own bench (post ic): the band's figures alone, from the same files without noise or out-of-band
set d [newdir ic_live]
rf_fixture $d 1.68e-4 5.0
file delete [file join $d rf_noise.txt] [file join $d rf_oob.txt]
lassign [runpost ic $d] rc f
near ic_gain [fig $f gain_db] [expr {20*log10(5.0/(1 + (0.06/0.3)**2))}] 1e-4
near ic_s11 [fig $f s11_db] [expr {20*log10(5.0/105)}] 1e-3
absent ic_no_nf $f nf_db gain_oob_db
if {$rc == 0} { pass ic_live_rc } else { fail ic_live_rc "exit $rc" }
set d [newdir ic_dead]
rf_fixture $d 5.0e-5 5.0
lassign [runpost ic $d] rc f
absent ic_dead_nothing $f gain_db s11_db f0_ghz
if {$rc != 0} { pass ic_dead_rc } else { fail ic_dead_rc "exit 0" }
set d [newdir ic_no_ac]
rf_fixture $d 1.68e-4 5.0
file delete [file join $d rf_ac.txt]
lassign [runpost ic $d] rc f
absent ic_no_ac_nothing $f gain_db s11_db
if {$rc != 0} { pass ic_no_ac_rc } else { fail ic_no_ac_rc "exit 0" }
# a garbled ac file: no gain or s11
set d [newdir rf_garbled]
rf_fixture $d 1.68e-4 5.0
set fh [open [file join $d rf_ac.txt] a]; puts $fh "2.0e9 1 2 3"; close $fh
lassign [runpost rf $d] rc f
absent rf_garbled_nothing $f gain_db s11_db f0_ghz s11_min_ghz
if {$rc != 0} { pass rf_garbled_rc } else { fail rf_garbled_rc "exit 0" }
# no ac file at all: nothing but the noise figure, and a failed exit
set d [newdir rf_no_ac]
rf_fixture $d 1.68e-4 5.0
file delete [file join $d rf_ac.txt]
lassign [runpost rf $d] rc f
absent rf_no_ac_nothing $f gain_db s11_db f0_ghz s11_min_ghz s11_lo_ghz s11_hi_ghz
if {$rc != 0} { pass rf_no_ac_rc } else { fail rf_no_ac_rc "exit 0" }

# gain_oob_db: a bump below the band and one above, each the larger in turn (3 dB against 1 dB, the band 12 dB),
# and the band's own highest picked from two unequal peaks in either order
foreach {name peaks want fwant} {
    oob_below_larger {2.44 12.0 0.7 3.0 5.0 1.0} -9.0 0.7
    oob_above_larger {2.44 12.0 0.7 1.0 5.0 3.0} -9.0 5.0
    oob_band_first   {2.2 12.0 2.8 10.0 0.7 3.0} -9.0 0.7
    oob_band_second  {2.2 10.0 2.8 12.0 0.7 3.0} -9.0 0.7
} {
    set d [newdir $name]
    rf_fixture $d 1.68e-4 5.0
    oob_fixture $d $peaks
    lassign [runpost rf $d] rc f
    near $name [fig $f gain_oob_db] $want 1e-6
    near ${name}_f [fig $f f_oob_ghz] $fwant 1e-9
}
# a tank detuned below the band (peak 12 dB at 1.98 GHz): the band's highest is its edge at 2.0 GHz (10 dB), so
# the figure is positive, +2 dB (a swapped sign reads -2)
set d [newdir oob_detuned]
rf_fixture $d 1.68e-4 5.0
oob_fixture $d {1.98 12.0}
lassign [runpost rf $d] rc f
near oob_detuned [fig $f gain_oob_db] 2.0 1e-6
near oob_detuned_f [fig $f f_oob_ghz] 1.98 1e-9
# no out-of-band file: the other figures, no gain_oob_db, a failed exit
set d [newdir oob_missing]
rf_fixture $d 1.68e-4 5.0
file delete [file join $d rf_oob.txt]
lassign [runpost rf $d] rc f
absent oob_missing_nothing $f gain_oob_db f_oob_ghz
if {[fig $f gain_db] ne ""} { pass oob_missing_rest } else { fail oob_missing_rest "gain_db missing" }
if {$rc != 0} { pass oob_missing_rc } else { fail oob_missing_rc "exit 0" }
# a garbled row, and a sweep that stops at 5 GHz: no gain_oob_db, a failed exit
set d [newdir oob_garbled]
rf_fixture $d 1.68e-4 5.0
set fh [open [file join $d rf_oob.txt] a]; puts $fh "1.0e10 1 2 x 4"; close $fh
lassign [runpost rf $d] rc f
absent oob_garbled_nothing $f gain_oob_db f_oob_ghz
if {$rc != 0} { pass oob_garbled_rc } else { fail oob_garbled_rc "exit 0" }
set d [newdir oob_short]
rf_fixture $d 1.68e-4 5.0
set fh [open [file join $d rf_oob.txt] r]; set lines [split [string trim [read $fh]] \n]; close $fh
set fh [open [file join $d rf_oob.txt] w]; puts $fh [join [lrange $lines 0 491] \n]; close $fh
lassign [runpost rf $d] rc f
absent oob_short_nothing $f gain_oob_db f_oob_ghz
if {$rc != 0} { pass oob_short_rc } else { fail oob_short_rc "exit 0" }
# meas::span_max: a span's edges between samples read interpolated (x 1.9 2.1 2.9 3.1, y rising 0 2 10 12: at 3.0
# it reads 11), the larger of two unequal maxima in either order, and what it refuses
near span_edge [lindex [meas::span_max {1.9 2.1 2.9 3.1} {0 2 10 12} 2.0 3.0] 0] 11.0 1e-12
near span_edge_x [lindex [meas::span_max {1.9 2.1 2.9 3.1} {0 2 10 12} 2.0 3.0] 1] 3.0 0
near span_order1 [lindex [meas::span_max {1 2 3 4 5} {0 5 1 7 0} 1 5] 0] 7 0
near span_order2 [lindex [meas::span_max {1 2 3 4 5} {0 7 1 5 0} 1 5] 0] 7 0
near span_order2_x [lindex [meas::span_max {1 2 3 4 5} {0 7 1 5 0} 1 5] 1] 2 0
raises span_uncovered { meas::span_max {1 2 3} {0 1 0} 0.5 3 }
raises span_empty { meas::span_max {1 2 3} {0 1 0} 2 2 }
raises span_nan { meas::span_max {1 2 3} {0 nan 0} 1 3 }
raises span_unequal { meas::span_max {1 2 3} {0 1} 1 3 }
raises span_falls { meas::span_max {1 3 2} {0 1 0} 1 2 }

# the S11 minimum (s11_min_ghz): the input's centre, apart from the gain peak (2.5 GHz), below and above 2.44 GHz
foreach {name fz} {rf_s11_min_low 2.31e9 rf_s11_min_high 2.533e9} {
    set d [newdir $name]
    rf_fixture $d 1.68e-4 5.0 $fz
    lassign [runpost rf $d] rc f
    near $name [fig $f s11_min_ghz] [expr {$fz/1e9}] 1e-6
    near ${name}_f0 [fig $f f0_ghz] 2.5 1e-3
}
# a minimum at either end of the sweep (1 and 4 GHz; the true one at 0.9 or 4.5 GHz, outside it): s11_min_ghz
# is not printed, a line says why, and the figures at 2.44 GHz still are (exit 0)
foreach {name fz} {rf_s11_min_edge_lo 0.9e9 rf_s11_min_edge_hi 4.5e9} {
    set d [newdir $name]
    rf_fixture $d 1.68e-4 5.0 $fz
    set rc [catch {exec tclsh $post rf $d 2>@1} out]
    lassign [runpost rf $d] rc2 f
    absent ${name}_absent $f s11_min_ghz
    if {[string match "*minimum sits at the sweep's edge*" $out]} { pass ${name}_says } else { fail ${name}_says "no reason printed:\n$out" }
    if {[fig $f gain_db] ne "" && [fig $f s11_db] ne "" && $rc2 == 0} { pass ${name}_rest } else { fail ${name}_rest "gain/s11 missing or exit $rc2" }
}
# meas::valley: the deeper of two unequal dips, in both orders; either end; garbled or empty
near valley_order1 [meas::valley {1 2 3 4 5} {0 -20 -5 -25 0}] 4 0
near valley_order2 [meas::valley {1 2 3 4 5} {0 -25 -5 -20 0}] 2 0
raises valley_edge_lo { meas::valley {1 2 3} {-9 -5 -1} }
raises valley_edge_hi { meas::valley {1 2 3} {-1 -5 -9} }
raises valley_nan { meas::valley {1 2 3} {-1 nan -1} }
raises valley_text { meas::valley {1 2 3} {-1 -5x -1} }
raises valley_unequal { meas::valley {1 2 3} {-1 -5} }
raises valley_empty { meas::valley {} {} }

# ============================================================================================ settling
# waveforms sampled every 10 ns, 0 .. 31 us, ramp end 1 us
proc wave {script} {
    set t {}; set y {}
    for {set k 0} {$k <= 3100} {incr k} {
        set tt [expr {$k*1e-8}]
        lappend t $tt
        lappend y [apply [list {t} $script] $tt]
    }
    list $t $y
}
# known: 168 uA (1 + 0.5 exp(-(t - 1u)/2u)) from 1 us: leaves the 5 % band at 2u ln 10 = 4.6052 us
lassign [wave {expr {$t < 1e-6 ? 0.0 : 168e-6*(1 + 0.5*exp(-($t - 1e-6)/2e-6))}}] t y
near settle_known [expr {1e6*[meas::settle $t $y 1e-6]}] 4.6052 0.01
# undershoot from below instead (a sign slip in the band would show): 168 uA (1 - 0.5 exp(...))
lassign [wave {expr {$t < 1e-6 ? 0.0 : 168e-6*(1 - 0.5*exp(-($t - 1e-6)/2e-6))}}] t y
near settle_known_below [expr {1e6*[meas::settle $t $y 1e-6]}] 4.6052 0.01
# never leaves the band from the ramp's end (it may be anywhere before): 0
lassign [wave {expr {$t < 0.9e-6 ? 0.0 : 168e-6*(1 + 0.01*sin($t*1e6))}}] t y
near settle_never [meas::settle $t $y 1e-6] 0.0 0
# late starter: 0 until 16 us, then full within 10 ns: enters at 16 us, reads 15 us
lassign [wave {expr {$t < 15.99e-6 ? 0.0 : ($t < 16e-6 ? 168e-6*($t - 15.99e-6)/1e-8 : 168e-6)}}] t y
near settle_late [expr {1e6*[meas::settle $t $y 1e-6]}] 15.0 0.01
# two excursions: the later one counts (inside 2-3 us, out again at 7 us for 1 us)
lassign [wave {expr {$t < 2e-6 ? 0.0 : (($t > 7e-6 && $t < 8e-6) ? 150e-6 : 168e-6)}}] t y
near settle_last_exit [expr {1e6*[meas::settle $t $y 1e-6]}] 7.0 0.02
raises settle_none { meas::settle {} {} 1e-6 }
raises settle_short_run { meas::settle {0 1e-6 5e-6 10e-6} {0 1 1 1} 1e-6 }
raises settle_falling_time { meas::settle {0 2e-6 1e-6 30e-6} {0 1 1 1} 1e-6 }

# through post.tcl startup: the late starter with power and the DR-6 check
set d [newdir startup_late]
wkv [file join $d startup_par.txt] tramp 1e-6 tend 1e-6
set rows {}
for {set k 0} {$k <= 2600} {incr k} {
    set tt [expr {$k*1e-8}]
    set ic [expr {$tt < 15.99e-6 ? 0.0 : ($tt < 16e-6 ? 168e-6*($tt - 15.99e-6)/1e-8 : 168e-6)}]
    set vb [expr {$tt < 1e-6 ? 1.2*$tt/1e-6 : 1.2}]
    set vc [expr {$tt < 1e-6 ? 0.3*$tt/1e-6 : 0.3}]
    lappend rows [list $tt $vb 100e-6 $vc $ic [expr {$ic/1.02}]]
}
wtable [file join $d startup_tran.txt] {time vddb ibias vddc icore isrc} $rows
lassign [runpost startup $d] rc f
near startup_late_settle [fig $f settle_us] 15.0 0.01
near startup_late_icore [fig $f icore_ua] 168.0 1e-3
near startup_late_ptotal [fig $f p_total_uw] [expr {1.2*100 + 0.3*168}] 1e-3
near startup_late_pcore [fig $f p_core_uw] [expr {0.3*168}] 1e-3
near startup_idrain_err [fig $f idrain_err_pct] 2.0 1e-3
if {$rc == 0} { pass startup_late_rc } else { fail startup_late_rc "exit $rc" }
# a dead bias: the level is printed (and fails its row); power, settling time and drain check are not
set d [newdir startup_dead]
wkv [file join $d startup_par.txt] tramp 1e-6 tend 1e-6
set rows {}
for {set k 0} {$k <= 2600} {incr k} { lappend rows [list [expr {$k*1e-8}] 1.2 1e-9 0.3 3e-11 3e-11] }
wtable [file join $d startup_tran.txt] {time vddb ibias vddc icore isrc} $rows
lassign [runpost startup $d] rc f
near startup_dead_icore [fig $f icore_ua] 3e-5 1e-9
absent startup_dead_no_settle $f settle_us idrain_err_pct p_total_uw p_core_uw
# exit 0: the printed level is a measured result that signoff must judge (a non-zero exit voids the run)
if {$rc == 0} { pass startup_dead_rc } else { fail startup_dead_rc "exit $rc" }
set d [newdir startup_none]
wkv [file join $d startup_par.txt] tramp 1e-6 tend 1e-6
lassign [runpost startup $d] rc f
absent startup_none_nothing $f settle_us icore_ua p_total_uw
if {$rc != 0} { pass startup_none_rc } else { fail startup_none_rc "exit 0" }

# one rail 10 us after the other (tramp 1 us): the settling counts from the last ramp's end, tend = 11 us.
# VDDC (delayed) or VDDB (delayed) ramps at 10-11 us; I(VDDC) is out of band before 11 us (a glitch at 5 us
# and the wrong level to 11 us), then 168 uA (1 + 0.5 exp(-(t - 11 us)/2 us)): 2 us ln 10 = 4.6052 us after
# tend, in either order. Counted from tramp (1 us) it would read 14.6 us.
proc startup_delayed {d order tend {tstop 36e-6}} {
    wkv [file join $d startup_par.txt] tramp 1e-6 tend $tend
    set rows {}
    for {set k 0} {$k <= round($tstop/1e-8)} {incr k} {
        set tt [expr {$k*1e-8}]
        set early [expr {$tt < 1e-6 ? $tt/1e-6 : 1.0}]
        set late [expr {$tt < 10e-6 ? 0.0 : ($tt < 11e-6 ? ($tt - 10e-6)/1e-6 : 1.0)}]
        if {$order eq "vddb_first"} { set vb [expr {1.2*$early}]; set vc [expr {0.3*$late}] } else { set vb [expr {1.2*$late}]; set vc [expr {0.3*$early}] }
        if {$tt < 11e-6} {
            set ic [expr {($tt > 5e-6 && $tt < 5.5e-6) ? 200e-6 : 20e-6}]
        } else {
            set ic [expr {168e-6*(1 + 0.5*exp(-($tt - 11e-6)/2e-6))}]
        }
        lappend rows [list $tt $vb 100e-6 $vc $ic [expr {$ic/1.02}]]
    }
    wtable [file join $d startup_tran.txt] {time vddb ibias vddc icore isrc} $rows
}
foreach order {vddb_first vddc_first} {
    set d [newdir startup_$order]
    startup_delayed $d $order 11e-6
    lassign [runpost startup $d] rc f
    near startup_${order}_settle [fig $f settle_us] 4.6052 0.01
    near startup_${order}_icore [fig $f icore_ua] [expr {168*(1 + 0.5*exp(-12.5))}] 1e-3
    if {$rc == 0} { pass startup_${order}_rc } else { fail startup_${order}_rc "exit $rc" }
    # the same waveform with tend at the first ramp's end (1 us): a rail is not at full there, nothing printed
    set d [newdir startup_${order}_wrong_tend]
    startup_delayed $d $order 1e-6
    lassign [runpost startup $d] rc f
    absent startup_${order}_wrong_tend $f settle_us icore_ua p_total_uw
    if {$rc != 0} { pass startup_${order}_wrong_tend_rc } else { fail startup_${order}_wrong_tend_rc "exit 0" }
}
# a run that ends 15 us after the last ramp (less than 20 us): no settle_us, a failed exit
set d [newdir startup_delayed_short]
startup_delayed $d vddb_first 11e-6 26e-6
lassign [runpost startup $d] rc f
absent startup_delayed_short $f settle_us
if {$rc != 0} { pass startup_delayed_short_rc } else { fail startup_delayed_short_rc "exit 0" }
# startup_par.txt without tend, with tend garbled, or with tend before tramp: nothing printed, a failed exit
foreach {name par} {startup_par_no_tend {tramp 1e-6} startup_par_tend_text {tramp 1e-6 tend 1.1e-5x} \
        startup_par_tend_early {tramp 1e-6 tend 0.5e-6}} {
    set d [newdir $name]
    startup_delayed $d vddb_first 11e-6
    wkv [file join $d startup_par.txt] {*}$par
    lassign [runpost startup $d] rc f
    absent $name $f settle_us icore_ua p_total_uw
    if {$rc != 0} { pass ${name}_rc } else { fail ${name}_rc "exit 0" }
}

# ============================================================================================ gm
# synthetic: I = 168 uA + 3.33 mS dVgs + drift 1 uA/us; steps +-5 mV; in both orders
proc gmwave {order} {
    set t {}; set s {}; set i {}; set v {}
    for {set k 0} {$k <= 1700} {incr k} {
        set tt [expr {$k*1e-8}]
        set lvl 0.0
        if {$tt >= 11e-6 && $tt < 13e-6} { set lvl [expr {$order eq "up" ? 1.0 : -1.0}] }
        if {$tt >= 13e-6 && $tt < 15e-6} { set lvl [expr {$order eq "up" ? -1.0 : 1.0}] }
        set dv [expr {5e-3*$lvl}]
        lappend t $tt; lappend s [expr {0.25e-6*$lvl}]
        lappend v [expr {0.377 + $dv + 0.02e-3*$tt/1e-6}]
        lappend i [expr {168e-6 + 3.33e-3*$dv + 1e-6*$tt/1e-6 + 3.33e-3*0.02e-3*$tt/1e-6}]
    }
    list $t $s $i $v
}
foreach order {up down} {
    lassign [gmwave $order] t s i v
    set r [ok gm_synth_$order { meas::gm_central $t $s $i $v }]
    if {$r ne ""} {
        near gm_synth_$order [expr {1e3*[dict get $r gm]}] 3.33 1e-6
        # rest window 10.49-10.99 us (the last quarter of a 2 us level): 168 uA + 10.74 us of drift
        near gm_i0_$order [expr {1e6*[dict get $r i0]}] [expr {168 + 10.74*(1 + 3.33e-3*0.02e-3*1e6)}] 0.01
    }
}
lassign [gmwave up] t s i v
raises gm_one_sided { meas::gm_central $t [lmap x $s {expr {abs($x)}}] $i $v }
raises gm_no_vgs_move { meas::gm_central $t $s $i [lrepeat [llength $t] 0.38] }
raises gm_none { meas::gm_central {} {} {} {} }
# post::gm_window: the synthetic window passes; a +-20 mV step (curvature) is refused, and so is the full
# 1 uA/us drift (3.6 % across the steps)
foreach {name scale ok} {gm_window_5mv 1.0 1 gm_window_20mv 4.0 0} {
    lassign [gmwave up] t s i v
    set i2 {}; set v2 {}
    foreach a $t b $s c $i e $v {
        set lvl [expr {$b/0.25e-6}]
        # drift cut to 0.1 uA/us (0.4 % over the steps: under the post's 2 % limit)
        lappend i2 [expr {$c - 0.9e-6*$a/1e-6 + 3.33e-3*5e-3*$lvl*($scale - 1)}]
        lappend v2 [expr {$e + 5e-3*$lvl*($scale - 1)}]
    }
    set rc [catch {dict get [post::gm_window $t $s $i2 $v2] gm} out]
    if {$ok} { if {$rc == 0} { near $name [expr {1e3*$out}] 3.33 1e-4 } else { fail $name $out } } else {
        if {$rc != 0} { pass $name } else { fail $name "accepted: $out" } }
}
lassign [gmwave up] t s i v
raises gm_window_drift { post::gm_window $t $s $i $v }

# ============================================================================================ trim
# code runs read back on the pins (16 codes, T3..T0)
set r [ok code_runs_known { meas::code_runs {0 0 0 1 1 3 3 3 15} }]
if {$r eq "0 {0 2} 1 {3 4} 3 {5 7} 15 {8 8}"} { pass code_runs_known } else { fail code_runs_known "got '$r'" }
raises code_runs_twice { meas::code_runs {0 0 1 1 0 0} }
raises code_runs_twice_high { meas::code_runs {12 13 15 14 12} }
raises code_runs_fraction { meas::code_runs {0 0 0.5 1} }
raises code_runs_range { meas::code_runs {0 16} }
raises code_runs_negative { meas::code_runs {0 -1} }
raises code_runs_text { meas::code_runs {0 x} }
raises code_runs_empty { meas::code_runs {} }
# the pick over 16 codes: a known best inside the range (code 9: 3.34 mS, 0.01 from 3.33)
set t16 {2.70 2.76 2.83 2.90 2.97 3.04 3.11 3.18 3.26 3.34 3.42 3.50 3.59 3.68 3.77 3.86}
near trim_pick_known [meas::trim_pick $t16 3.33] 9 0
# the nearer of two unequal neighbours, in both orders (3.30 is 0.03 off, 3.37 is 0.04 off)
near trim_pick_lower_nearer [meas::trim_pick {3.30 3.37} 3.33 2] 0 0
near trim_pick_upper_nearer [meas::trim_pick {3.37 3.30} 3.33 2] 1 0
# a tie (0.10 either side) goes to the lower code, in both orders, inside a 16-code table
near trim_pick_tie_rising [meas::trim_pick {2.50 2.60 2.70 2.80 2.90 3.00 3.10 3.23 3.43 3.60 3.70 3.80 3.90 4.00 4.10 4.20} 3.33] 7 0
near trim_pick_tie_falling [meas::trim_pick {4.20 4.10 4.00 3.90 3.80 3.70 3.60 3.43 3.23 3.10 3.00 2.90 2.80 2.70 2.60 2.50} 3.33] 7 0
# the best at either end of the range
set hi16 {}; set lo16 {}
for {set k 0} {$k < 16} {incr k} { lappend hi16 [expr {3.40 + 0.1*$k}]; lappend lo16 [expr {1.80 + 0.1*$k}] }
near trim_pick_end0 [meas::trim_pick $hi16 3.33] 0 0
near trim_pick_end15 [meas::trim_pick $lo16 3.33] 15 0
# missing, garbled or short tables: no pick
raises trim_pick_missing { meas::trim_pick [lreplace $t16 3 3 {}] 3.33 }
raises trim_pick_nan { meas::trim_pick [lreplace $t16 3 3 nan] 3.33 }
raises trim_pick_text { meas::trim_pick [lreplace $t16 3 3 3.1x] 3.33 }
raises trim_pick_negative { meas::trim_pick [lreplace $t16 3 3 -2.90] 3.33 }
raises trim_pick_short { meas::trim_pick [lrange $t16 0 14] 3.33 }
raises trim_pick_eight { meas::trim_pick [lrange $t16 0 7] 3.33 }
raises trim_pick_empty { meas::trim_pick {} 3.33 }
# the pick on I(VDDC) (architecture section 5a): the search tables of the nominal gm runs at 01fa223 (uA, codes
# 0..15, 27 C, 1.20 / 0.30 V) against 165.77 uA: tt code 8 (165.768), slow code 12 (166.937; code 11 160.836),
# fast code 5 (167.683; code 4 162.115)
set id_tt {126.337 130.130 134.307 138.615 143.689 148.642 154.138 159.869 165.768 170.874 176.334 182.139 188.987 195.685 202.904 210.665}
set id_slow {111.442 114.785 118.491 122.283 126.818 131.178 136.052 141.091 146.353 150.866 155.710 160.836 166.937 172.850 179.253 186.098}
set id_fast {142.770 147.008 151.660 156.495 162.115 167.683 173.821 180.289 186.840 192.541 198.641 205.148 212.776 220.296 228.376 237.121}
foreach {name tab want} [list tt $id_tt 8 slow $id_slow 12 fast $id_fast 5] {
    near trim_pick_id_$name [meas::trim_pick [lmap x $tab {expr {1e-6*$x}}] 165.77e-6] $want 0
}
# a tie in currents (5 uA either side of 185 uA) goes to the lower code, whether it sits below the target
# (rising currents: codes 8 and 9) or above it (falling currents: codes 6 and 7)
set idr {}; set idf {}
for {set k 0} {$k < 16} {incr k} { lappend idr [expr {100e-6 + 10e-6*$k}]; lappend idf [expr {250e-6 - 10e-6*$k}] }
near trim_pick_id_tie_rising [meas::trim_pick $idr 185e-6] 8 0
near trim_pick_id_tie_falling [meas::trim_pick $idf 185e-6] 6 0
# the target under every code's current and over every code's, with currents rising and falling
near trim_pick_id_under_rising [meas::trim_pick $idr 50e-6] 0 0
near trim_pick_id_over_rising [meas::trim_pick $idr 400e-6] 15 0
near trim_pick_id_under_falling [meas::trim_pick $idf 50e-6] 15 0
near trim_pick_id_over_falling [meas::trim_pick $idf 400e-6] 0 0
# no target, or a target that is no current: no pick
raises trim_pick_id_no_target { meas::trim_pick $idr {} }
raises trim_pick_id_target_zero { meas::trim_pick $idr 0 }
raises trim_pick_id_target_text { meas::trim_pick $idr 165u }
# the trim's reach: gm 2.50 + 0.10 k mS (k = 0..15, code 8 3.30): code 0 -24.2424 %, code 15 +21.2121 %,
# steps 0.1/gm(k): largest 4.0 % (0 -> 1, of the lower code's 2.50; of the upper's it would be 3.85 %),
# smallest 2.5641 % (14 -> 15)
set lin {}
for {set k 0} {$k < 16} {incr k} { lappend lin [expr {2.50 + 0.1*$k}] }
set r [ok trim_fig_known { meas::trim_figures $lin 8 }]
if {$r ne ""} {
    near trim_fig_lo [dict get $r lo_pct] -24.2424 1e-3
    near trim_fig_hi [dict get $r hi_pct] 21.2121 1e-3
    near trim_fig_step_max [dict get $r step_max_pct] 4.0 1e-6
    near trim_fig_step_min [dict get $r step_min_pct] 2.5641 1e-3
}
# falling gm (the same table reversed, code 8 3.20): code 0 +25 %, code 15 -21.875 %, every step negative:
# smallest -3.8462 % (9 -> 10, of 2.60), largest -2.5 % (0 -> 1, of 4.00)
set r [ok trim_fig_falling { meas::trim_figures [lreverse $lin] 8 }]
if {$r ne ""} {
    near trim_fig_falling_lo [dict get $r lo_pct] 25.0 1e-6
    near trim_fig_falling_hi [dict get $r hi_pct] -21.875 1e-6
    near trim_fig_falling_step_min [dict get $r step_min_pct] -3.8462 1e-3
    near trim_fig_falling_step_max [dict get $r step_max_pct] -2.5 1e-6
}
# the largest (3.5 %) and smallest (1.1 %) step found wherever they sit: early or late, in both orders
proc steptable {steps} {
    set g 3.0; set t [list $g]
    foreach s $steps { set g [expr {$g*(1 + $s/100.0)}]; lappend t $g }
    return $t
}
set sa {2.0 3.5 2.0 2.0 2.0 1.1 2.0 2.0 2.0 2.0 1.6 2.0 2.8 2.0 2.0}
foreach {name steps} [list early $sa late [lreverse $sa]] {
    set r [ok trim_fig_$name { meas::trim_figures [steptable $steps] 8 }]
    if {$r ne ""} {
        near trim_fig_${name}_max [dict get $r step_max_pct] 3.5 1e-9
        near trim_fig_${name}_min [dict get $r step_min_pct] 1.1 1e-9
    }
}
# missing, garbled or short tables and a centre outside them: no figures
raises trim_fig_missing { meas::trim_figures [lreplace $lin 5 5 {}] 8 }
raises trim_fig_nan { meas::trim_figures [lreplace $lin 5 5 nan] 8 }
raises trim_fig_text { meas::trim_figures [lreplace $lin 5 5 3.0x] 8 }
raises trim_fig_zero { meas::trim_figures [lreplace $lin 5 5 0] 8 }
raises trim_fig_one { meas::trim_figures {3.3} 0 }
raises trim_fig_empty { meas::trim_figures {} 8 }
raises trim_fig_centre { meas::trim_figures $lin 16 }
raises trim_fig_centre_text { meas::trim_figures $lin eight }

# through post.tcl gm: a synthetic search and corner run in the bench's format (per code window: 1 us rest,
# +5 mV, -5 mV, rest, 0.5 us a level; the windows in the bench's Gray order), I = i0 + gm dVgs with
# i0 = 100 uA + 10 uA x code, or ids (uA, codes 0..15) when given. gms: the gm of codes 0..15 in mS; skip: a
# code left out.
proc gmfile {path gms tempc vddb vddc {skip -1} {ids {}}} {
    set rows {}
    set dt 10e-9
    set tt 0.0
    for {set w 0} {$w < 16} {incr w} {
        set k [expr {$w ^ ($w >> 1)}]
        if {$k == $skip} continue
        set g [expr {1e-3*[lindex $gms $k]}]
        set i0 [expr {$ids eq "" ? 100e-6 + 10e-6*$k : 1e-6*[lindex $ids $k]}]
        for {set n 0} {$n < 250} {incr n} {
            set u [expr {$n*$dt}]
            set lvl 0.0
            if {$u >= 1e-6 && $u < 1.5e-6} { set lvl 1.0 } elseif {$u >= 1.5e-6 && $u < 2e-6} { set lvl -1.0 }
            set dv [expr {5e-3*$lvl}]
            lappend rows [list $tt [expr {0.15e-6*$lvl}] [expr {$i0 + $g*$dv}] [expr {0.37 + $dv}] $k $vddb $vddc $tempc]
            set tt [expr {$tt + $dt}]
        }
    }
    wtable $path {time istim icore vgs code vddb vddc tempc} $rows
}
# search: the target 190 uA is code 9's current; code 0 against code 8 (3.26) -17.1779 %, code 15 +18.4049 %,
# steps from 2.2222 % (0 -> 1) to 2.5714 % (11 -> 12). Corner: 2.60 + 0.08 k mS (code 9 3.32, code 8 3.24).
set gms27 $t16
set gmsc {}
for {set k 0} {$k < 16} {incr k} { lappend gmsc [expr {2.60 + 0.08*$k}] }
proc gmcase {name {search {}} {corner {}} {par {vdd 1.08 vcore 0.27 itrim 190e-6}}} {
    set d [newdir $name]
    wkv [file join $d gm_par.txt] {*}$par
    if {$search ne ""} { gmfile [file join $d gm_search.txt] {*}$search }
    if {$corner ne ""} { gmfile [file join $d gm_corner.txt] {*}$corner }
    return $d
}
set env(SIGNOFF_TEMP) -20
set d [gmcase gm_post_known [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27]]
lassign [runpost gm $d] rc f
near gm_post_code [fig $f trim_code] 9 0
near gm_post_gm [fig $f gm_ms] 3.32 1e-6
near gm_post_untrimmed [fig $f gm_untrimmed_ms] 3.24 1e-6
near gm_post_id [fig $f id_ua] 190.0 1e-6
near gm_post_table0 [fig $f gm27_c0_ms] 2.70 1e-6
near gm_post_table8 [fig $f gm27_c8_ms] 3.26 1e-6
near gm_post_table15 [fig $f gm27_c15_ms] 3.86 1e-6
near gm_post_trim_lo [fig $f trim_lo_pct] -17.1779 1e-3
near gm_post_trim_hi [fig $f trim_hi_pct] 18.4049 1e-3
near gm_post_step_max [fig $f trim_step_max_pct] 2.5714 1e-3
near gm_post_step_min [fig $f trim_step_min_pct] 2.2222 1e-3
near gm_post_target [fig $f trim_target_ua] 190.0 1e-6
near gm_post_id27_0 [fig $f id27_c0_ua] 100.0 1e-6
near gm_post_id27_9 [fig $f id27_c9_ua] 190.0 1e-6
near gm_post_id27_15 [fig $f id27_c15_ua] 250.0 1e-6
if {$rc == 0} { pass gm_post_rc } else { fail gm_post_rc "exit $rc" }
# the pick reads the current, not gm: 150 uA is code 5's (gm 3.04 mS at 27 C; 3.33 mS would pick code 9), so
# trim_code 5 and the corner's code 5, 3.00 mS and 150 uA
set d [gmcase gm_post_by_current [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27] {vdd 1.08 vcore 0.27 itrim 150e-6}]
lassign [runpost gm $d] rc f
near gm_post_by_current [fig $f trim_code] 5 0
near gm_post_by_current_gm [fig $f gm_ms] 3.00 1e-6
near gm_post_by_current_id [fig $f id_ua] 150.0 1e-6
# a tie (185 uA, 5 uA from two codes) goes to the lower code: rising currents 8 (below the target) and 9,
# falling currents (250 - 10 k uA) 6 (above the target) and 7
set idf_ua {}
for {set k 0} {$k < 16} {incr k} { lappend idf_ua [expr {250.0 - 10.0*$k}] }
set d [gmcase gm_post_tie_rising [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27] {vdd 1.08 vcore 0.27 itrim 185e-6}]
lassign [runpost gm $d] rc f
near gm_post_tie_rising [fig $f trim_code] 8 0
near gm_post_tie_rising_gm [fig $f gm_ms] 3.24 1e-6
set d [gmcase gm_post_tie_falling [list $gms27 27.0 1.2 0.3 -1 $idf_ua] [list $gmsc -20.0 1.08 0.27] {vdd 1.08 vcore 0.27 itrim 185e-6}]
lassign [runpost gm $d] rc f
near gm_post_tie_falling [fig $f trim_code] 6 0
near gm_post_tie_falling_gm [fig $f gm_ms] 3.08 1e-6
near gm_post_tie_falling_id27 [fig $f id27_c6_ua] 190.0 1e-6
# the trim at either end: the target under every code's current (code 0 prints "trim_code = 0", a true zero),
# then over every code's (code 15, its corner gm and current), each in both directions of the currents
foreach {name ids itrim want gm id} [list \
        gm_post_code0 {} 50e-6 0 2.60 100.0 \
        gm_post_code15 {} 400e-6 15 3.80 250.0 \
        gm_post_under_falling $idf_ua 50e-6 15 3.80 250.0 \
        gm_post_over_falling $idf_ua 400e-6 0 2.60 100.0] {
    set d [gmcase $name [list $gms27 27.0 1.2 0.3 -1 $ids] [list $gmsc -20.0 1.08 0.27] [list vdd 1.08 vcore 0.27 itrim $itrim]]
    lassign [runpost gm $d] rc f
    near $name [fig $f trim_code] $want 0
    near ${name}_gm [fig $f gm_ms] $gm 1e-6
    near ${name}_id [fig $f id_ua] $id 1e-6
    if {$rc == 0} { pass ${name}_rc } else { fail ${name}_rc "exit $rc" }
}
# a search that can't decide prints no figure at all: a code missing (inside, or the last), the search at the
# corner's temperature or rails, a garbled file, a code seen twice, no corner run, no SIGNOFF_TEMP
set all {trim_code gm_ms gm_untrimmed_ms id_ua gm27_c0_ms gm27_c3_ms gm27_c15_ms id27_c0_ua id27_c3_ua id27_c15_ua trim_target_ua trim_lo_pct trim_hi_pct trim_step_max_pct trim_step_min_pct}
foreach {name search corner} [list \
        gm_post_code_missing [list $gms27 27.0 1.2 0.3 3] [list $gmsc -20.0 1.08 0.27] \
        gm_post_code15_missing [list $gms27 27.0 1.2 0.3 15] [list $gmsc -20.0 1.08 0.27] \
        gm_post_search_hot [list $gms27 -20.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27] \
        gm_post_search_rail [list $gms27 27.0 1.08 0.3] [list $gmsc -20.0 1.08 0.27] \
        gm_post_corner_temp [list $gms27 27.0 1.2 0.3] [list $gmsc 27.0 1.08 0.27] \
        gm_post_corner_rail [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.2 0.3] \
        gm_post_no_corner [list $gms27 27.0 1.2 0.3] {} \
        gm_post_no_search {} [list $gmsc -20.0 1.08 0.27]] {
    set d [gmcase $name $search $corner]
    lassign [runpost gm $d] rc f
    absent $name $f {*}$all
    if {$rc != 0} { pass ${name}_rc } else { fail ${name}_rc "exit 0" }
}
set d [gmcase gm_post_garbled [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27]]
set fh [open [file join $d gm_search.txt] a]; puts $fh "1.6e-4 0 1e-4 0.37 4.5 1.2 0.3 27"; close $fh
lassign [runpost gm $d] rc f
absent gm_post_garbled $f {*}$all
# the search's current column garbled on one row of code 8's window: refused
set d [gmcase gm_post_current_garbled [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27]]
set fh [open [file join $d gm_search.txt] r]; set lines [split [string trim [read $fh]] \n]; close $fh
set n [lsearch -regexp $lines {^\S+\s+\S+\s+\S+\s+\S+\s+8\.0+e\+00\s}]
set l [lindex $lines $n]
set lines [lreplace $lines $n $n [join [lreplace $l 2 2 1.8e-4u] "  "]]
set fh [open [file join $d gm_search.txt] w]; puts $fh [join $lines \n]; close $fh
lassign [runpost gm $d] rc f
absent gm_post_current_garbled $f {*}$all
if {$rc != 0 && $n > 0} { pass gm_post_current_garbled_rc } else { fail gm_post_current_garbled_rc "exit $rc, row $n" }
# the target current missing, garbled, zero or negative in gm_par.txt: no pick, no figure
foreach {name par} {
        gm_post_no_target {vdd 1.08 vcore 0.27}
        gm_post_target_text {vdd 1.08 vcore 0.27 itrim 1.66e-4x}
        gm_post_target_zero {vdd 1.08 vcore 0.27 itrim 0}
        gm_post_target_negative {vdd 1.08 vcore 0.27 itrim -1.66e-4}} {
    set d [gmcase $name [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27] $par]
    lassign [runpost gm $d] rc f
    absent $name $f {*}$all
    if {$rc != 0} { pass ${name}_rc } else { fail ${name}_rc "exit 0" }
}
# the search's last window read back again as code 2 (a code in passing, or a pin stuck): refused
set d [gmcase gm_post_twice [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27]]
set fh [open [file join $d gm_search.txt] a]
for {set n 0} {$n < 30} {incr n} { puts $fh "[expr {40.1e-6 + $n*1e-8}]  0  1.2e-4  0.37  2  1.2  0.3  27" }
close $fh
lassign [runpost gm $d] rc f
absent gm_post_twice $f {*}$all
if {$rc != 0} { pass gm_post_twice_rc } else { fail gm_post_twice_rc "exit 0" }
set d [gmcase gm_post_no_temp [list $gms27 27.0 1.2 0.3] [list $gmsc -20.0 1.08 0.27]]
unset env(SIGNOFF_TEMP)
lassign [runpost gm $d] rc f
absent gm_post_no_temp $f {*}$all
# the corner's window at the chosen code broken (a 25 mV step): no gm_ms, and a failed exit
set env(SIGNOFF_TEMP) -20
set d [newdir gm_post_corner_bad]
wkv [file join $d gm_par.txt] vdd 1.08 vcore 0.27
gmfile [file join $d gm_search.txt] $gms27 27.0 1.2 0.3
gmfile [file join $d gm_corner.txt] $gmsc -20.0 1.08 0.27
set fh [open [file join $d gm_corner.txt] r]; set lines [split [string trim [read $fh]] \n]; close $fh
set out [list [lindex $lines 0]]
foreach l [lrange $lines 1 end] {
    lassign $l a b c e k vb vc tc
    if {$k == 9 && $b != 0} { set e [expr {0.37 + 5*($e - 0.37)}] }
    lappend out [join [list $a $b $c $e $k $vb $vc $tc] "  "]
}
set fh [open [file join $d gm_corner.txt] w]; puts $fh [join $out \n]; close $fh
lassign [runpost gm $d] rc f
absent gm_post_corner_bad $f gm_ms id_ua
if {$rc != 0} { pass gm_post_corner_bad_rc } else { fail gm_post_corner_bad_rc "exit 0" }

# ngspice: the drive fixture's static pins at every tuning code, with trim codes of either parity: each pin at
# VDDB or 0 within 1 % (a bit pasted unbracketed into its B source once drove B0 to 1.6 V at code 3)
foreach code {0 1 2 3 4 5 6 7} trim {15 9 6 0 10 5 3 12} {
    set d [newdir drive_pins_$code]
    if {[catch {runcase drive_pins $d [list ".param vdd=1.2 vcore=0.3" ".include [file join $root benches drive.spice]" ".param code=$code trim=$trim"]} msg]} {
        fail drive_pins_$code $msg; continue
    }
    set fh [open [file join $d pins.txt] r]; set line [string trim [read $fh]]; close $fh
    set vals [lrange $line 1 end]
    if {[lindex $line 0] ne "pins" || [llength $vals] != 8} { fail drive_pins_$code "garbled pins.txt: $line"; continue }
    set vb [lindex $vals 7]
    set want {}
    foreach k {2 1 0} { lappend want [expr {($code >> $k) & 1}] }
    foreach k {3 2 1 0} { lappend want [expr {($trim >> $k) & 1}] }
    set bad {}
    foreach v [lrange $vals 0 6] b $want n {B2 B1 B0 T3 T2 T1 T0} {
        if {abs($v - $b*$vb*1e6/(1e6 + 1e3)) > 0.01*$vb} { lappend bad "$n=$v (want [expr {$b ? {VDDB} : 0}])" }
    }
    if {$bad eq ""} { pass drive_pins_$code } else { fail drive_pins_$code [join $bad {, }] }
}

# ngspice: the gm bench's own deck on a known stand-in (tests/cases/gm_vccs.spice), through post.tcl gm
set d [newdir gm_vccs]
set fh [open [file join $here cases gm_vccs.spice] r]; set head [read $fh]; close $fh
set fh [open [file join $root benches gm.spice] r]; set bench [split [read $fh] \n]; close $fh
# the netlist's and the passives' .include lines left out; the drive fixture (rails, trim code) kept, by its path;
# the bench's target current replaced by the stand-in's 152 uA (the bench's line must be there)
set body {}
set ntarget 0
foreach l [lrange $bench 1 end] {
    if {[string match ".include drive.spice*" $l]} { lappend body ".include [file join $root benches drive.spice]"; continue }
    if {[string match .include* $l]} continue
    if {[regexp {^\.param itrim=\S+$} $l]} { lappend body ".param itrim=152u"; incr ntarget; continue }
    lappend body $l
}
if {$ntarget == 1} { pass gm_vccs_target_line } else { fail gm_vccs_target_line "benches/gm.spice holds $ntarget '.param itrim=' lines, not one" }
set fh [open [file join $d gm_vccs.spice] w]; puts $fh $head; puts $fh [join $body \n]; close $fh
set cwd [pwd]; cd $d
set rc [catch {exec ngspice -b gm_vccs.spice > ng.log 2>@1} msg]
cd $cwd
if {$rc} { fail gm_vccs "ngspice failed: $msg (see [file join $d ng.log])" } else {
    set env(SIGNOFF_TEMP) 85
    lassign [runpost gm $d] rc f
    near gm_vccs_code [fig $f trim_code] 6 0
    near gm_vccs_gm [fig $f gm_ms] 3.72416 0.005
    near gm_vccs_untrimmed [fig $f gm_untrimmed_ms] 3.84054 0.005
    near gm_vccs_id [fig $f id_ua] 175.06 0.05
    near gm_vccs_target [fig $f trim_target_ua] 152.0 1e-6
    near gm_vccs_id27_6 [fig $f id27_c6_ua] 151.70 0.05
    near gm_vccs_id27_7 [fig $f id27_c7_ua] 153.94 0.05
    near gm_vccs_search0 [fig $f gm27_c0_ms] 2.90 0.005
    near gm_vccs_search9 [fig $f gm27_c9_ms] 3.35 0.005
    near gm_vccs_search15 [fig $f gm27_c15_ms] 3.65 0.005
    near gm_vccs_trim_lo [fig $f trim_lo_pct] -12.1212 0.15
    near gm_vccs_trim_hi [fig $f trim_hi_pct] 10.6061 0.15
    near gm_vccs_step_max [fig $f trim_step_max_pct] 1.7241 0.15
    near gm_vccs_step_min [fig $f trim_step_min_pct] 1.3889 0.15
    if {$rc == 0} { pass gm_vccs_rc } else { fail gm_vccs_rc "exit $rc" }
}
set env(SIGNOFF_TEMP) 27
set d [newdir gm_missing]
lassign [runpost gm $d] rc f
absent gm_missing_nothing $f gm_ms id_ua trim_code gm_untrimmed_ms
if {$rc != 0} { pass gm_missing_rc } else { fail gm_missing_rc "exit 0" }

# ============================================================================================ Fourier gain
# synthetic: vin 3.6 mV at 2.44 GHz, vout 5x with a phase, a DC level and a 2nd harmonic; uneven steps
proc fwave {g} {
    set f 2.44e9; set w [expr {6.283185307179586*$f}]
    set t {}; set vo {}; set vi {}
    set tt 0.0; set k 0
    while {$tt < 100e-9} {
        lappend t $tt
        lappend vi [expr {3.6e-3*sin($w*$tt)}]
        lappend vo [expr {0.3 + $g*3.6e-3*sin($w*$tt + 1.0) + 1e-3*sin(2*$w*$tt)}]
        set tt [expr {$tt + ($k % 2 ? 6e-12 : 14e-12)}]
        incr k
    }
    list $t $vo $vi
}
lassign [fwave 5.0] t vo vi
set r [ok fourier_synth { meas::fourier_gain $t $vo $vi 2.44e9 40 }]
if {$r ne ""} { near fourier_synth [dict get $r gain_db] [expr {20*log10(5.0)}] 2e-3 }
lassign [fwave 0.2] t vo vi
set r [ok fourier_loss { meas::fourier_gain $t $vo $vi 2.44e9 40 }]
if {$r ne ""} { near fourier_loss [dict get $r gain_db] [expr {20*log10(0.2)}] 2e-3 }
raises fourier_too_short { meas::fourier_gain [lrange $t 0 2000] [lrange $vo 0 2000] [lrange $vi 0 2000] 2.44e9 40 }
# every 8th sample (80 ps steps, 1/5 period) is too coarse and must fail
set tc {}; set voc {}; set vic {}; set k 0
foreach a $t b $vo c $vi { if {$k % 8 == 0} { lappend tc $a; lappend voc $b; lappend vic $c }; incr k }
raises fourier_coarse { meas::fourier_gain $tc $voc $vic 2.44e9 40 }
raises fourier_no_input { meas::fourier_gain $t $vo [lrepeat [llength $t] 0.0] 2.44e9 40 }
# ngspice: gain 4 through a 100 ohm / 0.5 pF low-pass, through post.tcl tran
set d [newdir fourier_rc]
if {![catch {runcase fourier_rc $d} msg]} {
    lassign [runpost tran $d] rc f
    set wrc [expr {6.283185307179586*2.44e9*100*0.5e-12}]
    near fourier_rc [fig $f gain_db] [expr {20*log10(4/sqrt(1 + $wrc**2))}] 0.02
} else { fail fourier_rc $msg }
set d [newdir fourier_missing]
lassign [runpost tran $d] rc f
absent fourier_missing_nothing $f gain_db

# ============================================================================================ load-tank f0
# benches/lib/core_f0.tcl: the peak of |v(OUT)| for 1 A into OUT. A parallel R, L, C on the deck's sweep
# (1.8-3.2 GHz, 1 MHz steps): |Z| peaks at 1/(2 pi sqrt(LC)).
set f0post [file join $root benches lib core_f0.tcl]
proc runf0 {dir} {
    set rc 0
    if {[catch {exec tclsh $::f0post $dir 2>@1} out opts]} { set rc 1 }
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set figs $k $v }
    }
    list $rc $figs $out
}
# zfun: a script of f (Hz) giving {re im} of the impedance
proc f0_fixture {d icore zfun} {
    wkv [file join $d core_f0_op.txt] icore $icore
    set rows {}
    for {set k 0} {$k <= 1400} {incr k} {
        set f [expr {1.8e9 + $k*1e6}]
        lappend rows [list $f {*}[apply $zfun $f]]
    }
    wtable [file join $d core_f0_ac.txt] {frequency v(out) v(out)} $rows
}
# parallel R, L, C
proc zrlc {r l c} {
    list f [string map [list @R $r @L $l @C $c] {
        set w [expr {2*acos(-1)*$f}]
        meas::cdiv {1.0 0.0} [list [expr {1.0/@R}] [expr {$w*@C - 1.0/($w*@L)}]]
    }]
}
set d [newdir f0_live]
f0_fixture $d 1.68e-4 [zrlc 600 3.5e-9 1.2e-12]
lassign [runf0 $d] rc f
near f0_rlc [fig $f f0_ghz] [expr {1.0/(2*acos(-1)*sqrt(3.5e-9*1.2e-12))/1e9}] 1e-3
if {$rc == 0} { pass f0_live_rc } else { fail f0_live_rc "exit $rc" }
# C x 0.5: f0 x sqrt(2) would leave the sweep; C x 0.7 moves it to 2.9356 GHz (a factor 2 in C is caught)
set d [newdir f0_c07]
f0_fixture $d 1.68e-4 [zrlc 600 3.5e-9 0.84e-12]
lassign [runf0 $d] rc f
near f0_rlc_c07 [fig $f f0_ghz] [expr {1.0/(2*acos(-1)*sqrt(3.5e-9*0.84e-12))/1e9}] 1e-3
# C x 2: f0 at 1.737 GHz, below the sweep: the peak sits at the edge and no figure is printed
set d [newdir f0_edge]
f0_fixture $d 1.68e-4 [zrlc 600 3.5e-9 2.4e-12]
lassign [runf0 $d] rc f
absent f0_edge_nothing $f f0_ghz
if {$rc != 0} { pass f0_edge_rc } else { fail f0_edge_rc "exit 0" }
# two resonances of unequal height, in both orders: the higher one is f0
proc ztwo {fa ra fb rb} {
    list f [string map [list @FA $fa @RA $ra @FB $fb @RB $rb] {
        set za [expr {@RA/(1 + (($f - @FA)/30e6)**2)}]
        set zb [expr {@RB/(1 + (($f - @FB)/30e6)**2)}]
        list [expr {$za + $zb}] 0.0
    }]
}
set d [newdir f0_two_lo]
f0_fixture $d 1.68e-4 [ztwo 2.2e9 600 2.7e9 400]
lassign [runf0 $d] rc f
near f0_two_low_higher [fig $f f0_ghz] 2.2 1e-3
set d [newdir f0_two_hi]
f0_fixture $d 1.68e-4 [ztwo 2.2e9 400 2.7e9 600]
lassign [runf0 $d] rc f
near f0_two_high_higher [fig $f f0_ghz] 2.7 1e-3
# dead bias: 50 uA on VDDC prints nothing and says why
set d [newdir f0_dead]
f0_fixture $d 5.0e-5 [zrlc 600 3.5e-9 1.2e-12]
lassign [runf0 $d] rc f out
absent f0_dead_nothing $f f0_ghz
if {$rc != 0 && [regexp {dead bias} $out]} { pass f0_dead_rc } else { fail f0_dead_rc "exit $rc: $out" }
# missing sweep, garbled sweep, missing operating point: no figure, non-zero exit
set d [newdir f0_missing]
wkv [file join $d core_f0_op.txt] icore 1.68e-4
lassign [runf0 $d] rc f
absent f0_missing_nothing $f f0_ghz
if {$rc != 0} { pass f0_missing_rc } else { fail f0_missing_rc "exit 0" }
set d [newdir f0_garbled]
f0_fixture $d 1.68e-4 [zrlc 600 3.5e-9 1.2e-12]
set fh [open [file join $d core_f0_ac.txt] a]; puts $fh "3.3e9 1"; close $fh
lassign [runf0 $d] rc f
absent f0_garbled_nothing $f f0_ghz
if {$rc != 0} { pass f0_garbled_rc } else { fail f0_garbled_rc "exit 0" }
set d [newdir f0_noop]
f0_fixture $d 1.68e-4 [zrlc 600 3.5e-9 1.2e-12]
file delete [file join $d core_f0_op.txt]
lassign [runf0 $d] rc f
absent f0_noop_nothing $f f0_ghz
# the same through ngspice: the deck's wrdata format, on a real RLC
set d [newdir f0_rlc_deck]
if {![catch {runcase f0_rlc $d} msg]} {
    lassign [runf0 $d] rc f
    near f0_rlc_ngspice [fig $f f0_ghz] [expr {1.0/(2*acos(-1)*sqrt(3.5e-9*1.2e-12))/1e9}] 1e-3
} else { fail f0_rlc_ngspice $msg }

# ============================================================================================ R_G at DC
# benches/lib/feed.tcl: rg_kohm = dv / irg from feed_op.txt, both positive (VG held above G)
set feedpost [file join $root benches lib feed.tcl]
proc runfeed {dir} {
    set rc 0
    if {[catch {exec tclsh $::feedpost $dir 2>@1} out opts]} { set rc 1 }
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set figs $k $v }
    }
    list $rc $figs $out
}
# known answers: 20 mV over 37.5 k, and 20 mV over 18.75 k (a factor of 2 apart, 0.01 kohm tolerance)
foreach {name r} {feed_37k5 37500.0 feed_18k75 18750.0} {
    set d [newdir $name]
    wkv [file join $d feed_op.txt] dv 0.02 irg [expr {0.02/$r}]
    lassign [runfeed $d] rc f
    near $name [fig $f rg_kohm] [expr {$r/1e3}] 0.01
    if {$rc == 0} { pass ${name}_rc } else { fail ${name}_rc "exit $rc" }
}
# the current of the other sign (VG's source read in place of G's), or VG below G: no figure, non-zero exit
foreach {name dv irg} {feed_irg_sign 0.02 -5.333e-7 feed_dv_sign -0.02 5.333e-7 feed_irg_zero 0.02 0} {
    set d [newdir $name]
    wkv [file join $d feed_op.txt] dv $dv irg $irg
    lassign [runfeed $d] rc f
    absent ${name}_nothing $f rg_kohm
    if {$rc != 0} { pass ${name}_rc } else { fail ${name}_rc "exit 0" }
}
# missing file, a missing value, a garbled value, a garbled line, a value given twice
set d [newdir feed_missing]
lassign [runfeed $d] rc f
absent feed_missing_nothing $f rg_kohm
if {$rc != 0} { pass feed_missing_rc } else { fail feed_missing_rc "exit 0" }
foreach {name body} {
    feed_no_irg "dv 0.02"
    feed_nan "dv 0.02\nirg nan"
    feed_text "dv 0.02\nirg 5.333e-7 A"
    feed_twice "dv 0.02\nirg 5.333e-7\nirg 5.333e-7"
    feed_extra "dv 0.02\nirg 5.333e-7\nvg 0.39"
} {
    set d [newdir $name]
    set fh [open [file join $d feed_op.txt] w]; puts $fh [subst -nocommands -novariables $body]; close $fh
    lassign [runfeed $d] rc f
    absent ${name}_nothing $f rg_kohm
    if {$rc != 0} { pass ${name}_rc } else { fail ${name}_rc "exit 0" }
}
# the same through ngspice: the bench's sources and .control block on a 37.5 kohm resistor
set d [newdir feed_r_deck]
if {![catch {runcase feed_r $d} msg]} {
    lassign [runfeed $d] rc f
    near feed_r_ngspice [fig $f rg_kohm] 37.5 0.01
} else { fail feed_r_ngspice $msg }

# ============================================================================================ the model
# the fit's arithmetic and the compiled model (needs make model): tests/model.tcl
source [file join $here model.tcl]

# ============================================================================================ datasheet
# doc/datasheet.tcl: the figures it computes (min / typ / max, the worst and its margin) and the inputs it reads
source [file join $root doc datasheet.tcl]
proc fv {corner value {at {}} {sample ""}} {
    set w "$corner[join [lmap {k x} $at {string cat " " $k = $x}] {}][expr {$sample ne "" ? " sample $sample" : ""}]"
    dict create corner $corner at $at sample $sample value $value where $w
}
# an "at least" row: the worst is the least, in both orders; typ is the tt figure
set v1 [list [fv tt 13.7] [fv slow 11.1] [fv fast 13.1]]
foreach {name vals} [list order1 $v1 order2 [lreverse $v1]] {
    set sm [ds::summary $vals 8 ""]
    near ds_min_${name}_margin [dict get $sm margin] 3.1 1e-9
    if {[dict get $sm worst_where] eq "slow"} { pass ds_min_${name}_where } else { fail ds_min_${name}_where "worst at '[dict get $sm worst_where]'" }
    near ds_min_${name}_least [dict get $sm least] 11.1 1e-12
    near ds_min_${name}_greatest [dict get $sm greatest] 13.7 1e-12
    near ds_min_${name}_typ [dict get $sm typ] 13.7 1e-12
}
# an "at most" row: the worst is the greatest, in both orders
set v2 [list [fv tt 5.48] [fv slow 5.28] [fv fast 5.77]]
foreach {name vals} [list order1 $v2 order2 [lreverse $v2]] {
    set sm [ds::summary $vals "" 7.5]
    near ds_max_${name}_margin [dict get $sm margin] 1.73 1e-9
    if {[dict get $sm worst_where] eq "fast"} { pass ds_max_${name}_where } else { fail ds_max_${name}_where "worst at '[dict get $sm worst_where]'" }
}
# a row with both limits: the figure nearer its limit is the worst, either side, in both orders
foreach {name vals want wh} [list \
        lo1 [list [fv tt 3.3] [fv slow 2.9] [fv fast 3.6]] 0.067 slow \
        lo2 [list [fv fast 3.6] [fv slow 2.9] [fv tt 3.3]] 0.067 slow \
        hi1 [list [fv tt 3.3] [fv slow 3.0] [fv fast 3.8]] 0.029 fast \
        hi2 [list [fv fast 3.8] [fv slow 3.0] [fv tt 3.3]] 0.029 fast] {
    set sm [ds::summary $vals 2.833 3.829]
    near ds_both_${name}_margin [dict get $sm margin] $want 1e-9
    if {[dict get $sm worst_where] eq $wh} { pass ds_both_${name}_where } else { fail ds_both_${name}_where "worst at '[dict get $sm worst_where]'" }
}
# unmet: a negative margin, not its size
near ds_unmet_margin [dict get [ds::summary [list [fv tt -9.0] [fv fast -8.0]] "" -10] margin] -2.0 1e-12
# mismatch samples: typ is the mean of the tt samples (not of every corner's); slow's 3.0 (0.167 above 2.833) is
# nearer its limit than fast's 3.6 (0.229 below 3.829)
set sm [ds::summary [list [fv tt 3.2 {} 1] [fv tt 3.4 {} 2] [fv slow 3.0 {} 1] [fv fast 3.6 {} 1]] 2.833 3.829]
near ds_typ_mean_tt [dict get $sm typ] 3.3 1e-12
if {[dict get $sm worst_where] eq "slow sample 1"} { pass ds_samples_where } else { fail ds_samples_where "worst at '[dict get $sm worst_where]'" }
if {[dict get [ds::summary [list [fv slow 1.0]] 0 ""] typ] eq ""} { pass ds_typ_no_tt } else { fail ds_typ_no_tt "a typ without a tt figure" }
raises ds_summary_empty { ds::summary {} 1 "" }
raises ds_summary_nolimit { ds::summary [list [fv tt 1.0]] "" "" }
# the run folder of a figure, from values.csv's where
set cs {tt slow fast}
foreach {where bench want} {"slow tramp=1u" startup spec/startup/slow_tramp_1u "tt sample 15" gm spec/gm/tt_sample_15 "fast" rf spec/rf/fast} {
    set got [ds::run_folder $bench [ds::where_parse $where $cs]]
    if {$got eq $want} { pass "ds_folder_$bench" } else { fail "ds_folder_$bench" "got $got, want $want" }
}
raises ds_where_corner { ds::where_parse "nokit" $cs }
raises ds_where_garbled { ds::where_parse "tt tramp" $cs }
raises ds_where_sample { ds::where_parse "tt sample x" $cs }
# values.csv: a good file, then garbled ones (header, field count, number, row, corner) and a missing one
set d [newdir ds_values]
# the datasheet's reader of the trim against the secondary's resistance (runs/crossings.md part 7): two known
# lines in the record's order (unequal, so a swap shows), a line of another case ignored, a missing figure fails
set rs_text "- `signoff sim ...`\n  gm tt xfmr_rsec_scale=0.5 trim_code=0.0: gm_ms=3.3, trim_code=7, gm_untrimmed_ms=3.5\n  rf tt: gain_db=13\n  gm tt xfmr_rsec_scale=1.5: gm_ms=3.31, trim_code=9, gm_untrimmed_ms=3.1\n"
set rs [ds::rsec_rows $rs_text]
if {$rs eq {{0.5 3.5 7 3.3} {1.5 3.1 9 3.31}}} { pass ds_rsec_rows } else { fail ds_rsec_rows "got $rs" }
raises ds_rsec_missing { ds::rsec_rows "  gm tt xfmr_rsec_scale=0.5: gm_ms=3.3, trim_code=7\n" }
if {[ds::rsec_rows "nothing here\n"] eq ""} { pass ds_rsec_none } else { fail ds_rsec_none "not empty" }

proc wfile {path txt} { set fh [open $path w]; puts -nonewline $fh $txt; close $fh }
wfile [file join $d ok.csv] "row,where,value,unit,netlist\ngain,tt,13.68,dB,schematic\ngain,slow tramp=1u,11.05,dB,schematic\n"
set vv [ok ds_values_ok { ds::values_read [file join $d ok.csv] {gain nf} $cs }]
if {[llength $vv] == 2 && [dict get [lindex $vv 1] corner] eq "slow" && [dict get [lindex $vv 1] at] eq {tramp 1u}} { pass ds_values_fields } else { fail ds_values_fields "read '$vv'" }
foreach {name txt} {
    header "row,where,value,unit\ngain,tt,13.68,dB\n"
    fields "row,where,value,unit,netlist\ngain,tt,13.68,dB\n"
    number "row,where,value,unit,netlist\ngain,tt,13.6x,dB,schematic\n"
    nan    "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n"
    row    "row,where,value,unit,netlist\ngainz,tt,13.68,dB,schematic\n"
    corner "row,where,value,unit,netlist\ngain,nokit,13.68,dB,schematic\n"
    empty  "row,where,value,unit,netlist\n"
} {
    wfile [file join $d $name.csv] [subst -nocommands -novariables $txt]
    raises ds_values_$name [list ds::values_read [file join $d $name.csv] {gain nf} $cs]
}
raises ds_values_missing { ds::values_read [file join $d none.csv] {gain} $cs }
# the TOML subset: an include, inline tables and arrays; a line it can't read fails
wfile [file join $d inc.toml] "kind = \"models\"\n\[\[corner\]\]\nname = \"tt\"   # typical\nparams = {vcore = 0.30}\n"
wfile [file join $d top.toml] "include = \"inc.toml\"\n\[\[spec\]\]\nname = \"s\"\nmin = -10\nat = {tramp = \[\"1u\", \"1m\"\]}\nstretch = true\n"
set tb [ok ds_toml_read { ds::toml_read top.toml $d }]
set sp [lindex [ds::tables $tb spec] 0]
set cr [lindex [ds::tables $tb corner] 0]
if {[dict get $sp at] eq {tramp {1u 1m}} && [dict get $sp min] == -10 && [dict get $cr params] eq {vcore 0.30} && [dict get $sp stretch]} { pass ds_toml_values } else { fail ds_toml_values "read '$sp' '$cr'" }
wfile [file join $d bad.toml] "\[\[spec\]\]\nname = \"s\nmin = 3\n"
raises ds_toml_garbled { ds::toml_read bad.toml $d }
wfile [file join $d bad2.toml] "\[\[spec\]\]\nmin 3\n"
raises ds_toml_noequals { ds::toml_read bad2.toml $d }
# signoff's status of a row, from report.json's dict
set rep [dict create checks [dict create spec [dict create items [list [dict create name gain status pass text x] [dict create name iip3 status fail text "no bench"]] notes [list "stretch row nf_typ, missed on the schematic: 5.9 dB"]]]]
foreach {name row st want} {pass gain 0 met fail iip3 0 "failed: no bench" stretch nf_typ 1 "stretch, missed"} {
    set got [ds::row_status $rep $row $st]
    if {$got eq $want} { pass ds_status_$name } else { fail ds_status_$name "got '$got'" }
}
raises ds_status_missing { ds::row_status $rep nf 0 }
raises ds_status_stretch_missing { ds::row_status $rep power_core 1 }
# the note as signoff writes it when every cell is extracted: "missed:" and "met:" with no "on the schematic"
set rep2 [dict create checks [dict create spec [dict create items {} notes [list "stretch row nf_typ, missed: 5.84 dB (at most 5.5) at tt" "stretch row power_core, met: 49.5 uW (at most 50) at tt"]]]]
foreach {name row want} {extracted_missed nf_typ "stretch, missed" extracted_met power_core "stretch, met"} {
    set got [ds::row_status $rep2 $row 1]
    if {$got eq $want} { pass ds_status_$name } else { fail ds_status_$name "got '$got'" }
}
# the recorded CSVs: absent is "", a wrong header or field count fails
if {[ds::csv_read [file join $d none.csv] {a b}] eq ""} { pass ds_csv_absent } else { fail ds_csv_absent "not empty" }
wfile [file join $d r.csv] "a,b\n1,2\n"
if {[ds::csv_read [file join $d r.csv] {a b}] eq {{1 2}}} { pass ds_csv_ok } else { fail ds_csv_ok "read wrong" }
raises ds_csv_header { ds::csv_read [file join $d r.csv] {a c} }
wfile [file join $d r2.csv] "a,b\n1\n"
raises ds_csv_fields { ds::csv_read [file join $d r2.csv] {a b} }
# the NF curve: a single point draws nothing; a sweep gives each point's NF (1 nV/rtHz rising 1 nV/rtHz per GHz)
wtable [file join $d rf_noise.txt] {frequency inoise_spectrum} {{2.44e9 1.4e-9}}
if {[ds::nf_curve $d] eq ""} { pass ds_nf_single } else { fail ds_nf_single "a curve from one point" }
nf_sweep $d 0.0
set nc [ds::nf_curve $d]
near ds_nf_points [llength $nc] 61 0
near ds_nf_f [lindex $nc 30 0] 2.44 1e-9
near ds_nf_value [lindex $nc 30 1] [meas::nf_db 1.3e-9 50] 1e-9
# the K curve from a stab file: the 3 dB pad (K = (1 + a^4)/(2 a^2)) and the potentially unstable point
set a 0.7079458
wtable [file join $d stab_sp.txt] {frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2} \
    [list [list 1e9 0 0 $a 0 $a 0 0 0] [list 2e9 0.5 0 0.1 0 5 0 0.5 0] [list 3e9 0.5 0 0.1 0 5 0 0.5 0]]
set kc [ok ds_stab_curve { ds::stab_curve $d }]
near ds_stab_k0 [lindex $kc 0 1] [expr {(1 + $a**4)/(2*$a**2)}] 1e-9
near ds_stab_k1 [lindex $kc 1 1] 0.5625 1e-12
near ds_stab_mu1 [lindex $kc 1 2] [expr {2.0/3}] 1e-12
file delete [file join $d stab_sp.txt]
raises ds_stab_missing { ds::stab_curve $d }
# the generator itself: a missing run folder, and a run whose values.csv is garbled, fail with a message and
# write nothing
set gen [file join $root doc datasheet.tcl]
set rc [catch {exec tclsh $gen [file join $d norun] 2>@1} out]
if {$rc && [string match "*missing*" $out]} { pass ds_gen_norun } else { fail ds_gen_norun "exit $rc: $out" }
set rd [file join $d run]
file mkdir [file join $rd spec]
wfile [file join $rd spec values.csv] "row,where,value,unit,netlist\ngain,tt,13.6x,dB,schematic\n"
set before [expr {[file exists [file join $root doc datasheet.md]] ? [file mtime [file join $root doc datasheet.md]] : 0}]
set rc [catch {exec tclsh $gen $rd 2>@1} out]
set after [expr {[file exists [file join $root doc datasheet.md]] ? [file mtime [file join $root doc datasheet.md]] : 0}]
if {$rc && [string match "*values.csv*not a number*" $out] && $before == $after} { pass ds_gen_garbled } else { fail ds_gen_garbled "exit $rc: $out" }

# ============================================================================================ two tones
source [file join $here twotone.tcl]

# ============================================================================================ power-down
source [file join $here wake.tcl]

# ============================================================================================ the chip's netlist
# netlist/thaboost_ic.spice holds the chip twice: thaboost_ic (the devices, which the assembly's LVS compares) and
# thaboost_ic_wired (what the benches simulate). The two must hold the same ports and cell instances; the wired one
# adds only capacitors from a net to VSS. ic_differences returns what differs ("" when they agree).
proc ic_subckts {text} {
    set subs [dict create]; set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set cur [lindex $w 1]; dict set subs $cur [dict create ports [lrange $w 2 end] x {} c {} other {}]; continue }
        if {[string tolower [lindex $w 0]] eq ".ends"} { set cur ""; continue }
        if {$cur eq ""} continue
        switch -glob -- [string tolower [lindex $w 0]] {
            x* { dict with subs $cur { lappend x [join $w " "] } }
            c* { dict with subs $cur { lappend c [join $w " "] } }
            default { dict with subs $cur { lappend other [join $w " "] } }
        }
    }
    return $subs
}
proc ic_differences {text} {
    set s [ic_subckts $text]
    foreach n {thaboost_ic thaboost_ic_wired} { if {![dict exists $s $n]} { return "no .subckt $n" } }
    set a [dict get $s thaboost_ic]; set b [dict get $s thaboost_ic_wired]
    set out {}
    if {[dict get $a ports] ne [dict get $b ports]} { lappend out "ports differ" }
    if {[lsort [dict get $a x]] ne [lsort [dict get $b x]]} { lappend out "cell instances differ" }
    if {[llength [dict get $a c]] || [llength [dict get $a other]]} { lappend out "thaboost_ic holds elements other than cells" }
    if {[llength [dict get $b other]]} { lappend out "thaboost_ic_wired holds elements other than cells and capacitors" }
    foreach c [dict get $b c] { if {[llength $c] != 4 || [lindex $c 2] ne "VSS"} { lappend out "'$c' is not a capacitor to VSS" } }
    if {![llength [dict get $a x]]} { lappend out "no cells" }
    join $out "; "
}
set fh [open [file join $root netlist thaboost_ic.spice] r]; set ictext [read $fh]; close $fh
set r [ic_differences $ictext]
if {$r eq ""} { pass ic_netlist_same_cells } else { fail ic_netlist_same_cells $r }
# a slip in one of the two (G and VG swapped at the feed in the wired copy) and a resistor in the wired copy: caught
set slip [regsub {(\.subckt thaboost_ic_wired[^\n]*\n)xfeed RFIN G VG VSS gate_feed} $ictext "\\1xfeed RFIN VG G VSS gate_feed"]
if {$slip eq $ictext} { fail ic_netlist_slip "the test could not plant its slip" } elseif {[ic_differences $slip] ne ""} { pass ic_netlist_slip } else { fail ic_netlist_slip "not caught" }
set slip [regsub {\ncw_(\S+) (\S+) VSS \S+} $ictext "\nrw_\\1 \\2 VSS 5"]
if {$slip eq $ictext} { fail ic_netlist_resistor "the test could not plant its slip" } elseif {[ic_differences $slip] ne ""} { pass ic_netlist_resistor } else { fail ic_netlist_resistor "not caught" }
if {[ic_differences "* nothing\n"] ne ""} { pass ic_netlist_empty } else { fail ic_netlist_empty "an empty netlist agreed" }

# ============================================================================================ trim codes
source [file join $here rb_codes.tcl]

# ============================================================================================ benches (cells needed)
# THABOOST_CONFIG names another configuration (e.g. one whose cells are stand-ins) for trying this part
set config [expr {[info exists env(THABOOST_CONFIG)] ? $env(THABOOST_CONFIG) : "signoff/thaboost.toml"}]
if {1} {
    set cells [glob -nocomplain [file join $root build xschem *.spice]]
    if {$config ne "signoff/thaboost.toml"} { set cells $config }
    foreach b {rf stab} must {gain_db kmin} {
        if {$cells eq ""} { fail signoff_${b}_live "no cells in build/xschem (run make netlist)"; fail signoff_${b}_dead "no cells"; continue }
        set cwd [pwd]; cd $root
        set live [catch {exec signoff sim $config $b --corner tt 2>@1} out1]
        set dead [catch {exec signoff sim $config $b --corner tt --at vdd=0 2>@1} out2]
        cd $cwd
        if {[regexp "\\m$must\\s*=\\s*\\S+" $out1]} { pass signoff_${b}_live } else { fail signoff_${b}_live "no $must at tt:\n$out1" }
        set names [expr {$b eq "rf" ? {gain_db s11_db nf_db f0_ghz} : {kmin mu_min delta_max f_kmin_ghz}}]
        set there {}
        foreach n $names { if {[regexp "\\m$n\\s*=\\s*\[-0-9.\]" $out2]} { lappend there $n } }
        # the post script must have run and said why (else an unrun bench would pass)
        if {$there eq "" && [regexp {dead bias} $out2]} { pass signoff_${b}_dead } else { fail signoff_${b}_dead "printed '$there' with VDDB at 0, or no dead-bias message:\n$out2" }
    }
}

# ============================================================================================ verdict
set misses {}
set mf [file join $here misses.txt]
if {[file readable $mf]} {
    set fh [open $mf r]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend misses [lindex $line 0] }
    }
    close $fh
}
set unlisted [lmap n $failed_names { expr {$n in $misses ? [continue] : $n} }]
foreach n $misses { if {$n ni $failed_names} { puts "note  listed miss '$n' did not fail: remove it from tests/misses.txt" } }
file delete -force $tmp
puts "$npass passed, $nfail failed"
exit [expr {[llength $unlisted] ? 1 : 0}]
