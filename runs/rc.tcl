# thaboost on the core's RC extraction

source [file join [file dirname [file normalize [info script]]] .. benches lib measure.tcl]

# tclsh runs/rc.tcl [JOBS]: the runs, JOBS at a time (1 to 3); tclsh runs/rc.tcl report: rc.md from rc.csv alone
set mode run
set jobs 3
if {[lindex $argv 0] eq "report"} { set mode report } elseif {[llength $argv]} { set jobs [lindex $argv 0] }
if {[llength $argv] > 1 || ![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
    puts stderr "usage: tclsh runs/rc.tcl \[JOBS\] (1 to 3) | report"; exit 2
}
set cfg signoff/thaboost.toml
set out build/rc
set csvfile runs/rc.csv
set mdfile runs/rc.md
set corners {tt slow fast}
set pars {c rc}
# each bench's figures, the locked rows that judge them, and the target of RC against C (architecture section 8)
set figures {rf {gain_db nf_db s11_db f0_ghz} stab {kmin mu_min}}
set label {gain_db "gain dB" nf_db "NF dB" s11_db "S11 dB" f0_ghz "f0 GHz" kmin "K min" mu_min "mu min"}
set locked {gain_db gain nf_db nf s11_db s11 kmin stability}
set target {gain_db 1.0 nf_db 0.5}
set cols {commit date tree corner parasitics bench figure value row code trim leads m1_rf_fingers decap_units wire_r note}

proc slurp {path} { set fh [open $path r]; set t [read $fh]; close $fh; return $t }
proc clean {s} { string map {, ; \" ' \n { / }} [string trim $s] }
proc col {r name} { lindex $r [lsearch -exact $::cols $name] }
proc pick {rs name value} { lsearch -all -inline -exact -index [lsearch -exact $::cols $name] $rs $value }
# the distinct values of a column, failed runs' blanks left out; "unknown" when there are none
proc same {rs name} {
    set v [lsort -unique [lsearch -all -inline -not -exact [lmap r $rs {col $r $name}] ""]]
    expr {[llength $v] ? [join $v " or "] : "unknown"}
}
proc num {x {d 2}} { if {[string is double -strict $x]} { format %.${d}f $x } else { return $x } }

# rc.csv as rows, the header and each row's width checked
proc read_csv {} {
    if {![file exists $::csvfile]} { return {} }
    set lines [split [string trim [slurp $::csvfile]] \n]
    if {[lindex $lines 0] ne [join $::cols ,]} { puts stderr "rc: $::csvfile does not start with [join $::cols ,]"; exit 2 }
    set rows {}
    foreach l [lrange $lines 1 end] {
        set r [split $l ,]
        if {[llength $r] != [llength $::cols]} { puts stderr "rc: $::csvfile: a row of [llength $r] fields: $l"; exit 2 }
        lappend rows $r
    }
    return $rows
}

# what a run held, from its own folder: a dict, or an error naming what is missing
proc run_facts {id bench par} {
    set dirs [glob -nocomplain -types d [file join $::out $id spec $bench *]]
    if {[llength $dirs] != 1} { error "[llength $dirs] run folders under $::out/$id/spec/$bench" }
    set d [lindex $dirs 0]
    foreach f {post.log run.sp cells.spice} { if {![file exists $d/$f]} { error "no $f in $d" } }
    set fig [dict create]
    foreach line [split [slurp $d/post.log] \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> k v] && [meas::finite $v]} { dict set fig $k $v }
    }
    # the deck: the codes (the last .param of a name wins) and VDDC's source
    set code ""; set trim ""; set node ""
    foreach line [split [slurp $d/run.sp] \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            regexp {(?:^|\s)code=(\S+)} $line -> code
            regexp {(?:^|\s)trim=(\S+)} $line -> trim
        }
        regexp -nocase {^vvddc\s+(\S+)\s+0\s} $line -> node
    }
    if {$code eq "" || $trim eq "" || $node eq ""} { error "run.sp gives no tuning code, trim code or VDDC source" }
    # the core as simulated: extracted by Magic; wire resistors, M1's fingers on the RF card, VDDC's decap
    set lines [split [slurp $d/cells.spice] \n]
    set i [lsearch -exact $lines "* lna_core, extracted by Magic"]
    set j [lsearch -exact $lines ".ends lna_core"]
    if {$i < 0 || $j < $i || ![string match ".subckt lna_core *" [lindex $lines $i+1]]} {
        error "cells.spice holds no lna_core extracted by Magic"
    }
    set wire_r 0; set rf 0; set decap 0
    foreach line [lrange $lines $i+2 $j-1] {
        if {[regexp {^Rw\d+ } $line]} { incr wire_r }
        if {[regexp {\srfmode=1(\s|$)} $line]} { incr rf }
        if {[regexp {^X\S+ (\S+) (\S+) cap_cmim } $line -> a b]
            && [lsort [list [regsub {__.*} $a ""] [regsub {__.*} $b ""]]] eq {VDDC VSS}} { incr decap }
    }
    if {$par eq "rc" && $wire_r == 0} { error "parasitics rc, but the core has no wire resistor" }
    if {$par eq "c" && $wire_r > 0} { error "parasitics c, but the core has $wire_r wire resistors" }
    dict create fig $fig code $code trim $trim leads [expr {[string equal -nocase $node VDDC] ? "no" : "yes"}] \
        rf $rf decap $decap wire_r $wire_r
}

# signoff's verdict on a locked row, from its line "row NAME, VERDICT[ on ...]: VALUE (LIMIT) at CORNER"
proc verdict {id row corner} {
    foreach line [split $::log($id) \n] {
        if {[regexp "^row $row, (\[a-z\]+)\[^:\]*: \[^(\]*\\((\[^)\]*)\\) at $corner\$" $line -> v lim]} { return "$row $v ($lim)" }
    }
    return ""
}
proc tail_of {id} { join [lrange [split [string trim $::log($id)] \n] end-2 end] { / } }

set rows [read_csv]
set bad 0
if {$mode eq "run"} {
    # the core's parasitics must come from [vars], or -D parasitics=rc would not reach it
    set txt [slurp $cfg]
    if {![regexp {\n\[\[cell\]\]\s*\nname = "lna_core"\s*\n[^\[]*parasitics = "\$parasitics"} $txt]
        || ![regexp {\n\[vars\]\s*\n[^\[]*parasitics = "c"} $txt]} {
        puts stderr "rc: $cfg does not take lna_core's parasitics from \[vars\] (parasitics = \"\$parasitics\", \[vars\] parasitics = \"c\")"
        exit 2
    }
    # the tree
    if {[catch {exec git rev-parse --short=7 HEAD} commit]} { puts stderr "rc: no git commit: $commit"; exit 2 }
    set dirty [lmap l [split [exec git status --porcelain --untracked-files=no] \n] {string range $l 3 end}]
    set tree [expr {[llength $dirty] ? "modified: [join $dirty {; }]" : "clean"}]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    # rf and stab at each corner, C only and RC
    file delete -force $out
    file mkdir $out
    set cases {}
    foreach c $corners {
        foreach p $pars {
            foreach b [dict keys $figures] {
                lappend cases [list $b-$c-$p [list signoff sim -j 1 -D parasitics=$p $cfg $b --corner $c --out $out/$b-$c-$p]]
            }
        }
    }
    array set log {}; array set rc {}; array set secs {}
    source [file join [file dirname [info script]] jobs.tcl]
    set total [jobs::run rc $jobs $cases]

    # this commit's rows replace its old ones
    set rows [lsearch -all -inline -not -exact -index 0 $rows $commit]
    foreach cs $cases {
        lassign $cs id
        lassign [split $id -] b c p
        set err ""
        if {[catch {run_facts $id $b $p} f]} { set err $f; set f [dict create fig {} code "" trim "" leads "" rf "" decap "" wire_r ""] }
        # signoff sim exits 1 when a locked row is missed: a failure only when no row says so
        if {$rc($id) != 0 && ![regexp -line {^row \S+, missed } $log($id)]} { set err "exit $rc($id): [tail_of $id]" }
        foreach n [dict get $figures $b] {
            set note $err
            set v FAILED
            if {$note eq "" && [dict exists $f fig $n]} { set v [dict get $f fig $n] } elseif {$note eq ""} { set note "no $n: [tail_of $id]" }
            set row ""
            if {[dict exists $locked $n]} {
                set row [verdict $id [dict get $locked $n] $c]
                if {$row eq ""} { set row FAILED; if {$note eq ""} { set note "no verdict of row [dict get $locked $n]" } }
            }
            if {$v eq "FAILED" || $row eq "FAILED"} { incr bad }
            lappend rows [lmap x [list $commit $date $tree $c $p $b $n $v $row [dict get $f code] [dict get $f trim] \
                [dict get $f leads] [dict get $f rf] [dict get $f decap] [dict get $f wire_r] $note] {clean $x}]
        }
    }
    set fh [open $csvfile w]
    puts $fh [join $cols ,]
    foreach r $rows { puts $fh [join $r ,] }
    close $fh
}

# rc.md from rc.csv
set md {}
lappend md "# thaboost on the core's RC extraction" ""
lappend md "Generated by runs/rc.tcl from runs/rc.csv; \`make rc\` runs it on the tree's commit, adds that commit's rows to"
lappend md "rc.csv and remakes this file (edit the script, not the files). Each run is \`signoff sim -j 1 -D parasitics=P"
lappend md "signoff/thaboost.toml BENCH --corner C\`, at most three at a time. Each cell whose layout key signoff/thaboost.toml"
lappend md "holds at the commit (parasitics = \"\$parasitics\") is extracted from its layout by Magic with capacitance only (C: P = c,"
lappend md "CI's extraction) or with the kit's sheet and via resistances as well (RC: P = rc): lna_core alone up to 84d5ee1,"
lappend md "cgm_bias and gate_feed as well once the whole IP was drawn. The target (architecture section 8) is RC within 1 dB of C in gain and within 0.5 dB in NF,"
lappend md "with every locked RF row met on RC. The last column is signoff's verdict on the locked row in the RC run (\"on the"
lappend md "schematic\" where a block of the bench was still schematic). The RC figures repeat only to"
lappend md "a few hundredths of a dB: Magic's resistance extraction ties the coupling capacitances to other nodes of the wire"
lappend md "network from run to run (doc/design.md, section 13); the C-only extraction repeats exactly."
set commits {}
foreach r $rows { if {[col $r commit] ni $commits} { lappend commits [col $r commit] } }
if {![llength $commits]} { puts stderr "rc: $csvfile holds no rows"; exit 1 }
foreach k $commits {
    set rs [pick $rows commit $k]
    set card [same $rs m1_rf_fingers]
    set card [expr {$card eq "0" ? "M1 on the DC card (no extracted finger with rfmode=1)" : \
        ([string is integer -strict $card] ? "M1 on the RF card (rfmode=1 on $card extracted fingers)" : "rfmode=1 on $card extracted fingers")}]
    set leads [same $rs leads]
    set leads [expr {$leads eq "no" ? "no supply leads" : ($leads eq "yes" ? "the supply leads" : "supply leads: $leads")}]
    set decap [same $rs decap_units]
    set decap [expr {$decap eq "0" ? "no VDDC decap in the core" : "VDDC decap in the core: $decap cap_cmim units"}]
    set wr [same [pick $rs parasitics rc] wire_r]
    lappend md "" "## $k" ""
    lappend md "Commit $k (tree [same $rs tree]) on [same $rs date], by runs/rc.tcl: the cells drawn at that commit extracted from"
    lappend md "their layouts by Magic (RC: $wr wire resistors); the benches hold tuning code [same $rs code], trim code [same $rs trim], $leads,\
        $decap, and $card."
    lappend md "" "| corner | figure | C | RC | RC - C | target | locked row on RC |" "|---|---|---|---|---|---|---|"
    set unmet {}; set off {}
    foreach c $corners {
        foreach {b ns} $figures {
            foreach n $ns {
                set fr [pick [pick $rs corner $c] figure $n]
                set rc_ [lindex [pick $fr parasitics rc] 0]
                set c_ [lindex [pick $fr parasitics c] 0]
                set a [expr {$c_ eq "" ? "FAILED" : [col $c_ value]}]
                set z [expr {$rc_ eq "" ? "FAILED" : [col $rc_ value]}]
                set row [expr {$rc_ eq "" ? ([dict exists $locked $n] ? "FAILED" : "") : [col $rc_ row]}]
                set diff FAILED; set tgt ""; set d [expr {$n eq "f0_ghz" ? 3 : 2}]
                if {[string is double -strict $a] && [string is double -strict $z]} { set diff [format %+.${d}f [expr {$z - $a}]] }
                set what [dict get $label $n]
                if {[dict exists $target $n]} {
                    set lim [dict get $target $n]
                    if {$diff eq "FAILED"} { set tgt FAILED; lappend off "[lindex $what 0] at $c (FAILED)"
                    } elseif {abs($diff) <= $lim} { set tgt "within $lim dB"
                    } else { set tgt "outside $lim dB"; lappend off "[lindex $what 0] at $c" }
                }
                if {$row eq "FAILED"} { lappend unmet "[dict get $locked $n] at $c (FAILED)"
                } elseif {$row ne "" && ![regexp {^\S+ met } $row]} { lappend unmet "[lindex $row 0] at $c" }
                lappend md "| $c | $what | [num $a $d] | [num $z $d] | $diff | $tgt | $row |"
            }
        }
    }
    set s1 [expr {[llength $off] ? "Outside the target: [join $off {, }]." : "Gain and NF on RC within the target at every corner."}]
    set s2 [expr {[llength $unmet] ? "Locked RF rows not met on RC: [join $unmet {, }]." : "Every locked RF row met on RC at every corner."}]
    lappend md "" "$s1 $s2"
    set fails {}
    foreach r [lsearch -all -inline $rs *FAILED*] {
        set l "- [col $r bench] at [col $r corner], [col $r parasitics]: [col $r note]"
        if {$l ni $fails} { lappend fails $l }
    }
    if {[llength $fails]} { lappend md "" "Failed runs:" "" {*}$fails }
    if {$mode eq "report"} { incr bad [llength $fails] }
}
set fh [open $mdfile w]; puts $fh [join $md \n]; close $fh
if {$mode eq "run"} {
    puts "rc: [llength $cases] runs of $commit in $total s, $bad figures failed; $csvfile and $mdfile written"
} else {
    puts "rc: $mdfile written from $csvfile ([llength $commits] commits, $bad failed runs)"
}
exit [expr {$bad > 0}]
