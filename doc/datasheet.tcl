# thaboost datasheet generator: tclsh doc/datasheet.tcl RUN [COMMIT]   (make datasheet RUN=... [COMMIT=...])
#
# This script GENERATES doc/datasheet.md and its curves doc/ds_*.png (gnuplot, pngcairo); edit this script,
# never its output. It reads one finished `signoff run signoff/thaboost.toml` folder RUN (default
# build/signoff/thaboost): spec/values.csv (every figure), report.json (signoff's status of each row) and the
# benches' run folders spec/BENCH/CORNER[...]/ (wrdata files, post.log). The rows, limits and corners come from
# signoff/thaboost.toml and the locked signoff/thaboost.limits.toml that it includes, what is open from
# signoff/pending, and two recorded files of the tree when they are there: runs/two-tone.csv and runs/sweeps.csv.
# The commit of the tree that made RUN: the argument COMMIT, else the file RUN/commit, else "commit not
# recorded". Every input that a part of the datasheet needs must be there and readable: a missing or garbled
# one stops the generator with a message (exit 1); only runs/two-tone.csv and runs/sweeps.csv, when absent,
# are reported in the datasheet as not recorded. It computes min / typ / max and the margin of each row
# (tests/run.tcl checks them), and K, mu and NF curves with benches/lib/measure.tcl.

package require csv
set ds_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $ds_root benches lib measure.tcl]

namespace eval ds {
    variable corners_order {tt slow fast}
}

proc ds::slurp {path} {
    if {![file readable $path]} { error "$path: missing" }
    set fh [open $path r]; set t [read $fh]; close $fh
    return $t
}

# ------------------------------------------------------------------------------------------------ TOML subset
# The configuration's TOML as these files write it: [table] and [[array-of-tables]] headers, key = value with
# value a "string", a number, true / false, a one-line [array] or { inline = table }; # comments. Anything else
# is an error naming the line. Returns a list of {header dict} in file order; `include` is followed (paths
# relative to root), its tables first.
proc ds::toml_value {s iv} {
    upvar 1 $iv i
    set s_len [string length $s]
    while {$i < $s_len && [string is space [string index $s $i]]} { incr i }
    set c [string index $s $i]
    if {$c eq "\""} {
        set j [string first "\"" $s [expr {$i+1}]]
        if {$j < 0} { error "unterminated string" }
        set v [string range $s [expr {$i+1}] [expr {$j-1}]]
        set i [expr {$j+1}]
        return $v
    }
    if {$c eq "\[" || $c eq "\{"} {
        set close [expr {$c eq "\[" ? "\]" : "\}"}]
        incr i
        set out {}
        while 1 {
            while {$i < $s_len && [string is space [string index $s $i]]} { incr i }
            if {[string index $s $i] eq $close} { incr i; return $out }
            if {$c eq "\{"} {
                if {![regexp {\A\s*([A-Za-z0-9_]+)\s*=} [string range $s $i end] m k]} { error "bad inline table" }
                incr i [string length $m]
                lappend out $k
            }
            lappend out [toml_value $s i]
            while {$i < $s_len && [string is space [string index $s $i]]} { incr i }
            set c2 [string index $s $i]
            if {$c2 eq ","} { incr i } elseif {$c2 ne $close} { error "expected , or $close" }
        }
    }
    if {[regexp {\A(true|false|[-+]?[0-9][0-9_.eE+-]*)} [string range $s $i end] m]} {
        incr i [string length $m]
        return $m
    }
    error "unreadable value"
}

proc ds::toml_read {path root} {
    set tables {}
    set cur [list "" [dict create]]
    set n 0
    foreach line [split [slurp [file join $root $path]] \n] {
        incr n
        # drop a comment: a # outside a string
        set out ""; set instr 0
        foreach ch [split $line ""] {
            if {$ch eq "\""} { set instr [expr {!$instr}] }
            if {$ch eq "#" && !$instr} break
            append out $ch
        }
        set line [string trim $out]
        if {$line eq ""} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> h] || [regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> h]} {
            lappend tables $cur
            set cur [list $h [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> k rest]} { error "$path line $n: not TOML that this reader knows: '$line'" }
        set i 0
        if {[catch {toml_value $rest i} v]} { error "$path line $n: $v: '$line'" }
        if {[string trim [string range $rest $i end]] ne ""} { error "$path line $n: text after the value: '$line'" }
        if {[lindex $cur 0] eq "" && $k eq "include"} {
            foreach t [toml_read $v $root] { lappend tables $t }
            continue
        }
        set d [lindex $cur 1]; dict set d $k $v; lset cur 1 $d
    }
    lappend tables $cur
    return $tables
}

# the tables of one header, in order
proc ds::tables {tables header} {
    set out {}
    foreach t $tables { if {[lindex $t 0] eq $header} { lappend out [lindex $t 1] } }
    return $out
}

# ------------------------------------------------------------------------------------------------ values
# "CORNER [key=value ...] [sample N]" -> dict corner, at (dict), sample ("" when none)
proc ds::where_parse {where corners} {
    set f [regexp -all -inline {\S+} $where]
    set c [lindex $f 0]
    if {$c ni $corners} { error "where '$where': '$c' is not a corner of the configuration" }
    set at [dict create]; set sample ""
    for {set k 1} {$k < [llength $f]} {incr k} {
        set x [lindex $f $k]
        if {$x eq "sample"} {
            incr k
            set sample [lindex $f $k]
            if {![string is integer -strict $sample] || $sample < 1} { error "where '$where': bad sample number" }
        } elseif {[regexp {^([A-Za-z0-9_]+)=(\S+)$} $x -> a b]} {
            dict set at $a $b
        } else { error "where '$where': can't read '$x'" }
    }
    dict create corner $c at $at sample $sample
}

# the run folder of one figure: spec/BENCH/CORNER[_KEY_VALUE...][_sample_N]
proc ds::run_folder {bench w} {
    set name [dict get $w corner]
    dict for {k v} [dict get $w at] { append name _${k}_$v }
    if {[dict get $w sample] ne ""} { append name _sample_[dict get $w sample] }
    return spec/$bench/$name
}

# signoff's spec/values.csv: header row,where,value,unit,netlist; every row a known row name, a readable
# where and a finite value. Returns a list of dicts: row where corner at sample value unit.
proc ds::values_read {path rows corners} {
    set lines [split [string trim [slurp $path]] \n]
    if {[llength $lines] < 2} { error "$path: no figures" }
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} { error "$path: header '[lindex $lines 0]', expected 'row,where,value,unit,netlist'" }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [csv::split $line]
        if {[llength $f] != 5} { error "$path line $n: [llength $f] fields, expected 5" }
        lassign $f row where value unit
        if {$row ni $rows} { error "$path line $n: row '$row' is not in the configuration" }
        if {![meas::finite $value]} { error "$path line $n: value '$value' is not a number" }
        if {[catch {where_parse $where $corners} w]} { error "$path line $n: $w" }
        lappend out [dict merge $w [dict create row $row where $where value [expr {double($value)}] unit $unit]]
    }
    return $out
}

# min / typ / max and the margin of one row's figures (a list of dicts from values_read, one `at` group).
# lo, hi: the row's limits ("" when it has none). typ: the tt figure, or the mean of the tt samples.
# The worst figure is the one with the least margin; margin = figure - lo or hi - figure (negative: unmet).
# Returns a dict: least least_where greatest greatest_where typ typ_n worst worst_where margin n.
proc ds::summary {vals lo hi} {
    if {[llength $vals] == 0} { error "summary: no figures" }
    if {$lo eq "" && $hi eq ""} { error "summary: the row has no limit" }
    set least ""; set greatest ""; set tsum 0.0; set tn 0
    foreach v $vals {
        set x [dict get $v value]
        if {$least eq "" || $x < [dict get $least value]} { set least $v }
        if {$greatest eq "" || $x > [dict get $greatest value]} { set greatest $v }
        if {[dict get $v corner] eq "tt"} { set tsum [expr {$tsum + $x}]; incr tn }
    }
    set worst ""; set margin ""
    if {$lo ne ""} { set worst $least; set margin [expr {[dict get $least value] - $lo}] }
    if {$hi ne ""} {
        set m [expr {$hi - [dict get $greatest value]}]
        if {$margin eq "" || $m < $margin} { set worst $greatest; set margin $m }
    }
    dict create least [dict get $least value] least_where [dict get $least where] \
        greatest [dict get $greatest value] greatest_where [dict get $greatest where] \
        typ [expr {$tn ? $tsum/$tn : ""}] typ_n $tn \
        worst [dict get $worst value] worst_where [dict get $worst where] margin $margin n [llength $vals]
}

# ------------------------------------------------------------------------------------------------ status
# signoff/pending: "KEY  reason" lines -> list of {key reason}
proc ds::pending_read {path} {
    set out {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^(\S+)\s+(.*)$} $line -> k r]} { error "$path: a key without a reason: '$line'" }
        lappend out [list $k $r]
    }
    return $out
}
proc ds::pending_for {pend key} {
    foreach p $pend { if {[string match [lindex $p 0] $key]} { return [lindex $p 1] } }
    return ""
}

# signoff's status of a row in RUN/report.json: "met", "not met", "failed: TEXT", or for a stretch row
# "stretch, met" / "stretch, missed" (from the spec check's note on it). A row with no status is an error.
proc ds::row_status {report name stretch} {
    set spec [dict get $report checks spec]
    if {$stretch} {
        foreach note [dict get $spec notes] {
            if {[regexp "^stretch row $name, (\[a-z\]+)" $note -> word]} { return "stretch, $word" }
        }
        error "report.json: no note on the stretch row $name"
    }
    foreach it [dict get $spec items] {
        if {[dict get $it name] ne $name} continue
        switch [dict get $it status] {
            pass { return met }
            fail { return "failed: [dict get $it text]" }
            default { return "[dict get $it status]: [dict get $it text]" }
        }
    }
    error "report.json: no item for the row $name"
}

# ------------------------------------------------------------------------------------------------ curves
# rf: f (GHz), gain (dB), S11 (dB) over the .ac sweep of one rf folder (same columns as benches/lib/post.tcl rf)
proc ds::rf_curve {dir} {
    set c [meas::table [file join $dir rf_ac.txt] {frequency v(out) v(out) v(rfin) v(rfin) i(vs) i(vs)} 3]
    meas::check_scale [dict get $c 0] $dir/rf_ac.txt
    set out {}
    foreach f [dict get $c 0] a [dict get $c 1] b [dict get $c 2] p [dict get $c 3] q [dict get $c 4] u [dict get $c 5] w [dict get $c 6] {
        set g [expr {20.0*log10([meas::cabs [meas::cdiv [list $a $b] [list $p $q]]])}]
        lappend out [list [expr {$f/1e9}] $g [meas::s11_db [list $p $q] [list [expr {-$u}] [expr {-$w}]]]]
    }
    return $out
}
# NF (dB) against f (GHz) from rf_noise.txt; "" when the folder holds a single point (no sweep to draw)
proc ds::nf_curve {dir} {
    set c [meas::table [file join $dir rf_noise.txt] {frequency inoise_spectrum} 1]
    if {[llength [dict get $c 0]] < 2} { return "" }
    meas::check_scale [dict get $c 0] $dir/rf_noise.txt
    lmap f [dict get $c 0] n [dict get $c 1] { list [expr {$f/1e9}] [meas::nf_db $n 50.0] }
}
# K, mu, |Delta| against f (GHz) from stab_sp.txt (meas::stability_curves); a point without K is left out
proc ds::stab_curve {dir} {
    set c [meas::table [file join $dir stab_sp.txt] {frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2} 3]
    set f [dict get $c 0]
    meas::check_scale $f $dir/stab_sp.txt
    foreach k {1 3 5 7} nm {s11 s12 s21 s22} {
        set $nm [lmap re [dict get $c $k] im [dict get $c [expr {$k+1}]] { list $re $im }]
    }
    set r [meas::stability_curves $f $s11 $s12 $s21 $s22]
    set out {}
    foreach fi $f k [dict get $r k] mu [dict get $r mu] d [dict get $r delta] {
        if {$k ne "" && $mu ne ""} { lappend out [list [expr {$fi/1e9}] $k $mu $d] }
    }
    if {$out eq ""} { error "$dir: K is undefined at every point" }
    return $out
}
# "name = value" figures of a post.log, each name required
proc ds::postlog {path names} {
    set d [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set d $k $v }
    }
    foreach n $names {
        if {![dict exists $d $n] || ![meas::finite [dict get $d $n]]} { error "$path: no $n" }
    }
    return $d
}
# the gm bench's lines of runs/crossings.md part 7 (the trim against the secondary's DC resistance): a list of
# {scale gm_untrimmed_ms trim_code gm_ms}, in the record's order; a line without one of the figures fails
proc ds::rsec_rows {text} {
    set out {}
    foreach l [split $text \n] {
        if {![regexp {^\s+gm tt xfmr_rsec_scale=([0-9.eE+-]+)[^:]*: (.*)$} $l -> x figs]} continue
        set d [dict create]
        foreach kv [split $figs ,] { if {[regexp {^([a-z_0-9]+)=(\S+)$} [string trim $kv] -> k v]} { dict set d $k $v } }
        foreach k {gm_untrimmed_ms trim_code gm_ms} {
            if {![dict exists $d $k] || ![meas::finite [dict get $d $k]]} { error "runs/crossings.md: the line at xfmr_rsec_scale=$x has no $k" }
        }
        lappend out [list $x [dict get $d gm_untrimmed_ms] [dict get $d trim_code] [dict get $d gm_ms]]
    }
    return $out
}
# a recorded CSV with a fixed header: a list of field lists (a missing file: ""; garbled: an error)
proc ds::csv_read {path header} {
    if {![file exists $path]} { return "" }
    set lines [split [string trim [slurp $path]] \n]
    if {[csv::split [lindex $lines 0]] ne $header} { error "$path: header '[lindex $lines 0]', expected '[join $header ,]'" }
    set out {}; set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [csv::split $line]
        if {[llength $f] != [llength $header]} { error "$path line $n: [llength $f] fields, expected [llength $header]" }
        lappend out $f
    }
    if {$out eq ""} { error "$path: no rows" }
    return $out
}

# ------------------------------------------------------------------------------------------------ output
proc ds::fmt {x} {
    if {$x eq ""} { return "" }
    format %.4g $x
}
# a row's limit as the datasheet prints it
proc ds::limit_text {lo hi} {
    if {$lo ne "" && $hi ne ""} { return "$lo to $hi" }
    if {$lo ne ""} { return "≥ $lo" }
    if {$hi ne ""} { return "≤ $hi" }
    error "a row without a limit"
}
# {a,b,c} for several, a alone
proc ds::brace {l} { expr {[llength $l] > 1 ? "\{[join $l ,]\}" : [lindex $l 0]} }
proc ds::wdat {path rows} {
    set fh [open $path w]
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
}
proc ds::gnuplot {script} {
    variable work
    set p [file join $work plot.gp]
    set fh [open $p w]; puts $fh $script; close $fh
    if {[catch {exec gnuplot $p 2>@1} msg]} { error "gnuplot failed: $msg" }
}

# ================================================================================================ main
# (tests/run.tcl sources this file for its procs; the rest runs only when it is the script)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
package require json
proc die {msg} { puts stderr "datasheet: $msg"; exit 1 }
if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: tclsh doc/datasheet.tcl RUN \[COMMIT\]"; exit 2 }
lassign $argv run commit
cd $ds_root
if {[catch {

if {![file isdirectory $run]} { error "run folder '$run' is missing: run `signoff run signoff/thaboost.toml` first (or give RUN=)" }
if {$commit eq "" && [file readable [file join $run commit]]} { set commit [string trim [ds::slurp [file join $run commit]]] }
set commit_txt [expr {$commit eq "" ? "commit not recorded" : "commit $commit"}]
# the run as the datasheet names it: its path in this tree, or for a folder outside it the part from build/ on
set rn [file normalize $run]
if {[string first $ds_root/ $rn] == 0} {
    set run_disp [string range $rn [string length $ds_root/] end]
} elseif {[regexp {(?:^|/)(build/.*)$} $rn -> tail]} {
    set run_disp "$tail of another checkout"
} else { set run_disp "[file tail $rn] (a folder outside this tree)" }
set runname "$run_disp ($commit_txt)"
set ds::work build/datasheet
file delete -force $ds::work
file mkdir $ds::work

# ---- the configuration, the run's report, what is open
set cfg [ds::toml_read signoff/thaboost.toml .]
set corners [lmap c [ds::tables $cfg corner] { dict get $c name }]
foreach c $ds::corners_order { if {$c ni $corners} { error "signoff/thaboost.toml: no corner $c" } }
set specs [ds::tables $cfg spec]
set rownames [lmap s $specs { dict get $s name }]
set values [ds::values_read [file join $run spec values.csv] $rownames $corners]
set report [json::json2dict [ds::slurp [file join $run report.json]]]
set pending [ds::pending_read signoff/pending]

# which cells the run simulated extracted (RUN/netlists: CELL.spice from Magic, CELL.schematic.spice)
set extracted {}; set schematic {}
foreach f [lsort [glob -nocomplain -directory [file join $run netlists] *.spice]] {
    set t [file tail $f]
    if {[regexp {^(.*)\.schematic\.spice$} $t -> c]} { lappend schematic $c; continue }
    set c [file rootname $t]
    if {[string match -nocase "*extracted*" [lindex [split [ds::slurp $f] \n] 0]]} { lappend extracted $c } else { lappend schematic $c }
}
if {$extracted eq "" && $schematic eq ""} { error "$run/netlists holds no netlist" }
set parasitics {}
foreach c [ds::tables $cfg cell] { if {[dict exists $c parasitics]} { dict set parasitics [dict get $c name] [dict get $c parasitics] } }
if {"lna_core" in $extracted} {
    set tmark extracted
    set par [expr {[dict exists $parasitics lna_core] && [dict get $parasitics lna_core] eq "c" ? "capacitance only" : "parasitics as in signoff/thaboost.toml"}]
    set tnote "**extracted**: [join $extracted {, }] extracted from their layouts ($par)[expr {$schematic eq "" ? "" : ", [join $schematic {, }] schematic"}], inside the whole LNA (every transistor row of this run)"
} else {
    set tmark schematic
    set tnote "**schematic**: [join [concat $extracted $schematic] {, }] from their schematics (no extracted core in this run)"
}

# ---- corner definitions
set cdef {}
foreach c [ds::tables $cfg corner] {
    set p [dict get $c params]
    set x "[dict get $c name]: [dict get $c process] devices"
    foreach k {res cap} { if {[dict exists $c $k]} { append x ", $k [dict get $c $k]" } }
    append x ", VDDB [dict get $c vdd] V, VDDC [dict get $p vcore] V, [dict get $c temp] C"
    lappend cdef $x
}

# ---- the table of rows
proc corner_list {s all} { expr {[dict exists $s corners] ? [dict get $s corners] : $all} }
set table {}
set notes {}
set unmet {}
foreach s $specs {
    set name [dict get $s name]
    lassign [split [dict get $s figure] .] bench fig
    set lo [expr {[dict exists $s min] ? [dict get $s min] : ""}]
    set hi [expr {[dict exists $s max] ? [dict get $s max] : ""}]
    set unit [expr {[dict exists $s unit] ? [dict get $s unit] : ""}]
    set stretch [expr {[dict exists $s stretch] && [dict get $s stretch]}]
    set rc [corner_list $s $corners]
    set limit [ds::limit_text $lo $hi]
    set src [expr {$bench eq "model" ? "model" : $tmark}]
    set status [ds::row_status $report $name $stretch]
    set rstat $status
    set why [ds::pending_for $pending "thaboost:spec:$name"]
    if {$why ne ""} { set status "pending" }
    if {$status ni {met "stretch, met"}} { lappend unmet "`$name`: $status[expr {$why ne "" ? ": $why" : ""}]" }
    set rv [lmap v $values { expr {[dict get $v row] eq $name ? $v : [continue]} }]
    set cond [expr {$rc eq $corners ? [join $rc ", "] : "[join $rc ", "] only"}]
    if {[dict exists $s samples]} { append cond "; [dict get $s samples] fixed-seed mismatch samples a corner, typ = their mean at tt" }
    set label "`$name`[expr {$stretch ? " (stretch)" : ""}]"
    if {$rv eq ""} {
        set r "signoff says $rstat[expr {$why ne "" ? "; pending (signoff/pending): $why" : ""}]"
        lappend table [list $label [dict get $s about] $cond "no figure in this run" "" "" $unit $limit "" $src $status]
        lappend notes "`$name` has no figure in this run: $r"
        continue
    }
    # one line for each `at` condition (e.g. tramp = 1 us and 1 ms)
    set groups [dict create]
    foreach v $rv {
        if {![file isdirectory [file join $run [ds::run_folder $bench $v]]]} { error "the run folder [ds::run_folder $bench $v] of row $name ([dict get $v where]) is missing in $run" }
        dict lappend groups [dict get $v at] $v
    }
    dict for {at gv} $groups {
        set sm [ds::summary $gv $lo $hi]
        set c2 $cond
        dict for {k x} $at { append c2 "; $k = $x" }
        # the corners with a figure, in the configuration's order; a corner of the row without one is said
        set have [lmap v $gv { dict get $v corner }]
        set gc [lmap c $corners { expr {$c in $have ? $c : [continue]} }]
        foreach c $rc { if {$c ni $gc} { append c2 "; **no figure at $c**" } }
        set folders "spec/$bench/[ds::brace $gc][join [lmap {k x} $at {string cat _ $k _ $x}] {}]"
        if {[dict exists $s samples]} { append folders "_sample_\{1..[dict get $s samples]\}" }
        set typ [ds::fmt [dict get $sm typ]]
        if {$typ eq ""} { set typ "(no tt figure)" }
        lappend table [list $label [dict get $s about] $c2 [ds::fmt [dict get $sm least]] $typ [ds::fmt [dict get $sm greatest]] \
            $unit $limit "[ds::fmt [dict get $sm margin]] at [dict get $sm worst_where]" "$src, $folders" $status]
    }
}

# ---- curves
set plots {}
set term "set terminal pngcairo noenhanced size 640,400 font 'DejaVu Sans,9'"
set cols {tt "#1f77b4" slow "#2ca02c" fast "#d62728"}
set cap "run $runname, lna_core $tmark"

# 1. S11, gain and NF against frequency
set nfc {}; set nfmiss {}
foreach c $ds::corners_order {
    set d [file join $run spec rf $c]
    if {![file isdirectory $d]} { error "the rf run folder $d is missing" }
    ds::wdat $ds::work/rf_$c.dat [ds::rf_curve $d]
    set n [ds::nf_curve $d]
    if {$n eq ""} { lappend nfmiss $c } else { ds::wdat $ds::work/nf_$c.dat $n; lappend nfc $c }
}
set pl [join [lmap c $ds::corners_order { string cat "'$ds::work/rf_$c.dat' u 1:COL w l lw 1.5 lc rgb '[dict get $cols $c]' t '$c'" }] ", "]
ds::gnuplot "[string map {640,400 640,480} $term]
set output 'doc/ds_rf.png'
set multiplot layout 2,1 title \"Gain and S11 against frequency, tuning code 3, trim code 8\\n$cap\" font ',9'
set grid; set xrange \[1.8:3.2\]; set key bottom right
set arrow 1 from 2.36, graph 0 to 2.36, graph 1 nohead dt 2 lc rgb 'gray40'
set arrow 2 from 2.48, graph 0 to 2.48, graph 1 nohead dt 2 lc rgb 'gray40'
set ylabel 'voltage gain, dB'; set yrange \[0:16\]
plot [string map {COL 2} $pl], 8 w l dt 3 lc rgb 'black' t 'row: 8 dB'
set xlabel 'frequency, GHz'; set ylabel 'S11, dB'; set yrange \[-30:0\]; set key bottom right
plot [string map {COL 3} $pl], -10 w l dt 3 lc rgb 'black' t 'row: -10 dB'
unset multiplot"
lappend plots [list ds_rf.png "Voltage gain and S11 against frequency at tt, slow and fast (MBAN and BLE band, 2.36-2.48 GHz, between the dashed lines)" "spec/rf/{tt,slow,fast}/rf_ac.txt"]
if {$nfc ne ""} {
    set pl [join [lmap c $nfc { string cat "'$ds::work/nf_$c.dat' u 1:2 w lp pt 7 ps 0.4 lw 1.5 lc rgb '[dict get $cols $c]' t '$c'" }] ", "]
    ds::gnuplot "$term
set output 'doc/ds_nf.png'
set title \"Noise figure against frequency, 50 ohm source at 290 K\\n$cap\"
set grid; set xlabel 'frequency, GHz'; set ylabel 'NF, dB'; set key top left
set arrow 1 from 2.36, graph 0 to 2.36, graph 1 nohead dt 2 lc rgb 'gray40'
set arrow 2 from 2.48, graph 0 to 2.48, graph 1 nohead dt 2 lc rgb 'gray40'
plot $pl, 7.5 w l dt 3 lc rgb 'black' t 'row: 7.5 dB'"
    lappend plots [list ds_nf.png "Noise figure against frequency at [join $nfc {, }]" "spec/rf/{[join $nfc ,]}/rf_noise.txt"]
} else { file delete doc/ds_nf.png }
set nftext [expr {$nfmiss eq "" ? "" : "The rf run folders of [join $nfmiss {, }] hold the noise at 2.44 GHz alone (the rf bench computed no noise sweep in this run), so no NF curve is drawn for [expr {[llength $nfmiss] > 1 ? "them" : "it"}]; the NF at 2.44 GHz is in the table."}]

# 2. K and mu
foreach c $ds::corners_order {
    set d [file join $run spec stab $c]
    if {![file isdirectory $d]} { error "the stab run folder $d is missing" }
    ds::wdat $ds::work/stab_$c.dat [ds::stab_curve $d]
}
set pl [join [lmap c $ds::corners_order { string cat "'$ds::work/stab_$c.dat' u 1:COL w l lw 1.5 lc rgb '[dict get $cols $c]' t '$c'" }] ", "]
ds::gnuplot "[string map {640,400 640,480} $term]
set output 'doc/ds_stability.png'
set multiplot layout 2,1 title \"Rollett K and mu, 0.1 to 10 GHz, port 1 RFIN, port 2 OUT\\n$cap\" font ',9'
set grid; set logscale x; set xrange \[0.1:10\]; set key top right
set ylabel 'K'; set logscale y
plot [string map {COL 2} $pl], 1 w l dt 3 lc rgb 'black' t 'K = 1'
unset logscale y; set xlabel 'frequency, GHz'; set ylabel 'mu'
plot [string map {COL 3} $pl], 1 w l dt 3 lc rgb 'black' t 'mu = 1'
unset multiplot"
lappend plots [list ds_stability.png "Rollett K and mu (Edwards-Sinsky) against frequency at tt, slow and fast, computed from the S-parameters (benches/lib/measure.tcl, meas::stability_curves)" "spec/stab/{tt,slow,fast}/stab_sp.txt"]

# 3. start-up transient at tramp 1 us and 1 ms
set sp {}
foreach tr {1u 1m} {
    foreach c $ds::corners_order {
        set f [file join $run spec startup ${c}_tramp_$tr startup_tran.txt]
        if {![file readable $f]} { error "the start-up run $f is missing" }
        meas::table $f {time vddb ibias vddc icore isrc} 20
    }
}
proc supl {run tr col scale ysc dt} {
    join [lmap c $::ds::corners_order { string cat "'[file join $run spec startup ${c}_tramp_$tr startup_tran.txt]' skip 1 u (\$1*$scale):(\$$col*$ysc) w l lw 1.2 dt $dt lc rgb '[dict get $::cols $c]' t '$c'" }] ", "
}
ds::gnuplot "set terminal pngcairo noenhanced size 800,540 font 'DejaVu Sans,9'
set output 'doc/ds_startup.png'
set multiplot layout 2,2 title \"Start-up from a supply ramp of both rails, trim code 8, EN tied to VDDB\\n$cap\" font ',9'
set grid; set key bottom right
set ylabel 'I(VDDC), uA'; set title 'tramp 1 us (first 8 us)'; set xrange \[0:8\]
plot [supl $run 1u 5 1e6 1e6 1]
set title 'tramp 1 ms'; set xrange \[*:*\]
plot [supl $run 1m 5 1e3 1e6 1]
set title ''; set xlabel 'time, us'; set ylabel 'VDDB (solid), VDDC (dashed), V'; set key right center; set xrange \[0:8\]
plot [supl $run 1u 2 1e6 1 1], [string map {" t 'tt'" " notitle" " t 'slow'" " notitle" " t 'fast'" " notitle"} [supl $run 1u 4 1e6 1 2]]
set xlabel 'time, ms'; set xrange \[*:*\]
plot [supl $run 1m 2 1e3 1 1], [string map {" t 'tt'" " notitle" " t 'slow'" " notitle" " t 'fast'" " notitle"} [supl $run 1m 4 1e3 1 2]]
unset multiplot"
lappend plots [list ds_startup.png "Start-up: the core current I(VDDC) and the rails against time, both rails ramped together over 1 us (the first 8 us of the run shown) and 1 ms, at tt, slow and fast" "spec/startup/{tt,slow,fast}_tramp_{1u,1m}/startup_tran.txt"]

# 4. gm over mismatch, trimmed and untrimmed
set gmr [lmap v $values { expr {[dict get $v row] eq "gm_mismatch" ? $v : [continue]} }]
if {$gmr eq ""} { error "values.csv holds no gm_mismatch figure" }
set gspec [lindex $specs [lsearch -exact $rownames gm_mismatch]]
foreach c $ds::corners_order { set gd($c) {} }
foreach v $gmr {
    set d [file join $run [ds::run_folder gm $v]]
    set pl [ds::postlog [file join $d post.log] {gm_ms gm_untrimmed_ms trim_code}]
    if {abs([dict get $pl gm_ms] - [dict get $v value]) > 1e-4*abs([dict get $v value])} {
        error "$d/post.log: gm_ms [dict get $pl gm_ms] is not values.csv's [dict get $v value]: the folder is not the run's"
    }
    lappend gd([dict get $v corner]) [list [dict get $v sample] [dict get $pl gm_ms] [dict get $pl gm_untrimmed_ms] [dict get $pl trim_code]]
}
set pl {}
foreach c $ds::corners_order {
    if {$gd($c) eq ""} { error "values.csv holds no gm_mismatch figure at $c" }
    ds::wdat $ds::work/gm_$c.dat [lsort -integer -index 0 $gd($c)]
    lappend pl "'$ds::work/gm_$c.dat' u 1:2 w p pt 7 ps 0.8 lc rgb '[dict get $cols $c]' t '$c trimmed'"
    lappend pl "'$ds::work/gm_$c.dat' u 1:3 w p pt 6 ps 0.8 lc rgb '[dict get $cols $c]' t '$c untrimmed (code 8)'"
}
set glo [dict get $gspec min]; set ghi [dict get $gspec max]
ds::gnuplot "[string map {640,400 640,460} $term]
set output 'doc/ds_gm.png'
set title \"Input-device gm over 30 fixed-seed mismatch samples a corner\\n$cap\"
set grid; set xlabel 'sample'; set ylabel 'gm, mS'; set xrange \[0:31\]; set yrange \[2.5:4.1\]
set key below maxrows 3
plot [join $pl ", "], $glo w l dt 3 lc rgb 'black' t 'row: $glo mS', $ghi w l dt 3 lc rgb 'black' t 'row: $ghi mS'"
lappend plots [list ds_gm.png "gm of the input device against mismatch sample at tt, slow and fast: with the trim code of the production search (filled) and untrimmed at code 8 (open); the row's limits dotted" "spec/gm/{tt,slow,fast}_sample_{1..30}/post.log"]

# 4a. the trim's table: gm at every code in the tt run's search (27 C, 1.20 / 0.30 V)
set tnames [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { string cat gm27_c $k _ms }]
set tl [ds::postlog [file join $run spec gm tt post.log] $tnames]
set trimtab [lmap n $tnames { format %.3f [dict get $tl $n] }]
# the trim's target and the tt search's currents at codes 0 and 15, from the same post.log
set tl2 [ds::postlog [file join $run spec gm tt post.log] {trim_target_ua id27_c0_ua id27_c15_ua}]
set itrim [dict get $tl2 trim_target_ua]; set id27lo [dict get $tl2 id27_c0_ua]; set id27hi [dict get $tl2 id27_c15_ua]

# 4b. the power-down: I(VDDC) and EN against time on the wake bench at tt, slow and fast
foreach c $ds::corners_order {
    set f [file join $run spec wake $c wake_tran.txt]
    if {![file readable $f]} { error "the wake run $f is missing" }
    meas::table $f {time vddb ibias vddc icore en} 20
}
set wpl [join [lmap c $ds::corners_order { string cat "'[file join $run spec wake $c wake_tran.txt]' skip 1 u (\$1*1e6):(\$5*1e6) w l lw 1.2 lc rgb '[dict get $cols $c]' t '$c'" }] ", "]
set wen [join [lmap c $ds::corners_order { string cat "'[file join $run spec wake $c wake_tran.txt]' skip 1 u (\$1*1e6):6 w l lw 1.0 lc rgb '[dict get $cols $c]' notitle" }] ", "]
ds::gnuplot "set terminal pngcairo noenhanced size 800,500 font 'DejaVu Sans,9'
set output 'doc/ds_wake.png'
set multiplot layout 2,1 title \"Power-down and wake: rails ramped with EN low, then three EN cycles (wake bench)\\n$cap\" font ',9'
set grid; set key top left
set ylabel 'I(VDDC), uA'; set xlabel ''
plot $wpl
set ylabel 'EN, V'; set xlabel 'time, us'
plot $wen
unset multiplot"
lappend plots [list ds_wake.png "Power-down and wake: the core current I(VDDC) and EN against time on the wake bench at tt, slow and fast (rails ramped over 1 us with EN low, then EN on for 20 us and off for 10 us three times)" "spec/wake/{tt,slow,fast}/wake_tran.txt"]

# 4c. the RF figures over mismatch (runs/spread.csv, recorded outside CI): min / max over the samples
set sp_rows [ds::csv_read runs/spread.csv {corner sample trim_code gain8_db nf8_db s11_8_db gain_db nf_db s11_db}]
set sptab {}
if {$sp_rows ne ""} {
    foreach c $ds::corners_order {
        set rr [lmap r $sp_rows { expr {[lindex $r 0] eq $c ? $r : [continue]} }]
        if {$rr eq ""} { lappend sptab [list $c "no sample recorded" "" "" "" "" "" 0]; continue }
        set line [list $c]
        foreach k8 {3 4 5} kk {6 7 8} {
            set a [lsort -real [lmap r $rr { lindex $r $k8 }]]; set b [lsort -real [lmap r $rr { lindex $r $kk }]]
            lappend line "[ds::fmt [lindex $a 0]] .. [ds::fmt [lindex $a end]]" "[ds::fmt [lindex $b 0]] .. [ds::fmt [lindex $b end]]"
        }
        lappend line [llength $rr]
        lappend sptab $line
    }
}

# 4d. the trim against the secondary's DC resistance (runs/crossings.md part 7, recorded outside CI)
set rstab [expr {[file readable runs/crossings.md] ? [ds::rsec_rows [ds::slurp runs/crossings.md]] : {}}]

# 5. two-tone output spectrum at slow (recorded outside CI)
set tt_rows [ds::csv_read runs/two-tone.csv {corner level_dbm source f_ghz p_dbm}]
if {$tt_rows eq ""} {
    set tttext "Two-tone output spectrum: not recorded on this commit (runs/two-tone.csv is not there), so no curve."
    file delete doc/ds_two_tone.png
} else {
    set series [dict create]
    foreach r $tt_rows {
        lassign $r c lv srcn f p
        if {$c ne "slow"} continue
        foreach x [list $lv $f $p] { if {![meas::finite $x]} { error "runs/two-tone.csv: '$x' is not a number" } }
        dict lappend series "$srcn, $lv dBm" [list $f $p]
    }
    if {[dict size $series] == 0} { error "runs/two-tone.csv holds no slow rows" }
    # lines from a floor 10 dB under the weakest tone up to each power, each series 0.6 MHz beside the last
    set floor [expr {10.0*floor([tcl::mathfunc::min {*}[concat {*}[lmap {key pts} $series { lmap x $pts { lindex $x 1 } }]]]/10.0) - 10.0}]
    set pl {}; set k 0
    dict for {key pts} $series {
        ds::wdat $ds::work/tt_$k.dat [lsort -real -index 0 $pts]
        lappend pl "'$ds::work/tt_$k.dat' u (\$1 + [expr {0.0006*$k}]):($floor):(0):(\$2 - $floor) w vectors nohead lw 2 t '$key'"
        incr k
    }
    ds::gnuplot "[string map {640,400 640,440} $term]
set output 'doc/ds_two_tone.png'
set title \"Two tones 20 MHz apart around 2.44 GHz at slow: output spectrum\\nruns/two-tone.csv (recorded outside CI)\"
set grid; set xlabel 'frequency, GHz'; set ylabel 'output power, dBm'; set key below maxrows 2; set yrange \[$floor:*\]
set offsets 0.005, 0.005, 0, 0
plot [join $pl ", "]"
    lappend plots [list ds_two_tone.png "Two-tone output spectrum at slow, per source and tone level" "runs/two-tone.csv (recorded outside CI)"]
    set tttext "Two-tone output spectrum at slow: runs/two-tone.csv, drawn below."
}
if {[file exists runs/two-tone.md]} {
    set h [lindex [split [ds::slurp runs/two-tone.md] \n] 0]
    append tttext " The two-tone records: runs/two-tone.md ([string trimleft $h {# }])."
} else { append tttext " The two-tone records (runs/two-tone.md): not recorded on this commit." }

# 6. gain and NF against temperature and supply (recorded outside CI)
set sw_rows [ds::csv_read runs/sweeps.csv {sweep temp_c vddb_v vddc_v gain_db nf_db s11_db}]
if {$sw_rows eq ""} {
    set swtext "Gain and NF against temperature and supply: not recorded on this commit (runs/sweeps.csv is not there), so no curve."
    file delete doc/ds_sweeps.png
} else {
    set sweeps [dict create]
    foreach r $sw_rows {
        foreach x [lrange $r 1 end] { if {![meas::finite $x]} { error "runs/sweeps.csv: '$x' is not a number" } }
        dict lappend sweeps [lindex $r 0] [lrange $r 1 end]
    }
    set n [dict size $sweeps]
    set gp "set terminal pngcairo noenhanced size [expr {$n > 1 ? 800 : 640}],400 font 'DejaVu Sans,9'
set output 'doc/ds_sweeps.png'
set multiplot layout 1,$n title 'Gain and NF at 2.44 GHz against temperature and supply (runs/sweeps.csv)' font ',9'
set grid; set ylabel 'gain, dB'; set y2label 'NF, dB'; set ytics nomirror; set y2tics; set key bottom center"
    set k 0
    dict for {name pts} $sweeps {
        incr k
        # the swept quantity: the first of temperature, VDDC, VDDB that takes more than one value
        set xcol ""
        foreach col {0 2 1} lab {"temperature, C" "VDDC, V" "VDDB, V"} {
            if {[llength [lsort -unique -real [lmap p $pts { lindex $p $col }]]] > 1} { set xcol $col; set xl $lab; break }
        }
        if {$xcol eq ""} { error "runs/sweeps.csv: sweep '$name' varies neither temperature nor supply" }
        if {$xcol == 2 && [llength [lsort -unique -real [lmap p $pts { lindex $p 1 }]]] > 1} { append xl " (VDDB swept with it)" }
        ds::wdat $ds::work/sw_$k.dat [lsort -real -index $xcol $pts]
        append gp "\nset title '$name'; set xlabel '$xl'
plot '$ds::work/sw_$k.dat' u [expr {$xcol+1}]:4 w lp pt 7 t 'gain', '' u [expr {$xcol+1}]:5 axes x1y2 w lp pt 5 t 'NF'"
    }
    ds::gnuplot "$gp\nunset multiplot"
    lappend plots [list ds_sweeps.png "Gain and NF at 2.44 GHz against temperature (-20 to 85 C) and supply" "runs/sweeps.csv (recorded outside CI)"]
    set swtext "Gain and NF against temperature and supply: runs/sweeps.csv, drawn below."
}

# 7. the layout picture, and the crossings
if {![file readable doc/layout.png]} { error "doc/layout.png is missing (make layout-picture)" }
set cr [ds::slurp runs/crossings.md]
if {![regexp {\n## Missed rows inside their scope\s*\n(.*)$} $cr -> crmiss]} { error "runs/crossings.md has no section 'Missed rows inside their scope'" }
set crsec [lmap l [split $cr \n] { expr {[regexp {^## (\d+\..*)$} $l -> h] ? $h : [continue]} }]

# ================================================================================================ write
set o {}
proc w {args} { lappend ::o [join $args ""] }
w "# thaboost — datasheet"
w ""
w "*Generated by doc/datasheet.tcl (`make datasheet`) from the `signoff run signoff/thaboost.toml` folder"
w "$run_disp, $commit_txt; do not edit this file, run the generator again. Signoff's verdict on that run:"
w "[dict get $report verdict].*"
w ""
w "## What it is"
w ""
w "thaboost is a 2.4 GHz receiver low-noise amplifier IP for IEEE 802.15.6 MBAN (2.36-2.40 GHz) and BLE"
w "(2.402-2.480 GHz) radios of body-worn sensor nodes, on IHP SG13G2 (sg13_lv devices). A common-gate nMOS has its"
w "gate and its source both driven by the input through a 1:2.5 transformer (k 0.8, secondary in antiphase):"
w "with T = k n = 2, Gm = (1 + T) gm and Zin = 1/(gm T (1 + T)), so the 50 ohm match needs gm = 3.33 mS instead"
w "of 20 mS. It runs from a 0.30 V core rail and a 1.20 V bias rail, at most 200 uW in all."
w ""
w "Blocks:"
w ""
w "- **lna_core** (drawn): the input device M1 (sg13_lv_nmos 80u / 0.2u, 16 fingers, the kit's RF card), the bias"
w "  loop's matched devices and the four-instance replica of M1 on M1's diffusion (gm_mirror), the load's four 3-bit"
w "  cap_cmim banks and C_LF, the secondary's bank, CDEC (45.9 pF of cap_cmim from VDDC to VSS, the tank's RF"
w "  return) and the code lines' decoupling caps."
w "- **cgm_bias** ([expr {"cgm_bias" in $extracted ? "drawn" : "schematic"}]): R_B of the constant-gm beta multiplier (rb_trim, an rppd chain trimmed by T3..T0),"
w "  the start-up, and the power-down on EN."
w "- **gate_feed** ([expr {"gate_feed" in $extracted ? "drawn" : "schematic"}]): R_G (rhigh) from the replica's gate line to M1's gate, C_C (cap_cmim) from RFIN to"
w "  the gate, C_M (cap_cmim) at RFIN."
w "- **thaboost_ic**, the macro (layout/thaboost_ic.tcl, its LEF from Magic): the three drawn cells side by side,"
w "  joined by straight straps; 397.6 x 160.8 um (63934 um^2), of which the core is 323.7 x 160.8 um (52051 um^2,"
w "  most of it the 45.9 pF decap), cgm_bias 66.8 x 55.2 um and gate_feed 35.0 x 58.6 um (doc/layout.md). The"
w "  straps' capacitance, from the macro's extraction, is in every simulated row (netlist/thaboost_ic.spice)."
w "- Outside the IP, as bench models (benches/passives.spice): the transformer (Lp 2.5 nH, Ls 15.6 nH, Q 9 / 14),"
w "  the load coil (3.5 nH, Q 11.5) and the mixer input (100 fF and 10 kohm behind a DC block)."
w "- **Supply leads**: every figure here assumes each rail (VDDC and VDDB) reaches its pin from an ideal board rail"
w "  through 1 nH and 0.5 ohm, a bond wire and its pad (benches/drive.spice). VDDC carries the load tank's RF"
w "  return: the IP's CDEC closes it, and the supply lead and CDEC resonate near 0.7 GHz, where the row `gain_oob` holds"
w "  the gain at least 3 dB under the band's. A lead of more inductance moves that bump lower in frequency (not"
w "  simulated here: every run holds 1 nH)."
w ""
w "## Pins"
w ""
w "| pin | function | level |"
w "|---|---|---|"
w "| RFIN | input: transformer primary, hot end | 50 ohm source, DC at VSS through the primary |"
w "| S | M1's source: transformer secondary, hot end (its cold end at VSS) | DC a few mV over VSS, the secondary's DC resistance |"
w "| OUT | drain node: load coil and load banks, to the mixer | DC at VDDC through the load coil |"
w "| VDDC | core rail: M1's current alone, through the load coil | 0.27 / 0.30 / 0.33 V |"
w "| VDDB | bias rail: bias block, code logic level | 1.08 / 1.20 / 1.32 V |"
w "| B2 B1 B0 | static tuning code, sets the load's and the secondary's banks together | VDDB levels; design code 3 |"
w "| T3 T2 T1 T0 | static bias trim code, sets R_B in cgm_bias | VDDB levels; code 8 untrimmed |"
w "| EN | power-down: 1 = on, 0 = off (bias loop off, VG and M1 at no current) | VDDB level |"
w "| VSS | ground | |"
w ""
w "The macro's pins (build/layout/thaboost_ic.lef): RFIN (TopMetal2), EN and T3..T0 (Metal4) on its right edge; B2..B0"
w "(Metal4) on its lower edge; VDDB (Metal4) on its upper edge; OUT, VDDC and S (TopMetal2) and VSS (Metal5) over the"
w "core's own pads inside the outline, where the load coil, the core rail and the transformer join on top metal."
w ""
w "**Tuning code B2..B0**: code 3 is the design code (the load tank at 2.44 GHz at tt); a higher code adds"
w "capacitance and lowers both tanks, each step 1.5-2.4 % of f0, less at the higher codes: 1.9-2.4 % from code 0"
w "to 4, 1.5-1.9 % from 4 to 7. Codes 0-7 reach 2.36-2.48 GHz at both MIM extremes (both from runs/crossings.md,"
w "code sweep, on 84d5ee1's cells: lna_core extracted with capacitance only, cgm_bias and gate_feed schematic). A"
w "part is set to the code that brings its tank to the carrier."
w ""
w "**Trim code T3..T0**: code 8 is the untrimmed centre; a higher code shorts more of R_B's rppd chain (two"
w "slopes: codes 0-7 step by both chains, codes 8-15 by one), lowers R_B and raises gm. The gm bench's search"
w "table of this run at tt (27 C, 1.20 / 0.30 V): [join $trimtab { }] mS at codes 0..15; the rows `trim_lo`,"
w "`trim_hi`, `trim_step_max` and `trim_step_min` below give its range and steps. **Production sets it once, at the"
w "pins**: at test, at 27 C and 1.20 / 0.30 V, **with the real transformer attached**, the supply current of VDDC is"
w "read at each of the 16 codes after it settles; the code whose current is nearest [format %.2f $itrim] uA is kept (a tie"
w "to the lower code) and held over temperature and supply. [format %.2f $itrim] uA is the typical part's I(VDDC) at code 8"
w "(tt, 27 C, nominal rails, every cell drawn; benches/gm.spice names the run). gm/Id at 27 C is about 20.0-20.6 /V"
w "over the corners and samples, so the current sets gm (design review R-14: G, S and VG are inner nets that no"
w "tester reaches). The transformer matters: M1's source sits on the secondary's DC"
w "resistance, which the replica copies (RD in gm_mirror) from the bench model's 17.1 ohm; a winding of another"
w "resistance moves the untrimmed gm, and the trim takes it out only if it is set with that winding in place."
if {$rstab ne ""} {
    w ""
    w "| secondary's series R | gm at code 8 (untrimmed), mS | code chosen | gm trimmed, mS |"
    w "|---|---|---|---|"
    foreach r $rstab { lassign $r x g8 k gt; w "| [ds::fmt [expr {$x*17.1}]] ohm ($x x) | [ds::fmt $g8] | [expr {int($k)}] | [ds::fmt $gt] |" }
    w ""
    w "(runs/crossings.md part 7: the gm bench at tt with the bench transformer's secondary resistance scaled, its"
    w "search made with that transformer and, as recorded, picking by gm, before the pick moved to I(VDDC); recorded"
    w "outside CI, lna_core extracted, cgm_bias and gate_feed schematic.)"
}
w ""
w "The `gm` bench does the same for every corner and mismatch sample; every other row of the table runs at"
w "code 8, the untrimmed part."
w ""
w "**Power-down EN**: EN = 0 lifts the loop's pMOS gate line to VDDB, grounds its nMOS gate line and the"
w "replica's gate line VG (so M1 carries no current through R_G), opens R_B, and holds the start-up off; EN's"
w "complement is made inside from VDDB. EN = 1 re-arms the start-up, so each wake starts the loop as the supply"
w "ramp does. Rows `standby`, `wake` and `wake_level` below (the wake bench: rails ramped with EN low, then"
w "three EN cycles); the curve ds_wake.png. With EN tied to VDDB every other row is as before. EN has no deglitch:"
w "a low glitch turns the bias off (a 20 ns glitch at slow drops I(VDDC) to 1 uA, and the current is back 0.40 us"
w "later; a hand run at the review of the fourth landing), so EN must be driven clean."
w ""
w "**Power and the trim code**: the power rows (`power`, `power_core`) are at trim code 8. A part trimmed at test"
w "draws the trim's target current at 27 C and nominal rails, within half a step, whatever its code: [format %.2f $itrim] uA,"
w "[ds::fmt [expr {$itrim*0.30}]] uW on the core rail; the search table of the tt run spans [ds::fmt $id27lo] uA at code 0 to"
w "[ds::fmt $id27hi] uA at code 15."
w ""
w "## Electrical characteristics"
w ""
w "From the run above. Corners: [join $cdef {; }]. Tuning code 3, trim code 8 and EN tied to VDDB unless the row says"
w "otherwise (`gm`, `gm_mismatch` and `gm_trimmed` carry the code of the trim search; `standby`, `wake` and `wake_level` switch EN). Figures marked $tmark: $tnote; figures"
w "marked model: the Verilog-A model fitted at that corner. Min and max are over the row's corners (and"
w "samples), typ is the tt figure; the margin is that of the worst figure (where it was taken), against the"
w "row's limit (negative: unmet). Run folders are under $run_disp/. The status is signoff's on that run."
w ""
w "| row | parameter | conditions | min | typ | max | unit | limit | margin, at | figure from | status |"
w "|---|---|---|---|---|---|---|---|---|---|---|"
foreach r $table { w "| [join $r { | }] |" }
w ""
if {$notes ne ""} { foreach n $notes { w "- $n" }; w "" }
w "**Unmet or pending in this run:** [expr {$unmet eq "" ? "none." : ""}]"
if {$unmet ne ""} { w ""; foreach u $unmet { w "- $u" } }
w ""
w "Open items of the project (signoff/pending), printed as they stand:"
w ""
foreach p $pending { w "- `[lindex $p 0]`: [lindex $p 1]" }
w ""
w "## Recorded runs outside CI"
w ""
w "- Crossings (runs/crossings.md, `make crossings`, on the cells of the commit that recorded it): [join $crsec {; }]."
w "  Missed rows inside their scope: [string trim $crmiss]"
w "- $tttext"
w "- $swtext"
if {$sptab eq ""} {
    w "- Gain, NF and S11 over mismatch: not recorded on this commit (runs/spread.csv is not there)."
} else {
    w "- Gain, NF and S11 at 2.44 GHz over 30 fixed-seed mismatch samples a corner (runs/spread.md, \`make spread\`;"
    w "  the cells drawn at its commit extracted), least .. greatest over the samples, at trim code 8 and at each sample's own searched"
    w "  code; the typical figures are the table's:"
    w ""
    w "  | corner | gain dB, code 8 | gain dB, searched | NF dB, code 8 | NF dB, searched | S11 dB, code 8 | S11 dB, searched | samples |"
    w "  |---|---|---|---|---|---|---|---|"
    foreach r $sptab { w "  | [join $r { | }] |" }
}
w ""
w "## Curves"
w ""
w "Each curve was drawn by doc/datasheet.tcl (gnuplot) from the run named under it."
if {$nftext ne ""} { w ""; w $nftext }
foreach p $plots {
    lassign $p file what from
    w ""
    w "!\[$what\]($file)"
    w ""
    w "$what. From [expr {[string match runs/* $from] ? $from : "$run_disp/$from, $commit_txt, lna_core $tmark"}]."
}
w ""
w "## Layout"
w ""
w "!\[lna_core, drawn\](layout.png)"
w ""
w "The drawn core, lna_core (doc/layout.png, `make layout-picture` from the GDS of `make layout`; the drawn"
w "layout, not extracted). Floor plan, DRC, LVS and the core's own row: doc/layout.md."
set fh [open doc/datasheet.md w]
puts $fh [join $o \n]
close $fh
puts "datasheet: wrote doc/datasheet.md and [join [lmap p $plots { string cat doc/ [lindex $p 0] }] {, }] from $runname"

} msg]} { die $msg }
