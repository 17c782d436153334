# thaboost measurement procedures, shared by the benches' post script (benches/lib/post.tcl) and the
# known-answer tests (tests/run.tcl). Each proc works on plain lists of numbers, so a test can feed it a
# signal with a known answer without the LNA. Every proc raises an error when its input is missing, garbled
# or too short to give the figure: a figure that can't be computed is never printed as zero or as a stale value.
#
# Data come from ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames` (one header line of vector
# names, a complex vector as two columns under the same name), or from `echo "key value" > file`.

namespace eval meas {
    variable kB 1.380649e-23   ;# Boltzmann constant, J/K
    variable T0 290.0          ;# noise-figure reference temperature, K
}

# ------------------------------------------------------------------------------------------------ input
# a finite double, nothing else (no nan, inf, empty or text)
proc meas::finite {x} {
    if {![string is double -strict $x]} { return 0 }
    if {[string match -nocase *nan* $x] || [string match -nocase *inf* $x]} { return 0 }
    return 1
}

# Read a wrdata table. names: the expected header, one entry per column (a complex vector twice).
# Returns a dict: column index -> list of values. Fails on a missing file, another header, a short or
# non-numeric row, or fewer than minrows rows.
proc meas::table {path names {minrows 1}} {
    if {![file readable $path]} { error "$path: missing" }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] < 1 + $minrows} { error "$path: [expr {[llength $lines] - 1}] data rows, need $minrows" }
    set head [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {$head ne [string tolower $names]} { error "$path: header '$head', expected '$names'" }
    set n [llength $names]
    set cols [dict create]
    for {set c 0} {$c < $n} {incr c} { dict set cols $c {} }
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $n} { error "$path: row $row has [llength $f] fields, expected $n" }
        for {set c 0} {$c < $n} {incr c} {
            set x [lindex $f $c]
            if {![finite $x]} { error "$path: row $row, column [lindex $names $c]: '$x' is not a number" }
            dict lappend cols $c [expr {double($x)}]
        }
    }
    return $cols
}

# Read "key value" lines (ngspice echo). Every key in keys must be there once with a finite value.
proc meas::keyval {path keys} {
    if {![file readable $path]} { error "$path: missing" }
    set fh [open $path r]
    set txt [read $fh]
    close $fh
    set d [dict create]
    foreach line [split $txt \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] == 0} continue
        if {[llength $f] != 2} { error "$path: garbled line '$line'" }
        lassign $f k v
        if {[dict exists $d $k]} { error "$path: $k given twice" }
        dict set d $k $v
    }
    foreach k $keys {
        if {![dict exists $d $k]} { error "$path: no $k" }
        if {![finite [dict get $d $k]]} { error "$path: $k = '[dict get $d $k]' is not a number" }
        dict set d $k [expr {double([dict get $d $k])}]
    }
    return $d
}

# the time (or frequency) scale must rise (equal neighbours are allowed: ngspice repeats breakpoints)
proc meas::check_scale {x what} {
    set prev -Inf
    set i 0
    foreach v $x {
        if {$v < $prev} { error "$what: scale falls at sample $i ($prev -> $v)" }
        set prev $v
        incr i
    }
}

# print a figure as signoff reads it
proc meas::emit {name value} {
    if {![finite $value]} { error "$name: '$value' is not a finite number" }
    puts [format "%s = %.6g" $name $value]
}

# ------------------------------------------------------------------------------------------------ complex
proc meas::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc meas::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { error "division by a complex zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc meas::csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc meas::cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc meas::conj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc meas::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# complex value of (re, im) columns at scale point x0, linear in re and im between the bracketing points
proc meas::cat {x re im x0} {
    set n [llength $x]
    if {$n < 1 || $x0 < [lindex $x 0] || $x0 > [lindex $x end]} { error "point $x0 outside the sweep" }
    for {set i 0} {$i < $n - 1} {incr i} {
        if {[lindex $x [expr {$i+1}]] >= $x0} break
    }
    set xa [lindex $x $i]
    if {$xa == $x0 || $n == 1} { return [list [lindex $re $i] [lindex $im $i]] }
    set xb [lindex $x [expr {$i+1}]]
    set u [expr {($x0 - $xa)/($xb - $xa)}]
    list [expr {[lindex $re $i] + $u*([lindex $re $i+1] - [lindex $re $i])}] \
         [expr {[lindex $im $i] + $u*([lindex $im $i+1] - [lindex $im $i])}]
}

# real value of column y at x0 (linear)
proc meas::at {x y x0} { lindex [cat $x $y [lrepeat [llength $y] 0.0] $x0] 0 }

# real value of column y at a sample whose scale is x0 itself (within a relative 1e-9, the rounding of a swept
# scale), with no interpolation; fails when no sample sits there or two do
proc meas::at_point {x y x0} {
    if {[llength $x] != [llength $y]} { error "scale and values of unequal length" }
    if {![finite $x0] || $x0 == 0.0} { error "point '$x0' is not a non-zero number" }
    set hit {}
    foreach xi $x yi $y {
        if {abs($xi - $x0) <= 1e-9*abs($x0)} { lappend hit $yi }
    }
    if {[llength $hit] == 0} { error "no sample at $x0 (the sweep must hold that point)" }
    if {[llength $hit] > 1} { error "[llength $hit] samples at $x0" }
    lindex $hit 0
}

# ------------------------------------------------------------------------------------------------ two-port
# Rollett K, Edwards-Sinsky mu and |Delta| at each point of an S-parameter sweep.
# s11 .. s22: lists of {re im}. Returns a dict of lists, one entry a point: k, mu, delta.
#   Delta = S11 S22 - S12 S21
#   K     = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)
#   mu    = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
# A point with S12 S21 = 0 (unilateral) has no finite K: its entry is "" (likewise mu with a zero denominator).
proc meas::stability_curves {f s11 s12 s21 s22} {
    set n [llength $f]
    foreach v [list $s11 $s12 $s21 $s22] {
        if {[llength $v] != $n} { error "S-parameter lists of unequal length" }
    }
    if {$n < 1} { error "no S-parameter points" }
    set kl {}; set ml {}; set dl {}
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $s11 $i]; set b [lindex $s12 $i]; set c [lindex $s21 $i]; set d [lindex $s22 $i]
        set delta [csub [cmul $a $d] [cmul $b $c]]
        set ad [cabs $delta]
        set a11 [cabs $a]; set a22 [cabs $d]
        set p [cabs [cmul $b $c]]
        lappend dl $ad
        if {$p > 0.0} {
            lappend kl [expr {(1.0 - $a11*$a11 - $a22*$a22 + $ad*$ad) / (2.0*$p)}]
        } else { lappend kl "" }
        set den [expr {[cabs [csub $d [cmul $delta [conj $a]]]] + $p}]
        if {$den > 0.0} { lappend ml [expr {(1.0 - $a11*$a11)/$den}] } else { lappend ml "" }
    }
    dict create k $kl mu $ml delta $dl
}

# How far up a sweep K holds: the last frequency of the run of points from the sweep's start at which K is at
# least `limit` (the sweep's last frequency when it never falls under). A point whose K is undefined ("",
# unilateral) ends the run as a fall would not: it is skipped. Fails on unequal or empty lists, a garbled K,
# and when the first defined point already lies under the limit.
proc meas::k_holds_to {f k limit} {
    if {[llength $f] != [llength $k]} { error "k_holds_to: unequal lists" }
    if {[llength $f] == 0} { error "k_holds_to: no points" }
    set last ""
    foreach fi $f ki $k {
        if {$ki eq ""} continue
        if {![string is double -strict $ki] || ![string is double -strict $fi]} { error "k_holds_to: '$fi $ki' is not a number" }
        if {$ki < $limit} {
            if {$last eq ""} { error "k_holds_to: K is under $limit at the first point" }
            return $last
        }
        set last $fi
    }
    if {$last eq ""} { error "k_holds_to: K undefined at every point" }
    return $last
}

# The worst of those curves. Returns a dict: kmin, f_kmin, mu_min, f_mu_min, delta_max (the first of equal
# worsts). Fails if K (or mu) is undefined at every point.
proc meas::stability {f s11 s12 s21 s22} {
    set c [stability_curves $f $s11 $s12 $s21 $s22]
    set kmin Inf; set fk {}
    set mumin Inf; set fmu {}
    set dmax -1.0
    foreach fi $f k [dict get $c k] mu [dict get $c mu] ad [dict get $c delta] {
        if {$ad > $dmax} { set dmax $ad }
        if {$k ne "" && $k < $kmin} { set kmin $k; set fk $fi }
        if {$mu ne "" && $mu < $mumin} { set mumin $mu; set fmu $fi }
    }
    if {$fk eq ""} { error "K is undefined at every point (S12 S21 = 0)" }
    if {$fmu eq ""} { error "mu is undefined at every point" }
    dict create kmin $kmin f_kmin $fk mu_min $mumin f_mu_min $fmu delta_max $dmax
}

# ------------------------------------------------------------------------------------------------ input match
# S11 in dB from the input impedance Zin = v / i against z0 (v, i as {re im})
proc meas::s11_db {v i {z0 50.0}} {
    set zin [cdiv $v $i]
    set g [cdiv [csub $zin [list $z0 0.0]] [cadd $zin [list $z0 0.0]]]
    set m [cabs $g]
    if {$m == 0.0} { error "S11 is exactly zero" }
    expr {20.0*log10($m)}
}

# Band of y(x) <= level around x0: the interpolated crossings below and above x0.
# Returns {lo hi}; an edge not found in the sweep is "". Fails if y(x0) is above the level.
proc meas::band_edges {x y x0 level} {
    set y0 [at $x $y $x0]
    if {$y0 > $level} { error "no band: $y0 > $level at $x0" }
    set n [llength $x]
    for {set i0 0} {$i0 < $n - 1 && [lindex $x $i0+1] <= $x0} {incr i0} {}
    set lo ""; set hi ""
    for {set i $i0} {$i >= 1} {incr i -1} {
        set ya [lindex $y $i-1]; set yb [lindex $y $i]
        if {$ya > $level && $yb <= $level} {
            set xa [lindex $x $i-1]; set xb [lindex $x $i]
            set lo [expr {$xa + ($xb - $xa)*($ya - $level)/($ya - $yb)}]
            break
        }
    }
    for {set i $i0} {$i < $n - 1} {incr i} {
        set ya [lindex $y $i]; set yb [lindex $y $i+1]
        if {$ya <= $level && $yb > $level && [lindex $x $i+1] > $x0} {
            set xa [lindex $x $i]; set xb [lindex $x $i+1]
            set hi [expr {$xa + ($xb - $xa)*($level - $ya)/($yb - $ya)}]
            break
        }
    }
    list $lo $hi
}

# index and scale value of the largest y (the first of equal maxima)
proc meas::peak {x y} {
    if {[llength $y] < 1} { error "empty sweep" }
    set im 0
    for {set i 1} {$i < [llength $y]} {incr i} {
        if {[lindex $y $i] > [lindex $y $im]} { set im $i }
    }
    if {$im == 0 || $im == [llength $y] - 1} { error "the peak sits at the sweep's edge" }
    lindex $x $im
}

# scale value of the smallest y (the first of equal minima), e.g. the S11 minimum; fails when it sits at either
# end of the sweep (the true minimum may lie outside it)
proc meas::valley {x y} {
    if {[llength $y] < 1} { error "empty sweep" }
    if {[llength $x] != [llength $y]} { error "valley: scale and values of unequal length" }
    foreach v $y { if {![finite $v]} { error "valley: '$v' is not a number" } }
    set im 0
    for {set i 1} {$i < [llength $y]} {incr i} {
        if {[lindex $y $i] < [lindex $y $im]} { set im $i }
    }
    if {$im == 0 || $im == [llength $y] - 1} { error "the minimum sits at the sweep's edge" }
    lindex $x $im
}

# The highest y over lo <= x <= hi, the ends interpolated (a span's edge between two samples counts at its
# interpolated value). Returns {value x}, the first of equal maxima. Fails on unequal or short lists, a
# non-number, a scale that falls, an empty span, or a span that the sweep does not cover (within a relative 1e-9).
proc meas::span_max {x y lo hi} {
    if {[llength $x] < 2 || [llength $x] != [llength $y]} { error "span_max: [llength $x] points and [llength $y] values" }
    foreach v [list {*}$x {*}$y $lo $hi] { if {![finite $v]} { error "span_max: '$v' is not a number" } }
    check_scale $x span_max
    if {!($hi > $lo)} { error "span_max: empty span $lo to $hi" }
    set eps [expr {1e-9*max(abs($lo), abs($hi))}]
    if {$lo < [lindex $x 0] - $eps || $hi > [lindex $x end] + $eps} {
        error "span_max: the sweep [lindex $x 0] to [lindex $x end] does not cover $lo to $hi"
    }
    set lo [expr {max($lo, [lindex $x 0])}]
    set hi [expr {min($hi, [lindex $x end])}]
    set best [at $x $y $lo]; set xb $lo
    foreach xi $x yi $y {
        if {$xi > $lo && $xi < $hi && $yi > $best} { set best $yi; set xb $xi }
    }
    set yh [at $x $y $hi]
    if {$yh > $best} { set best $yh; set xb $hi }
    list $best $xb
}

# Out-of-band gain (design review R-21): the highest gain g (dB) over the spans below and above, less the
# highest over the band; each span {lo hi} in f's unit. Returns a dict: oob_db, f_oob (where the out-of-band
# highest sits: the first of equal ones, below before above), band_db.
proc meas::gain_oob {f g below band above} {
    lassign [span_max $f $g {*}$below] gb fb
    lassign [span_max $f $g {*}$above] ga fa
    lassign [span_max $f $g {*}$band] gi fi
    if {$ga > $gb} { set go $ga; set fo $fa } else { set go $gb; set fo $fb }
    dict create oob_db [expr {$go - $gi}] f_oob $fo band_db $gi
}

# ------------------------------------------------------------------------------------------------ noise
# Noise figure from ngspice's input-referred noise of a source whose resistor rs is noiseless (noisy=0):
# inoise^2 = (output noise of everything else) / |v(OUT)/EMF|^2, so F = 1 + inoise^2 / (4 k 290 rs).
# inoise in V/sqrt(Hz), as ngspice's inoise_spectrum.
proc meas::nf_db {inoise rs} {
    variable kB; variable T0
    if {![finite $inoise] || $inoise <= 0.0} { error "input noise '$inoise' is not a positive number" }
    if {![finite $rs] || $rs <= 0.0} { error "source resistance '$rs' is not a positive number" }
    expr {10.0*log10(1.0 + $inoise*$inoise/(4.0*$kB*$T0*$rs))}
}

# ------------------------------------------------------------------------------------------------ settling
# Settling time after tend (the end of the supply ramp): the last time at or after tend that y lies outside
# +-tol of its final value (the last sample), minus tend; 0 only when y lies inside the band from tend on.
# The exit is interpolated between the last sample outside and the next. The run must reach tend + tmin.
proc meas::settle {t y tend {tol 0.05} {tmin 20e-6}} {
    set n [llength $t]
    if {$n < 3 || [llength $y] != $n} { error "settle: no waveform ($n points)" }
    check_scale $t settle
    if {$tend < [lindex $t 0] || $tend > [lindex $t end]} { error "settle: ramp end $tend outside the run" }
    if {[lindex $t end] - $tend < $tmin*(1.0 - 1e-9)} {
        error "settle: the run ends [expr {[lindex $t end] - $tend}] s after the ramp, need $tmin"
    }
    set fin [lindex $y end]
    set band [expr {$tol*abs($fin)}]
    # samples from tend on, with the value at tend itself first
    set tt [list $tend]; set yy [list [at $t $y $tend]]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $t $i] > $tend} { lappend tt [lindex $t $i]; lappend yy [lindex $y $i] }
    }
    set last -1
    for {set i 0} {$i < [llength $tt]} {incr i} {
        if {abs([lindex $yy $i] - $fin) > $band} { set last $i }
    }
    if {$last < 0} { return 0.0 }
    if {$last == [llength $tt] - 1} { error "settle: the last sample is outside the band" }
    set ea [expr {abs([lindex $yy $last] - $fin)}]
    set eb [expr {abs([lindex $yy $last+1] - $fin)}]
    set ta [lindex $tt $last]; set tb [lindex $tt $last+1]
    set tx [expr {$ta + ($tb - $ta)*($ea - $band)/($ea - $eb)}]
    expr {$tx - $tend}
}

# ------------------------------------------------------------------------------------------------ averages
# time-weighted mean of y over [t1, t2] (trapezoids, the ends interpolated)
# the least and greatest sample of y over t1 <= t <= t2 (the window's ends interpolated): {min max}
proc meas::extremes {t y t1 t2} {
    if {$t2 <= $t1} { error "extremes: empty window" }
    set lo [at $t $y $t1]; set hi $lo
    foreach v [list [at $t $y $t2]] { set lo [expr {min($lo, $v)}]; set hi [expr {max($hi, $v)}] }
    foreach ti $t yi $y {
        if {$ti > $t1 && $ti < $t2} { set lo [expr {min($lo, $yi)}]; set hi [expr {max($hi, $yi)}] }
    }
    list $lo $hi
}

proc meas::mean {t y t1 t2} {
    if {$t2 <= $t1} { error "mean: empty window" }
    set tt [list $t1]; set yy [list [at $t $y $t1]]
    foreach ti $t yi $y {
        if {$ti > $t1 && $ti < $t2} { lappend tt $ti; lappend yy $yi }
    }
    lappend tt $t2; lappend yy [at $t $y $t2]
    set s 0.0
    for {set i 0} {$i < [llength $tt] - 1} {incr i} {
        set s [expr {$s + 0.5*([lindex $yy $i] + [lindex $yy $i+1])*([lindex $tt $i+1] - [lindex $tt $i])}]
    }
    expr {$s/($t2 - $t1)}
}

# ------------------------------------------------------------------------------------------------ gm
# Central-difference transconductance from a stepped stimulus: stim steps from 0 to +a and -a (either
# order) and back to 0. Runs of samples at each level are found from stim itself; each level's value is
# the mean over the last quarter of its run (the shorter of the two step runs sets the window W). The zero
# level is read before the first step (i0, the bias current) and after the last; a linear baseline between
# them removes drift. gm = (dI(+a) - dI(-a)) / (dV(+a) - dV(-a)), d = minus the baseline at that time.
# Returns a dict: gm, i0, drift (|I after - I before| / |I before|), dv (the Vgs span).
proc meas::gm_central {t stim i v} {
    set n [llength $t]
    if {$n < 10 || [llength $stim] != $n || [llength $i] != $n || [llength $v] != $n} {
        error "gm: no waveform or unequal columns"
    }
    check_scale $t gm
    set hi [tcl::mathfunc::max {*}$stim]
    set lo [tcl::mathfunc::min {*}$stim]
    if {!($hi > 0.0 && $lo < 0.0)} { error "gm: the stimulus has no step to both sides of 0" }
    set tol [expr {1e-3*max($hi, -$lo)}]
    # runs: {level first last}
    set runs {}
    set cur ""; set first 0
    for {set k 0} {$k < $n} {incr k} {
        set s [lindex $stim $k]
        if {abs($s - $hi) <= $tol} { set l hi } elseif {abs($s - $lo) <= $tol} { set l lo } elseif {abs($s) <= $tol} { set l zero } else { set l edge }
        if {$l ne $cur} {
            if {$cur ne "" && $cur ne "edge"} { lappend runs [list $cur $first [expr {$k-1}]] }
            set cur $l; set first $k
        }
    }
    if {$cur ne "edge"} { lappend runs [list $cur $first [expr {$n-1}]] }
    set rhi {}; set rlo {}; set z1 {}; set z2 {}
    set seen 0
    foreach r $runs {
        lassign $r l a b
        switch $l {
            hi { set rhi $r; set seen 1 }
            lo { set rlo $r; set seen 1 }
            zero { if {$seen} { set z2 $r } else { set z1 $r } }
        }
    }
    if {$rhi eq "" || $rlo eq ""} { error "gm: a step level is missing" }
    if {$z1 eq "" || $z2 eq ""} { error "gm: the zero level is missing before or after the steps" }
    set dur {}
    foreach r [list $rhi $rlo] {
        lassign $r l a b
        lappend dur [expr {[lindex $t $b] - [lindex $t $a]}]
    }
    set w [expr {0.25*[tcl::mathfunc::min {*}$dur]}]
    if {$w <= 0.0} { error "gm: a step has no duration" }
    foreach name {hi lo z1 z2} r [list $rhi $rlo $z1 $z2] {
        lassign $r l a b
        set te [lindex $t $b]
        if {$te - $w < [lindex $t $a]} { error "gm: the $name level is shorter than the window" }
        set tm($name) [expr {$te - 0.5*$w}]
        set I($name) [mean $t $i [expr {$te - $w}] $te]
        set V($name) [mean $t $v [expr {$te - $w}] $te]
    }
    # linear baseline between the two zero windows
    foreach name {hi lo} {
        set u [expr {($tm($name) - $tm(z1))/($tm(z2) - $tm(z1))}]
        set dI($name) [expr {$I($name) - ($I(z1) + $u*($I(z2) - $I(z1)))}]
        set dV($name) [expr {$V($name) - ($V(z1) + $u*($V(z2) - $V(z1)))}]
    }
    set dv [expr {$dV(hi) - $dV(lo)}]
    # a real step moves Vgs by millivolts; under a microvolt it is rounding
    if {abs($dv) < 1e-6} { error "gm: the step did not move Vgs ($dv V)" }
    set gm [expr {($dI(hi) - $dI(lo))/$dv}]
    if {$I(z1) == 0.0} { error "gm: no bias current" }
    dict create gm $gm i0 $I(z1) drift [expr {abs($I(z2) - $I(z1))/abs($I(z1))}] dv $dv
}

# ------------------------------------------------------------------------------------------------ trim
# Runs of a stepped code read back on the pins: a dict code -> {first last} (sample indices). Each code must
# be a whole number 0..ncodes-1 (16 codes: the four-bit trim T3..T0) and appear as one run only (a code seen
# twice, or a fractional one, is an error).
proc meas::code_runs {code {ncodes 16}} {
    set n [llength $code]
    if {$n < 1} { error "trim: no code column" }
    set top [expr {$ncodes - 1}]
    set runs [dict create]
    set cur ""; set first 0
    for {set k 0} {$k <= $n} {incr k} {
        set c [expr {$k < $n ? [lindex $code $k] : "end"}]
        if {$c ne "end"} {
            if {![finite $c] || $c != round($c) || $c < 0 || $c > $top} { error "trim: code '$c' at sample $k is not a whole number 0..$top" }
            set c [expr {int(round($c))}]
        }
        if {$k == 0} { set cur $c; continue }
        if {$c ne $cur} {
            if {[dict exists $runs $cur]} { error "trim: code $cur appears twice" }
            dict set runs $cur [list $first [expr {$k - 1}]]
            set cur $c; set first $k
        }
    }
    return $runs
}

# The trim pick of production test: the code whose figure is nearest the target (for thaboost I(VDDC) at 27 C
# and nominal rails against the typical part's at code 8, architecture section 5a).
# gms: the figure of code 0, 1 .. ncodes-1 in code order (one entry a code, every code measured). Tie rule: two
# codes whose distances to the target agree within 1e-9 of the target are a tie, and the lower code wins (the
# larger R_B, the lower bias current). An empty list, or an entry that is not a positive finite number, is an
# error, as is a table of another length: a search that can't weigh every code does not decide.
proc meas::trim_pick {gms target {ncodes 16}} {
    if {![finite $target] || $target <= 0.0} { error "trim: target '$target' is not a positive number" }
    if {[llength $gms] != $ncodes} { error "trim: [llength $gms] values for $ncodes codes" }
    set k 0
    foreach g $gms {
        if {![finite $g] || $g <= 0.0} { error "trim: the figure of code $k is '$g', not a positive number" }
        incr k
    }
    set best 0
    set dbest [expr {abs([lindex $gms 0] - $target)}]
    set tie [expr {1e-9*$target}]
    for {set k 1} {$k < [llength $gms]} {incr k} {
        set d [expr {abs([lindex $gms $k] - $target)}]
        if {$d < $dbest - $tie} { set best $k; set dbest $d }
    }
    return $best
}

# The trim's reach from a search table (gm of code 0 .. n-1 in code order, n >= 2; centre: the untrimmed code):
# lo_pct, code 0 against the centre; hi_pct, the last code against the centre; step_max_pct and step_min_pct,
# the largest and smallest step between adjacent codes, each in percent of the lower code's gm (a negative
# step_min_pct: gm falls somewhere as the code rises). Every entry must be a positive finite number.
proc meas::trim_figures {gms centre} {
    set n [llength $gms]
    if {$n < 2} { error "trim: [llength $gms] gm values: no steps" }
    if {![string is integer -strict $centre] || $centre < 0 || $centre >= $n} { error "trim: centre code '$centre' is not one of 0..[expr {$n - 1}]" }
    set k 0
    foreach g $gms {
        if {![finite $g] || $g <= 0.0} { error "trim: gm of code $k is '$g', not a positive number" }
        incr k
    }
    set gc [lindex $gms $centre]
    set steps {}
    for {set k 1} {$k < $n} {incr k} {
        set a [lindex $gms [expr {$k - 1}]]
        lappend steps [expr {100.0*([lindex $gms $k] - $a)/$a}]
    }
    dict create lo_pct [expr {100.0*([lindex $gms 0] - $gc)/$gc}] \
        hi_pct [expr {100.0*([lindex $gms end] - $gc)/$gc}] \
        step_max_pct [tcl::mathfunc::max {*}$steps] step_min_pct [tcl::mathfunc::min {*}$steps]
}

# ------------------------------------------------------------------------------------------------ Fourier
# Complex amplitude of y at frequency f over [t1, t2] (an integer number of periods):
# X = (2 / (t2 - t1)) * integral (y(t) - mean) exp(-j 2 pi f t) dt, trapezoids on the raw samples (ends
# interpolated).
# Fails if a step inside the window exceeds a twentieth of the period.
proc meas::dft {t y f t1 t2} {
    if {$t1 < [lindex $t 0] || $t2 > [lindex $t end] || $t2 <= $t1} { error "dft: window outside the run" }
    set w [expr {6.283185307179586*$f}]
    set tt [list $t1]; set yy [list [at $t $y $t1]]
    foreach ti $t yi $y {
        if {$ti > $t1 && $ti < $t2} { lappend tt $ti; lappend yy $yi }
    }
    lappend tt $t2; lappend yy [at $t $y $t2]
    # remove the window's mean first, so that a large DC level (the drain at the rail) can't leak into the bin
    set m [mean $tt $yy $t1 $t2]
    set yy [lmap v $yy {expr {$v - $m}}]
    set re 0.0; set im 0.0
    set hmax [expr {1.0/(20.0*$f)}]
    for {set k 0} {$k < [llength $tt] - 1} {incr k} {
        set ta [lindex $tt $k]; set tb [lindex $tt $k+1]
        set h [expr {$tb - $ta}]
        if {$h > $hmax*(1.0 + 1e-9)} { error "dft: step $h s at $ta exceeds a twentieth of the period" }
        set ya [lindex $yy $k]; set yb [lindex $yy $k+1]
        set re [expr {$re + 0.5*$h*($ya*cos($w*$ta) + $yb*cos($w*$tb))}]
        set im [expr {$im - 0.5*$h*($ya*sin($w*$ta) + $yb*sin($w*$tb))}]
    }
    set s [expr {2.0/($t2 - $t1)}]
    list [expr {$s*$re}] [expr {$s*$im}]
}

# Voltage gain in dB of vout over vin at f over the last ncyc periods, and over the ncyc periods before
# (a bias or coupling still moving shows as a difference). Returns a dict: gain_db, gain_prev_db.
proc meas::fourier_gain {t vout vin f ncyc} {
    set n [llength $t]
    if {$n < 10 || [llength $vout] != $n || [llength $vin] != $n} { error "fourier: no waveform or unequal columns" }
    check_scale $t fourier
    if {$f <= 0.0 || $ncyc < 1} { error "fourier: bad frequency or cycle count" }
    set t2 [lindex $t end]
    set span [expr {double($ncyc)/$f}]
    set t1 [expr {$t2 - $span}]
    set t0 [expr {$t1 - $span}]
    if {$t0 < [lindex $t 0]} { error "fourier: the run holds fewer than [expr {2*$ncyc}] periods" }
    set g {}
    foreach {a b} [list $t1 $t2 $t0 $t1] {
        set ao [cabs [dft $t $vout $f $a $b]]
        set ai [cabs [dft $t $vin $f $a $b]]
        if {$ai == 0.0 || $ao == 0.0} { error "fourier: no signal at $f Hz" }
        lappend g [expr {20.0*log10($ao/$ai)}]
    }
    dict create gain_db [lindex $g 0] gain_prev_db [lindex $g 1]
}

# ------------------------------------------------------------------------------------------------ two tones
# Amplitude (peak, in y's unit) of y at each frequency of freqs over the window [t1, t2), from a uniform grid.
# The window must hold a whole number of periods of every frequency (f (t2 - t1) within 1e-6 of an integer,
# relative to that integer) and the samples inside it must lie on one uniform grid t1 + n h (each within 1e-6
# of a step; ngspice's `linearize` makes such a grid): the sum over the N samples in [t1, t2) is then the
# exact DFT, with no leakage from the other tones or from DC. The window's mean is taken out first.
#   X(f) = (2 / N) sum_n (y_n - mean) exp(-j 2 pi f (t_n - t1)),  amplitude = |X(f)|
# Returns one amplitude per frequency, in the order of freqs. A frequency at or above half the sampling rate
# is refused (it would alias).
proc meas::tones {t y freqs t1 t2} {
    set n [llength $t]
    if {$n < 4 || [llength $y] != $n} { error "tones: no waveform or unequal columns ($n times, [llength $y] values)" }
    if {[llength $freqs] < 1} { error "tones: no frequency asked for" }
    foreach v [list $t1 $t2 {*}$freqs] { if {![finite $v]} { error "tones: '$v' is not a number" } }
    if {!($t2 > $t1)} { error "tones: empty window \[$t1, $t2\]" }
    foreach ti $t yi $y {
        if {![finite $ti] || ![finite $yi]} { error "tones: sample '$ti' '$yi' is not a number" }
    }
    set span [expr {$t2 - $t1}]
    foreach f $freqs {
        if {$f <= 0.0} { error "tones: frequency $f is not positive" }
        set k [expr {$f*$span}]
        set kr [expr {round($k)}]
        if {$kr < 1 || abs($k - $kr) > 1e-6*$kr} { error "tones: the window [format %.6g $span] s holds [format %.9g $k] periods of $f Hz, not a whole number" }
    }
    # the samples in [t1, t2): the first must be t1 itself, the rest on t1 + m h with h = span / N
    set i0 -1
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $t $i] >= $t1 - 1e-9*$span} { set i0 $i; break }
    }
    if {$i0 < 0 || $i0 >= $n - 1} { error "tones: the window starts after the run" }
    set h0 [expr {[lindex $t $i0+1] - [lindex $t $i0]}]
    if {!($h0 > 0.0)} { error "tones: no step at the window's start" }
    if {abs([lindex $t $i0] - $t1) > 1e-6*$h0} { error "tones: no sample at the window's start $t1 s (first [lindex $t $i0] s)" }
    set N [expr {round($span/$h0)}]
    if {$N < 4} { error "tones: fewer than 4 samples in the window" }
    set h [expr {$span/double($N)}]
    if {$i0 + $N > $n} { error "tones: the run ends before the window does" }
    for {set m 0} {$m < $N} {incr m} {
        set tm [lindex $t $i0+$m]
        if {abs($tm - ($t1 + $m*$h)) > 1e-6*$h} {
            error "tones: sample $m of the window at $tm s is off the uniform grid t1 + m x [format %.6g $h] s"
        }
    }
    if {$i0 + $N < $n && [lindex $t $i0+$N] < $t2 - 1e-6*$h} { error "tones: a sample at [lindex $t $i0+$N] s inside the window, off the grid" }
    set ys [lrange $y $i0 [expr {$i0 + $N - 1}]]
    set m 0.0
    foreach v $ys { set m [expr {$m + $v}] }
    set m [expr {$m/$N}]
    set out {}
    foreach f $freqs {
        if {2.0*$f*$h >= 1.0} { error "tones: $f Hz is at or above half the sampling rate [expr {0.5/$h}] Hz" }
        set re 0.0; set im 0.0
        set k 0
        foreach v $ys {
            # phase from the sample index on the checked grid: 2 pi f (t_k - t1) = 2 pi (f span) k / N
            set p [expr {6.283185307179586*$f*$h*$k}]
            set re [expr {$re + ($v - $m)*cos($p)}]
            set im [expr {$im - ($v - $m)*sin($p)}]
            incr k
        }
        lappend out [expr {2.0*hypot($re, $im)/$N}]
    }
    return $out
}

# Power in dBm of a sine of peak amplitude vpeak across r ohm: P = vpeak^2 / (2 r), 10 log10(P / 1 mW).
# With the default r = 50 a voltage anywhere (e.g. v(OUT) at the mixer's input, which is not 50 ohm) reads as
# the power that sine would deliver into 50 ohm. Fundamentals and IM3 products are compared as ratios, so the
# convention cancels in IIP3. vpeak must be a positive number (a zero amplitude has no dBm).
proc meas::dbm {vpeak {r 50}} {
    if {![finite $vpeak] || $vpeak <= 0.0} { error "dbm: amplitude '$vpeak' is not a positive number" }
    if {![finite $r] || $r <= 0.0} { error "dbm: resistance '$r' is not a positive number" }
    expr {10.0*log10($vpeak*$vpeak/(2.0*$r)/1e-3)}
}

# Input-referred third-order intercept from one two-tone level. pin_dbm: the available input power of each
# tone; a1, a2: output amplitudes at f1 and f2; a_lo, a_hi: at 2f1-f2 and 2f2-f1 (any one unit, positive).
#   IIP3 from each side = pin + (20 log10(a_fund / a_im3)) / 2: the lower side pairs f1 with 2f1-f2, the upper
#   f2 with 2f2-f1. Returns a dict: iip3_dbm (the worse, lower one), iip3_lo_dbm, iip3_hi_dbm, worse (lo|hi;
#   lo on a tie).
proc meas::iip3 {pin_dbm a1 a2 a_lo a_hi} {
    if {![finite $pin_dbm]} { error "iip3: input power '$pin_dbm' is not a number" }
    foreach v [list $a1 $a2 $a_lo $a_hi] nm {a1 a2 a_lo a_hi} {
        if {![finite $v] || $v <= 0.0} { error "iip3: amplitude $nm '$v' is not a positive number" }
    }
    set lo [expr {$pin_dbm + 10.0*log10($a1/$a_lo)}]
    set hi [expr {$pin_dbm + 10.0*log10($a2/$a_hi)}]
    set worse [expr {$hi < $lo ? "hi" : "lo"}]
    dict create iip3_dbm [expr {min($lo, $hi)}] iip3_lo_dbm $lo iip3_hi_dbm $hi worse $worse
}

# Slope in dB/dB of an IM3 power between two input levels: (pim3_2 - pim3_1) / (pin2 - pin1), either order.
# 3.00 for a pure third-order product. Equal levels have no slope.
proc meas::im3_slope {pin1 pim3_1 pin2 pim3_2} {
    foreach v [list $pin1 $pim3_1 $pin2 $pim3_2] {
        if {![finite $v]} { error "im3_slope: '$v' is not a number" }
    }
    if {$pin1 == $pin2} { error "im3_slope: both levels are $pin1 dBm: no slope" }
    expr {double($pim3_2 - $pim3_1)/double($pin2 - $pin1)}
}

# Input 1 dB compression point: pins (rising strictly) and the gain in dB at each. The reference is the gain
# at the lowest level; the result is the input level where the gain first falls to 1 dB below it,
# interpolated linearly between the two levels around that crossing. Fails when the gain never falls 1 dB in
# the sweep, or on fewer than two points, unequal lists, a level that does not rise, or a non-number.
proc meas::p1db {pins gains_db} {
    set n [llength $pins]
    if {$n < 2 || [llength $gains_db] != $n} { error "p1db: [llength $pins] levels and [llength $gains_db] gains (need two or more, equal)" }
    foreach p $pins g $gains_db {
        if {![finite $p] || ![finite $g]} { error "p1db: '$p' '$g' is not a number" }
    }
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $pins $i] > [lindex $pins $i-1])} { error "p1db: the levels do not rise at [lindex $pins $i]" }
    }
    set target [expr {[lindex $gains_db 0] - 1.0}]
    for {set i 1} {$i < $n} {incr i} {
        set gb [lindex $gains_db $i]
        if {$gb <= $target} {
            set ga [lindex $gains_db $i-1]
            set pa [lindex $pins $i-1]; set pb [lindex $pins $i]
            return [expr {$pa + ($pb - $pa)*($ga - $target)/($ga - $gb)}]
        }
    }
    error "p1db: the gain never falls 1 dB below [format %.3f [lindex $gains_db 0]] dB up to [lindex $pins end] dBm"
}

# ------------------------------------------------------------------------------------------------ power-down
# The power-down bench (benches/wake.spice, architecture section 5b): the states of the EN pin, the wake time of
# an on state, the standby current of an off state, and the worst of signed figures.

# The states of a logic pin v(t) against a threshold thr: a list of {t1 t2 level}, one a run of samples on one
# side (level 1 above thr, 0 at or below it), each boundary at the crossing interpolated between the two samples
# around it; the first run starts at the first sample, the last ends at the last sample. Fails on fewer than two
# samples, unequal lists, a scale that falls or a threshold that is not a number.
proc meas::logic_runs {t v thr} {
    set n [llength $t]
    if {$n < 2 || [llength $v] != $n} { error "logic_runs: no waveform ($n points, [llength $v] values)" }
    if {![finite $thr]} { error "logic_runs: threshold '$thr' is not a number" }
    check_scale $t logic_runs
    set runs {}
    set t1 [lindex $t 0]
    set lvl [expr {[lindex $v 0] > $thr}]
    for {set i 1} {$i < $n} {incr i} {
        set l [expr {[lindex $v $i] > $thr}]
        if {$l == $lvl} continue
        set ta [lindex $t $i-1]; set tb [lindex $t $i]
        set va [lindex $v $i-1]; set vb [lindex $v $i]
        set tx [expr {$ta + ($tb - $ta)*($thr - $va)/($vb - $va)}]
        lappend runs [list $t1 $tx $lvl]
        set t1 $tx
        set lvl $l
    }
    lappend runs [list $t1 [lindex $t end] $lvl]
}

# Wake time of an on state from t1 to t2: meas::settle of y counted from t1 up to te = t2 - guard (t2 - t1), a
# guard away from the next edge (whose charge, coupled in through the switches' overlap, moves the current
# within the edge), tolerance tol of the value at te (interpolated). Returns a dict: wake (s), final (the value
# at te). The state must last tmin or more up to te (settle's check).
proc meas::wake_time {t y t1 t2 {tol 0.05} {tmin 5e-6} {guard 0.01}} {
    if {[llength $t] != [llength $y]} { error "wake_time: scale and values of unequal length" }
    if {!($t2 > $t1)} { error "wake_time: empty state $t1 to $t2" }
    if {!($guard >= 0.0 && $guard < 0.5)} { error "wake_time: guard $guard outside \[0, 0.5)" }
    set te [expr {$t2 - $guard*($t2 - $t1)}]
    if {$te > [lindex $t end]} { error "wake_time: state $t1 to $t2 outside the run" }
    set tt {}; set yy {}
    foreach ti $t yi $y {
        if {$ti < $te} { lappend tt $ti; lappend yy $yi }
    }
    lappend tt $te; lappend yy [at $t $y $te]
    set w [settle $tt $yy $t1 $tol $tmin]
    dict create wake $w final [lindex $yy end]
}

# Standby current of an off state from t1 to t2, two rails a and b (currents drawn, either sign): |mean a| +
# |mean b| over the read window, the last frac of the state up to a guard of frac/10 of it before t2 (the next
# edge). Still rising is not settled: fails when that total is above the total over the window of the same
# length before it by more than 5 % plus floor (A). A falling current is read as it stands (an upper bound).
# Returns a dict: total, a, b (the read window's |means|), tr (the read window's start).
proc meas::standby {t a b t1 t2 {frac 0.2} {floor 1e-9}} {
    set n [llength $t]
    if {$n < 3 || [llength $a] != $n || [llength $b] != $n} { error "standby: no waveform or unequal columns" }
    if {!($t2 > $t1)} { error "standby: empty state $t1 to $t2" }
    if {!($frac > 0.0 && $frac < 0.5)} { error "standby: read fraction $frac outside (0, 0.5)" }
    set len [expr {$t2 - $t1}]
    set te [expr {$t2 - 0.1*$frac*$len}]
    set tr [expr {$te - $frac*$len}]
    set tp [expr {$tr - $frac*$len}]
    if {$tp < [lindex $t 0] || $te > [lindex $t end]} { error "standby: state $t1 to $t2 outside the run" }
    set ma [expr {abs([mean $t $a $tr $te])}]
    set mb [expr {abs([mean $t $b $tr $te])}]
    set tot [expr {$ma + $mb}]
    set prev [expr {abs([mean $t $a $tp $tr]) + abs([mean $t $b $tp $tr])}]
    if {$tot > 1.05*$prev + $floor} {
        error "standby: the current still rises in the off state ending at $t2 ([format %.4g $prev] to [format %.4g $tot] A): not settled"
    }
    dict create total $tot a $ma b $mb tr $tr
}

# index of the entry of vals with the largest magnitude (the first of equal magnitudes); sign = 1 takes the
# largest value instead. Fails on an empty list or a non-number.
proc meas::worst_index {vals {sign 0}} {
    if {[llength $vals] < 1} { error "worst_index: no values" }
    set im -1
    set best -Inf
    set i 0
    foreach v $vals {
        if {![finite $v]} { error "worst_index: '$v' is not a number" }
        set k [expr {$sign ? $v : abs($v)}]
        if {$k > $best} { set best $k; set im $i }
        incr i
    }
    return $im
}
