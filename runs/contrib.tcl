# thaboost contribution runs (recorded runs outside CI, schematic): design review DR-1 and DR-8.
#
#   tclsh runs/contrib.tcl gm-groups CORNER [N]   sigma(gm)/gm from each device group's mismatch alone, N seeds
#   tclsh runs/contrib.tcl gm-centres             gm's corner centres (slow, fast) split into their causes, and
#                                                 the trim's gm against code at 27 C on tt / slow / fast
#   tclsh runs/contrib.tcl gm-sens                the M1 and replica shares by sensitivity (cross-check), tt
#   tclsh runs/contrib.tcl gm-trim CORNER [N]     the 3-bit trim as built and an ideal trim at 27 C, N seeds
#   tclsh runs/contrib.tcl noise CORNER           each noise source's share of F-1 at 2.44 GHz
#   tclsh runs/contrib.tcl selftest               known answers for the script's spread and noise reader
#   (`make contributions` runs them all at tt, slow and fast; `make netlist` first.)
#
# Method, gm mismatch: the kit draws mismatch per instance inside its device wrappers (agauss on delvto,
# factuo, w and l of each MOS; gauss on rsh, w and l of rppd and rhigh; cap_carea of cap_cmim), only with the
# *_mismatch corner libraries, and each instance switches its own draw off with mm_ok=0. A group's share is
# taken with the mismatch libraries loaded, seeds 1..N (`.option seed`, as signoff's samples), and mm_ok=0
# appended to every kit instance outside the group in a copy of the xschem netlists; the "all" group leaves
# every instance drawn and must reproduce signoff's own samples. gm itself is the gm bench's: the deck is
# benches/gm.spice with its .include lines replaced, and the figures are benches/lib/post.tcl gm's.
# Which gm: the bench runs a trim search at 27 C / nominal rails (codes 0-7), then every code at the corner.
# The contributions (gm-groups, gm-centres, gm-sens) are of gm_untrimmed_ms, the corner's gm at code 8 (the
# untrimmed R_B), which is the spread the trim has to take out: it is a smooth function of each draw, so the
# groups' variances add. The trimmed gm_ms is a quantised pick of the code and its spread does not split by
# groups; gm-trim reports it, with the code histogram, beside what an ideal (unquantised) trim would leave.
# Method, corner centres: the gm bench without mismatch at tt, slow and fast, and at tt with one of the
# corner's parts moved at a time (resistor corner, temperature, rails, MOS/MIM/HBT process), and along a
# path that adds them one after the other (res, temperature, rails, MOS, then MIM/HBT/diode), so that the
# steps sum to the corner's centre; and each corner's process and passives at 27 C and nominal rails, where
# the production trim (architecture, section 5a) reads the part: that is the bench's own search (gm27_cK_ms of
# the corner's run, code 8 for the untrimmed figure).
# Method, noise: the rf bench's circuit (code 3, mixer load, noiseless 50 ohm source, F = 1 +
# inoise^2/(4 k 290 K 50 ohm)) with `.noise ... lin 1 2.44g 2.44g 1`, whose summary point leaves every
# device's output noise density in the noise1 plot; each share of F-1 is its part of onoise^2 times F-1.
#
# Each run is a plain ngspice deck in its own folder under build/contrib/ with the kit's .spiceinit and
# `set num_threads=1`; at most three run at a time. Any failed run stops the script (exit 1): no table is
# printed from a partial set.

set root [file normalize [file join [file dirname [info script]] ..]]
# the kit's .spiceinit finds its OSDI models through $PDK: this script is for ihp-sg13g2 whatever the shell holds
set ::env(PDK) ihp-sg13g2
set kit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set models [file join $kit models]
set out  [file join $root build contrib]
set jobs [expr {[info exists ::env(CONTRIB_JOBS)] ? $::env(CONTRIB_JOBS) : 3}]
# each run folder's temperature (C), for the post script's check of the corner run
set runtemp {}
# the figure the contributions are of: the corner's gm at trim code 8 (see the method above)
set gmfig gm_untrimmed_ms

# corners of signoff/thaboost.limits.toml (dio follows the MOS process)
set corners {
    tt   {mos tt res typ cap typ hbt typ dio tt temp 27  vdd 1.20 vcore 0.30}
    slow {mos ss res wcs cap wcs hbt wcs dio ss temp -20 vdd 1.08 vcore 0.27}
    fast {mos ff res bcs cap bcs hbt bcs dio ff temp 85  vdd 1.32 vcore 0.33}
}

# device groups of DR-1, by cell and instance name (xschem's netlists)
proc group_of {cell inst} {
    set i [string toupper $inst]
    switch -glob -- "$cell/$i" {
        lna_core/XM1        { return m1 }
        gm_mirror/XMR[0-9]* { return replica }
        gm_mirror/XMN1 - gm_mirror/XMN2 - gm_mirror/XMNC1 - gm_mirror/XMNC2 { return loop }
        gm_mirror/XMP[1-4]  { return pmirror }
        rb_trim/XR* - rb_trim/XM* - cgm_bias/XMRS { return rb }
        default             { return rest }
    }
}
set groups {m1 replica loop pmirror rb rest}

# the kit devices that carry an mm_ok switch
set mmdevs {sg13_lv_nmos sg13_lv_pmos rppd rhigh rsil cap_cmim}

# copy of the three leaf netlists with mm_ok=0 on every kit instance whose group is not in $on ("all": none);
# returns how many kit instances each group holds (a group with none is a renamed or missing cell: an error
# in gm_groups, not a silent zero)
proc write_cells {file on {edits {}} {extra {}}} {
    global root mmdevs groups members
    set f [open $file w]
    set members {}
    set seen 0
    set applied {}
    set count {}
    foreach g $groups { dict set count $g 0 }
    foreach cell {lna_core cgm_bias gate_feed} {
        set src [file join $root build xschem $cell.spice]
        if {![file exists $src]} { error "$src is missing: run make netlist" }
        set in [open $src]
        set sub ""
        foreach line [split [read $in] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> sub]} {
            } elseif {[regexp -nocase {^\.ends} $line]} {
                if {[dict exists $extra $sub]} { puts $f [dict get $extra $sub]; lappend applied $sub }
                set sub ""
            } elseif {[regexp -nocase {^(x\S+)\s} $line -> inst] && $sub ne ""} {
                set words [regexp -all -inline {\S+} $line]
                set dev ""
                foreach w $words { if {$w in $mmdevs} { set dev $w; break } }
                set key "$sub/[string toupper $inst]"
                if {[dict exists $edits $key]} {
                    lassign [dict get $edits $key] re sub2
                    if {[regsub $re $line $sub2 line] != 1} { error "edit of $key did not apply" }
                    lappend applied $key
                }
                if {$dev ne ""} {
                    incr seen
                    dict incr count [group_of $sub $inst]
                    dict lappend members [group_of $sub $inst] $key
                    if {$on ne "all" && [group_of $sub $inst] ni $on} { append line " mm_ok=0" }
                }
            }
            puts $f $line
        }
        close $in
    }
    close $f
    if {$seen == 0} { error "no kit device found in the leaf netlists" }
    # an edit whose instance is not in the netlists (a renamed or removed device) must not drop silently
    foreach key [dict keys $edits] {
        if {$key ni $applied} { error "edit of $key: no such instance in the netlists" }
    }
    foreach sub [dict keys $extra] {
        if {$sub ni $applied} { error "extra lines for $sub: no such subcircuit in the netlists" }
    }
    return $count
}

# the bench's own lines without its title and .include lines
proc bench_body {bench} {
    global root
    set in [open [file join $root benches $bench.spice]]
    set lines [lrange [split [read $in] \n] 1 end]
    close $in
    set body {}
    # the top and the bench models are included by make_run; the drive fixture stays, with its path made whole
    foreach l $lines {
        if {[regexp -nocase {^\.include\s+drive\.spice\s*$} $l]} { lappend body ".include $root/benches/drive.spice"; continue }
        if {![regexp -nocase {^\.include} $l]} { lappend body $l }
    }
    if {[llength $body] < 5} { error "benches/$bench.spice has no body" }
    return [join $body \n]
}

# one run folder: deck, cells and .spiceinit; c is a corner dict, mm 1 loads the mismatch libraries
proc make_run {dir bench c mm seed on {body ""} {edits {}} {extra {}}} {
    global root kit models runtemp
    # a fresh folder: no figure may come from an earlier run's files
    file delete -force $dir
    file mkdir $dir
    set sfx [expr {$mm ? "_mismatch" : ""}]
    set rsfx $sfx
    set d [dict create {*}$c]
    set f [open [file join $dir run.sp] w]
    puts $f "thaboost contribution run: $bench, [dict get $d mos]/res [dict get $d res]/cap [dict get $d cap], [dict get $d temp] C, [dict get $d vdd]/[dict get $d vcore] V, seed $seed, mismatch on: $on"
    puts $f ".lib $models/cornerMOSlv.lib mos_[dict get $d mos]$sfx"
    puts $f ".lib $models/cornerMOShv.lib mos_[dict get $d mos]$sfx"
    puts $f ".lib $models/cornerRES.lib res_[dict get $d res]$rsfx"
    puts $f ".lib $models/cornerCAP.lib cap_[dict get $d cap]$sfx"
    puts $f ".lib $models/cornerHBT.lib hbt_[dict get $d hbt]$sfx"
    puts $f ".lib $models/cornerDIO.lib dio_[dict get $d dio]"
    puts $f ".include $models/sg13g2_bondpad.lib"
    puts $f ".option seed=$seed reltol=1e-4 method=gear"
    puts $f ".temp [dict get $d temp]"
    puts $f ".param vdd=[dict get $d vdd]"
    puts $f ".param vcore=[dict get $d vcore]"
    puts $f ".include cells.spice"
    puts $f ".include $root/netlist/thaboost.spice"
    puts $f ".include $root/benches/passives.spice"
    if {$body eq ""} { set body [bench_body $bench] }
    puts $f $body
    close $f
    set count [write_cells [file join $dir cells.spice] $on $edits $extra]
    file copy -force [file join $kit .spiceinit] [file join $dir .spiceinit]
    set s [open [file join $dir .spiceinit] a]
    puts $s "set num_threads=1"
    close $s
    # the post script checks the corner run's temperature against SIGNOFF_TEMP (as under signoff)
    dict set runtemp $dir [dict get $d temp]
    return $count
}

# run every folder in $dirs, $jobs at a time; each must end with its figures from post.tcl BENCH
proc run_all {dirs bench} {
    global jobs root runtemp
    set sh [file join [file dirname [lindex $dirs 0]] run.sh]
    set f [open $sh w]
    puts $f {cd "$1" && ngspice -b run.sp > run.log 2>&1; echo "rc $?" >> run.log}
    close $f
    set lst [join $dirs \n]
    exec xargs -P $jobs -n 1 bash $sh << $lst
    set res {}
    foreach d $dirs {
        set f [open [file join $d run.log]]
        set log [read $f]
        close $f
        if {![regexp {\nrc 0\n$} $log]} { error "ngspice failed in $d (see its run.log)" }
        set ::env(SIGNOFF_TEMP) [dict get $runtemp $d]
        if {[catch {exec tclsh [file join $root benches lib post.tcl] $bench $d} txt]} {
            error "run $d failed: $txt"
        }
        set fig {}
        foreach l [split $txt \n] {
            if {[regexp {^(\w+) = (\S+)$} $l -> k v]} { dict set fig $k $v }
        }
        lappend res $d $fig
    }
    return $res
}

proc stats {xs} {
    set n [llength $xs]
    if {$n < 2} { error "fewer than two values" }
    set m [expr {[::tcl::mathop::+ {*}$xs]/double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
    return [list $m [expr {sqrt($s/($n-1))}]]
}

proc gm_groups {corner n} {
    global corners groups out gmfig
    if {![dict exists $corners $corner]} { error "unknown corner '$corner' (tt slow fast)" }
    set c [dict get $corners $corner]
    set dirs {}
    foreach g [concat all $groups] {
        for {set s 1} {$s <= $n} {incr s} {
            set d [file join $out gm $corner $g s$s]
            set count [make_run $d gm $c 1 $s [expr {$g eq "all" ? "all" : [list $g]}]]
            lappend dirs $d
        }
    }
    # every group must hold kit instances (a renamed cell would leave its group empty and its share in "rest")
    dict for {g k} $count { if {$k == 0} { error "group $g holds no kit instance in the netlists" } }
    puts "kit instances by group: [join [lmap {g k} $count {string cat $g=$k}] { }]"
    global members
    foreach g $groups { if {$g ne "rest"} { puts "  $g: [join [dict get $members $g] { }]" } }
    # the centre: no mismatch library at all
    set d0 [file join $out gm $corner nominal]
    make_run $d0 gm $c 0 1 all
    lappend dirs $d0
    # the mismatch libraries with every instance's draw switched off: must read the centre
    set dn [file join $out gm $corner none]
    make_run $dn gm $c 1 1 none
    lappend dirs $dn
    set r [run_all $dirs gm]
    set g0 [dict get [dict get $r $d0] $gmfig]
    set gn [dict get [dict get $r $dn] $gmfig]
    puts "corner $corner: $gmfig (trim code 8); nominal gm [format %.4f $g0] mS; mismatch libraries, every draw off: [format %.4f $gn] mS; $n seeds"
    if {abs($gn/$g0 - 1) > 1e-3} { error "mm_ok=0 on every instance does not give the centre" }
    puts [format "%-8s %9s %9s %9s" group mean_ms sigma_ms sigma_pct]
    set sumsq 0.0
    foreach g [concat all $groups] {
        set xs {}
        for {set s 1} {$s <= $n} {incr s} {
            lappend xs [dict get [dict get $r [file join $out gm $corner $g s$s]] $gmfig]
        }
        lassign [stats $xs] m sd
        set pct [expr {100*$sd/$m}]
        if {$g eq "all"} { set pall $pct } else { set sumsq [expr {$sumsq + $pct**2}] }
        dict set dev $g $xs
        puts [format "%-8s %9.4f %9.4f %9.2f" $g $m $sd $pct]
    }
    # the groups' draws are not the whole sample's draws (an instance with mm_ok=0 leaves the seed's random
    # stream at another place), so the check is on the spreads: the groups' root sum of squares against "all"
    puts [format "rss of the groups %.2f %% against all drawn together %.2f %%" [expr {sqrt($sumsq)}] $pall]
}

proc gm_centres {} {
    global corners out gmfig
    set tt [dict get $corners tt]
    set runs {}
    foreach corner {slow fast} {
        set c [dict get $corners $corner]
        # one part of the corner at a time, on tt
        dict set runs $corner/res    [dict merge $tt [dict filter $c key res]]
        dict set runs $corner/temp   [dict merge $tt [dict filter $c key temp]]
        dict set runs $corner/rails  [dict merge $tt [dict filter $c key vdd vcore]]
        dict set runs $corner/proc   [dict merge $tt [dict filter $c key mos cap hbt dio]]
        # cumulative path: res, then temperature, then rails, then process (= the corner)
        dict set runs $corner/p1     [dict merge $tt [dict filter $c key res]]
        dict set runs $corner/p2     [dict merge $tt [dict filter $c key res temp]]
        dict set runs $corner/p3     [dict merge $tt [dict filter $c key res temp vdd vcore]]
        dict set runs $corner/p4     [dict merge $tt [dict filter $c key res temp vdd vcore mos]]
        dict set runs $corner/full   $c
    }
    dict set runs tt $tt
    set dirs {}
    dict for {k c} $runs {
        set d [file join $out centres $k]
        make_run $d gm $c 0 1 none
        lappend dirs $d
    }
    set r [run_all $dirs gm]
    set ftt [dict get $r [file join $out centres tt]]
    set g0 [dict get $ftt $gmfig]
    puts [format "tt: gm %.4f mS (code 8), id %.2f uA at code %d" $g0 [dict get $ftt id_ua] [dict get $ftt trim_code]]
    dict for {k c} $runs {
        if {$k eq "tt"} continue
        set fig [dict get $r [file join $out centres $k]]
        set g [dict get $fig $gmfig]
        puts [format "%-12s gm %.4f mS (%+.2f %% against tt)   (%s)" $k $g [expr {100*($g/$g0-1)}] \
            [join [lmap {a b} $c {string cat $a=$b}] " "]]
    }
    # the trim as built, from each centre's own search at 27 C and 1.20 / 0.30 V (the corner's process and
    # passives): gm against code, the steps, the range about code 8, the chosen code and gm at the corner
    foreach k {tt slow/full fast/full} {
        set fig [dict get $r [file join $out centres $k]]
        set t {}
        for {set i 0} {$i < 16} {incr i} { lappend t [dict get $fig gm27_c${i}_ms] }
        set steps {}
        for {set i 1} {$i < 16} {incr i} { lappend steps [format %.2f [expr {100*([lindex $t $i]/[lindex $t [expr {$i-1}]] - 1)}]] }
        set c8 [lindex $t 8]
        set name [lindex [split $k /] 0]
        puts [format "trim %-4s at 27 C / 1.20 / 0.30 V, codes 0..15: %s mS" $name [join [lmap x $t {format %.4f $x}] " "]]
        puts [format "trim %-4s code 8 against tt's %+.2f %%; range %+.2f %% (code 0) to %+.2f %% (code 15) of code 8; steps %s %%; largest %.2f %%" \
            $name [expr {100*($c8/[dict get $ftt gm27_c8_ms] - 1)}] [expr {100*([lindex $t 0]/$c8 - 1)}] \
            [expr {100*([lindex $t 15]/$c8 - 1)}] [join $steps " "] [::tcl::mathfunc::max {*}$steps]]
        puts [format "trim %-4s chosen code %d: gm at 27 C %.4f mS (%+.2f %% against 3.33 mS); at the corner %.4f mS trimmed, %.4f mS untrimmed" \
            $name [dict get $fig trim_code] [lindex $t [dict get $fig trim_code]] \
            [expr {100*([lindex $t [dict get $fig trim_code]]/3.33 - 1)}] [dict get $fig gm_ms] [dict get $fig $gmfig]]
    }
}

# sensitivity cross-check at tt for the two largest groups: gm's central differences to a gate offset of
# +-1 mV (a series source at the gate, i.e. Vt lowered or raised by 1 mV; it ramps with the rails over the
# first 1 us, so the circuit at t = 0, rails at 0 V, is the bench's own: with a DC offset there the bench's
# code read-back, v(T) against half of VDDB = 0 V, reads a stray code and the run is void) and to L +-2 nm, on M1 and on
# every replica instance of the netlist (gm_mirror's XMR*) together, combined with the kit's per-instance sigmas
# (delvto 3.9 mV um / sqrt(W L), dl 2 nm; the replica's n draws average, so its sigmas are over sqrt n; the
# sizes and n are read from build/xschem, and an edit that finds no instance is an error); and gm against R_B: the length
# of every rppd segment of the chain +-5 % (rb_trim's eight segments; at code 8 RBT and the a-chain in series), which
# moves R_B by about +-5 % less the segments' fixed heads
proc rb_segments {} {
    global root
    set f [open [file join $root build xschem cgm_bias.spice]]
    set txt [read $f]
    close $f
    set segs {}
    set in ""
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> in]} continue
        if {[regexp -nocase {^\.ends} $line]} { set in ""; continue }
        if {$in eq "rb_trim" && [regexp {^(XR\S*)\s.*\srppd\s.*\sl=([0-9.]+)u} $line -> inst l]} { dict set segs $inst $l }
    }
    if {[dict size $segs] < 2} { error "cgm_bias: the R_B chain's rppd segments (rb_trim) were not found" }
    return $segs
}

# W and L (um) of the nMOS instances of a subcircuit of build/xschem/lna_core.spice whose names match pattern
# (M1 in lna_core, the replica MR* in gm_mirror): the sensitivity runs follow the schematic, and none found
# is an error
proc mos_sizes {sub pattern} {
    global root
    set f [open [file join $root build xschem lna_core.spice]]
    set txt [read $f]
    close $f
    set res {}
    set in ""
    set found 0
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> in]} {
            if {$in eq $sub} { set found 1 }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set in ""
        } elseif {$in eq $sub && [regexp -nocase {^(\S+)\s.*\ssg13_lv_nmos\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> inst w l]
                && [string match -nocase $pattern $inst]} {
            dict set res [string toupper $inst] [list $w $l]
        }
    }
    if {!$found} { error "lna_core.spice: no subcircuit $sub" }
    if {[dict size $res] == 0} { error "lna_core.spice: no sg13_lv_nmos $pattern in $sub" }
    return $res
}

proc gm_sens {} {
    global corners out gmfig
    set tt [dict get $corners tt]
    set runs [dict create base {{} {}}]
    set segs [rb_segments]
    set m1 [mos_sizes lna_core XM1]
    lassign [dict get $m1 XM1] w_m1 l_m1
    set mr [mos_sizes gm_mirror XMR*]
    set n_mr [dict size $mr]
    lassign [lindex [dict values $mr] 0] w_mr l_mr
    dict for {inst wl} $mr { if {$wl ne [list $w_mr $l_mr]} { error "replica instances of unequal sizes ($inst $wl)" } }
    foreach sg {+ -} sn {p m} {
        dict set runs m1_vt$sn [list [dict create lna_core/XM1 [list {^XM1 OUT G S} "XM1 OUT GM1 S"]] \
            [dict create lna_core "vdvt_m1 GM1 G pwl(0 0 1u ${sg}1m)"]]
        dict set runs m1_l$sn [list [dict create lna_core/XM1 [list "l=${l_m1}u" "l=[expr {$l_m1 + ($sg == "+" ? 0.002 : -0.002)}]u"]] {}]
        set ev {}; set el {}
        foreach inst [dict keys $mr] {
            dict set ev gm_mirror/$inst [list {^(XMR\S*) X VG SR} "\\1 X VGR SR"]
            dict set el gm_mirror/$inst [list "l=${l_mr}u" "l=[expr {$l_mr + ($sg == "+" ? 0.002 : -0.002)}]u"]
        }
        dict set runs mr_vt$sn [list $ev [dict create gm_mirror "vdvt_mr VGR VG pwl(0 0 1u ${sg}1m)"]]
        dict set runs mr_l$sn [list $el {}]
        # the chain's lengths +-5 % (R_B about +-5 %): the trim's step in gm per step in R_B
        set er {}
        dict for {inst l} $segs {
            dict set er rb_trim/$inst [list "l=${l}u" "l=[format %.4f [expr {$l*($sg == "+" ? 1.05 : 0.95)}]]u"]
        }
        dict set runs rb$sn [list $er {}]
    }
    set dirs {}
    dict for {k e} $runs {
        set d [file join $out sens $k]
        make_run $d gm $tt 0 1 none "" {*}$e
        lappend dirs $d
    }
    set r [run_all $dirs gm]
    foreach k [dict keys $runs] { set g($k) [dict get [dict get $r [file join $out sens $k]] $gmfig] }
    set g0 $g(base)
    # percent of gm per mV of gate offset and per nm of L
    set s_m1_vt [expr {100*($g(m1_vtp) - $g(m1_vtm))/(2.0*$g0)}]
    set s_m1_l  [expr {100*($g(m1_lp) - $g(m1_lm))/(4.0*$g0)}]
    set s_mr_vt [expr {100*($g(mr_vtp) - $g(mr_vtm))/(2.0*$g0)}]
    set s_mr_l  [expr {100*($g(mr_lp) - $g(mr_lm))/(4.0*$g0)}]
    set e_rb [expr {log($g(rbp)/$g(rbm))/log(1.05/0.95)}]
    # the kit's per-instance sigmas (nMOS delvto 3.9 mV um / sqrt(W L), L 2 nm); the replica's n draws average
    set sv_m1 [expr {3.9/sqrt($w_m1*$l_m1)}]
    set sv_mr [expr {3.9/sqrt($w_mr*$l_mr)/sqrt($n_mr)}]
    set sl_m1 2.0
    set sl_mr [expr {2.0/sqrt($n_mr)}]
    puts "replica: $n_mr instances ([join [dict keys $mr] { }]) of ${w_mr}u/${l_mr}u; M1 ${w_m1}u/${l_m1}u"
    puts [format "tt: gm %.4f mS; dgm/gm per mV at the gate: M1 %+.3f %%, replica %+.3f %%; per nm of L: M1 %+.3f %%, replica %+.3f %%" \
        $g0 $s_m1_vt $s_mr_vt $s_m1_l $s_mr_l]
    foreach who {M1 replica} sv [list $sv_m1 $sv_mr] sl [list $sl_m1 $sl_mr] svt [list $s_m1_vt $s_mr_vt] sL [list $s_m1_l $s_mr_l] {
        set a [expr {abs($svt)*$sv}]
        set b [expr {abs($sL)*$sl}]
        puts [format "%-8s sigma(Vt) %.3f mV -> %.2f %%; sigma(L) %.2f nm -> %.2f %%; together %.2f %% of gm" \
            $who $sv $a $sl $b [expr {hypot($a, $b)}]]
    }
    puts [format "R_B chain's lengths (%s) -5 %% / +5 %%: gm %.4f / %.4f mS, d ln gm / d ln L(R_B) = %.3f" \
        [join [dict keys $segs] " "] $g(rbm) $g(rbp) $e_rb]
}

# how often each of the codes 0..15 occurs in a list of codes ("code:count" for each code 0..15); a value that
# is not a whole code 0..15 is an error
proc code_hist {codes} {
    set h {}
    for {set k 0} {$k < 16} {incr k} { dict set h $k 0 }
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0 || $c > 15} { error "trim code '$c' is not 0..15" }
        dict incr h $c
    }
    return [join [lmap {k v} $h {string cat $k:$v}] " "]
}

# the trim over mismatch, N seeds with every draw on (the same decks as signoff's samples): each run holds the
# bench's search at 27 C / nominal rails on the corner's process and passives and the corner itself, so
#   as built: trim_code and gm_ms (the chosen code at the corner), against gm_untrimmed_ms (code 8);
#   ideal (unquantised) trim at 27 C: gm at the corner over gm at 27 C, both at code 8 (gm_untrimmed_ms /
#   gm27_c8_ms), i.e. the drift of temperature and rails that no trim at 27 C can take out
proc gm_trim {corner n} {
    global corners out gmfig
    if {![dict exists $corners $corner]} { error "unknown corner '$corner' (tt slow fast)" }
    set c [dict get $corners $corner]
    set dirs {}
    for {set s 1} {$s <= $n} {incr s} {
        set d [file join $out trim $corner s$s]
        make_run $d gm $c 1 $s all
        lappend dirs $d
    }
    set r [run_all $dirs gm]
    foreach v {un at27 tr codes res at27c} { set $v {} }
    foreach d $dirs {
        set fig [dict get $r $d]
        set k [dict get $fig trim_code]
        lappend un    [dict get $fig $gmfig]
        lappend at27  [dict get $fig gm27_c8_ms]
        lappend tr    [dict get $fig gm_ms]
        lappend codes $k
        lappend at27c [expr {100*([dict get $fig gm27_c${k}_ms]/3.33 - 1)}]
        lappend res   [expr {100*([dict get $fig $gmfig]/[dict get $fig gm27_c8_ms] - 1)}]
    }
    set mn ::tcl::mathfunc::min
    set mx ::tcl::mathfunc::max
    foreach {name xs} [list "untrimmed (code 8) at the corner" $un "code 8 at 27 C / nominal rails" $at27 \
            "trimmed (chosen code) at the corner" $tr] {
        lassign [stats $xs] m sd
        puts [format "corner %s, %d seeds, %-36s mean %.4f mS, sigma %.2f %%, least %.4f, greatest %.4f mS" \
            $corner $n $name $m [expr {100*$sd/$m}] [$mn {*}$xs] [$mx {*}$xs]]
    }
    puts "corner $corner: trim codes chosen (code:seeds) [code_hist $codes]"
    puts [format "corner %s: gm at 27 C with the chosen code against 3.33 mS: from %+.2f to %+.2f %%" \
        $corner [$mn {*}$at27c] [$mx {*}$at27c]]
    lassign [stats $res] m3 s3
    puts [format "corner %s: after an ideal trim at 27 C: mean %+.2f %%, sigma %.2f %%, from %+.2f to %+.2f %%" \
        $corner $m3 $s3 [$mn {*}$res] [$mx {*}$res]]
}

# one noise point's densities from an ascii raw file of the noise1 plot: returns onoise_spectrum^2, each
# device's total density squared (V^2/Hz, keyed onoise_<device>) and every vector as read
proc noise_parts {file} {
    # ascii raw file: "Variables:" then one "index<TAB>name<TAB>type" line each (names may hold spaces),
    # then "Values:" and one value a line, the first after the point's index
    set f [open $file]
    set txt [read $f]
    close $f
    if {![regexp {No\. Variables:\s+(\d+)} $txt -> nv]} { error "$file has no variable count" }
    set vi [string first "\nVariables:" $txt]
    set va [string first "\nValues:" $txt]
    if {$vi < 0 || $va < 0} { error "$file is garbled" }
    set names {}
    foreach l [lrange [split [string range $txt $vi $va] \n] 2 end] {
        set t [split [string trimleft $l] \t]
        if {[llength $t] >= 3} { lappend names [lindex $t 1] }
    }
    set vals [regexp -all -inline {\S+} [string range $txt [expr {$va + 8}] end]]
    set vals [lrange $vals 1 end]
    if {[llength $names] != $nv || [llength $vals] != $nv} { error "$file: $nv variables, [llength $names] names, [llength $vals] values" }
    set tot ""
    set parts {}
    set every {}
    foreach k $names v $vals {
        dict set every $k $v
        if {$k eq "onoise_spectrum"} { set tot [expr {$v*$v}] }
        # a device's total is onoise_<device>; its parts carry a suffix after the device's name
        if {[string match onoise_* $k] && $k ne "onoise_spectrum"} { dict set parts $k $v }
    }
    # ngspice's densities are in V/sqrt(Hz): the shares add as squares
    set keys [dict keys $parts]
    foreach k $keys {
        foreach k2 $keys {
            set n2 [string length $k2]
            if {$k2 ne $k && [string equal -length $n2 $k2 $k] && [string index $k $n2] in {_ " "}} {
                dict unset parts $k
                break
            }
        }
    }
    dict for {k v} $parts { dict set parts $k [expr {$v*$v}] }
    if {$tot eq "" || [dict size $parts] == 0} { error "no per-device noise in noise1" }
    return [list $tot $parts $every]
}

proc noise {corner} {
    global corners out root
    if {![dict exists $corners $corner]} { error "unknown corner '$corner' (tt slow fast)" }
    set body [bench_body rf]
    # the bench's noise sweep replaced by one point at 2.44 GHz with its summary: per-device densities in noise1
    set n [regsub {noise v\(out\) vs lin [^\n]*\n} $body \
        "noise v(out) vs lin 1 2.44e9 2.44e9 1\nsetplot noise1\nset filetype=ascii\nwrite rf_noise_dev.raw all\nsetplot noise2\n" body]
    if {$n != 1} { error "benches/rf.spice: its noise line was not found" }
    set d [file join $out noise $corner]
    make_run $d rf [dict get $corners $corner] 0 1 none $body
    set r [run_all [list $d] rf]
    set fig [dict get $r $d]
    set nf [dict get $fig nf_db]
    puts "corner $corner: [join [lmap {k v} $fig {string cat $k=$v}] { }]"
    lassign [noise_parts [file join $d rf_noise_dev.raw]] tot parts every
    set sum 0.0
    dict for {k v} $parts { set sum [expr {$sum + $v}] }
    set fm1 [expr {10**($nf/10.0) - 1}]
    puts [format "sum of device densities / onoise_spectrum^2 = %.4f ; F-1 = %.4f" [expr {$sum/$tot}] $fm1]
    # the sources of DR-8, by instance path (first match wins)
    set classes {
        "load coil R"               {^onoise_r\.xdut\.xll\.}
        "M1"                        {^onoise_n\.xdut\.xic\.xcore\.xm1\.}
        "transformer primary R"     {^onoise_r\.xdut\.xtr\.rpri}
        "transformer secondary R"   {^onoise_r\.xdut\.xtr\.rsec}
        "mixer's 10 k"              {^onoise_r\.xmix\.}
        "R_G (rhigh)"               {^onoise_n\.xdut\.xic\.xfeed\.xrg\.}
        "C_C, C_M (MIM series R)"   {^onoise_r\.xdut\.xic\.xfeed\.}
        "bank switches"             {^onoise_n\.xdut\.xic\.xcore\.xb[ls][^.]*\.xm}
        "bank and C_LF MIMs (series R)" {^onoise_r\.xdut\.xic\.xcore\.(xb[ls]|xclf)}
        "code-line caps CB2 CB1 CB0 (series R)" {^onoise_r\.xdut\.xic\.xcore\.xcb[0-2]\.}
        "bias devices (cgm_bias, gm_mirror)" {^onoise_[nr]\.xdut\.xic\.(xbias|xcore\.xbias)\.}
        "code-line drivers 1 k (bench)" {^onoise_rb[0-2]$}
        "trim-line drivers 1 k (bench)" {^onoise_rt[0-3]$}
    }
    set share {}
    dict for {k v} $parts {
        set cls "other"
        foreach {name re} $classes { if {[regexp $re $k]} { set cls $name; break } }
        if {![dict exists $share $cls]} { dict set share $cls 0.0 }
        dict set share $cls [expr {[dict get $share $cls] + $v}]
    }
    puts [format "%-38s %8s %7s" source "of F-1" "share"]
    foreach {name re} [concat $classes {other {}}] {
        if {![dict exists $share $name]} { puts [format "%-38s %8s" $name "none"]; continue }
        set v [dict get $share $name]
        puts [format "%-38s %8.4f %6.1f %%" $name [expr {$fm1*$v/$sum}] [expr {100*$v/$sum}]]
    }
    # M1's own parts (channel idid, gate resistance, induced gate noise, junctions ...)
    set m1 [dict get $parts onoise_n.xdut.xic.xcore.xm1.nsg13_lv_nmos]
    dict for {k v} $every {
        if {[regexp {^onoise_n\.xdut\.xic\.xcore\.xm1\.nsg13_lv_nmos_(\S+)$} $k -> part] && $v*$v > 0.005*$m1} {
            puts [format "  M1 %-12s %8.4f of F-1 (%5.1f %% of M1's)" $part [expr {$fm1*$v*$v/$sum}] [expr {100*$v*$v/$m1}]]
        }
    }
    puts "largest single devices:"
    set rows {}
    dict for {k v} $parts { lappend rows [list $k $v] }
    foreach row [lrange [lsort -real -decreasing -index 1 $rows] 0 7] {
        lassign $row k v
        puts [format "  %-56s %8.4f of F-1 (%5.1f %%)" $k [expr {$fm1*$v/$sum}] [expr {100*$v/$sum}]]
    }
    if {abs($sum/$tot - 1) > 0.01} { error "the devices' densities do not add up to onoise_spectrum" }
}

# known answers for this script's own arithmetic: the spread, and the noise reader on two resistors in
# series whose shares are known (1 k and 3 k, both orders: the 1 k's share at the top node is 75 %); a
# truncated raw file and a missing one must fail
proc selftest {} {
    global out
    set bad 0
    lassign [stats {1 2 3 4}] m sd
    if {abs($m - 2.5) > 1e-12 || abs($sd - 1.2909944487) > 1e-9} { puts "FAIL stats {1 2 3 4}: $m $sd"; incr bad }
    if {![catch {stats {1}}]} { puts "FAIL stats of one value did not fail"; incr bad }
    foreach {codes want} {{4 5 4 3 15} "0:0 1:0 2:0 3:1 4:2 5:1 6:0 7:0 8:0 9:0 10:0 11:0 12:0 13:0 14:0 15:1" {0 7 7} "0:1 1:0 2:0 3:0 4:0 5:0 6:0 7:2 8:0 9:0 10:0 11:0 12:0 13:0 14:0 15:0"} {
        if {[code_hist $codes] ne $want} { puts "FAIL code_hist {$codes}: [code_hist $codes]"; incr bad }
    }
    foreach codes {{4 16} {4 -1} {4 {}} {4 x} {4 4.5}} {
        if {![catch {code_hist $codes}]} { puts "FAIL code_hist {$codes} did not fail"; incr bad }
    }
    foreach {r1 r2} {1k 3k 3k 1k} {
        set d [file join $out selftest r$r1]
        file mkdir $d
        set f [open [file join $d run.sp] w]
        puts $f "noise reader known answer: $r1 over $r2"
        puts $f "vin in 0 dc 0 ac 1\nr1 in top $r1\nr2 top 0 $r2\n.temp 27"
        puts $f ".control\nnoise v(top) vin lin 1 1e6 1e6 1\nsetplot noise1\nset filetype=ascii\nwrite n.raw all\n.endc\n.end"
        close $f
        file delete -force [file join $d n.raw]
        if {[catch {exec bash -c "cd '$d' && ngspice -b run.sp > run.log 2>&1"} msg] || ![file exists [file join $d n.raw]]} {
            puts "FAIL ngspice: $msg"; incr bad; continue
        }
        lassign [noise_parts [file join $d n.raw]] tot parts
        set want [expr {4*1.380649e-23*300.15*750.0}]
        if {abs($tot/$want - 1) > 1e-3} { puts "FAIL $r1/$r2: onoise^2 $tot, want $want"; incr bad }
        set k1 [expr {$r1 eq "1k" ? "onoise_r1" : "onoise_r2"}]
        if {[dict size $parts] != 2 || abs([dict get $parts $k1]/$tot - 0.75) > 1e-3} {
            puts "FAIL $r1/$r2: parts $parts"; incr bad
        }
        set g [open [file join $d n.raw]]; set txt [read $g]; close $g
        set g [open [file join $d cut.raw] w]; puts -nonewline $g [string range $txt 0 end-30]; close $g
        if {![catch {noise_parts [file join $d cut.raw]}]} { puts "FAIL $r1/$r2: a truncated raw file was read"; incr bad }
        if {![catch {noise_parts [file join $d none.raw]}]} { puts "FAIL a missing raw file was read"; incr bad }
    }
    if {$bad} { error "selftest: $bad failed" }
    puts "selftest: stats, code histogram (and codes outside 0..15), noise reader (both orders), truncated and missing raw files: pass"
}

set cmd [lindex $argv 0]
if {[catch {
    switch -- $cmd {
        gm-groups  { gm_groups [lindex $argv 1] [expr {[llength $argv] > 2 ? [lindex $argv 2] : 30}] }
        gm-centres { gm_centres }
        gm-sens    { gm_sens }
        gm-trim    { gm_trim [lindex $argv 1] [expr {[llength $argv] > 2 ? [lindex $argv 2] : 30}] }
        noise      { noise [lindex $argv 1] }
        selftest   { selftest }
        default    { error "usage: tclsh runs/contrib.tcl gm-groups CORNER \[N\] | gm-centres | gm-sens | gm-trim CORNER \[N\] | noise CORNER | selftest" }
    }
} msg]} {
    puts stderr "contrib.tcl: $msg"
    exit 1
}
