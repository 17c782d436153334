# thaboost model fit: the arithmetic of model/fit.tcl, kept apart so that tests/run.tcl can feed it known
# answers. Plain lists in; an error on a missing, garbled or too short input, never a zero or a stale value.
#   fit::poly_fit   least squares of M1's drain current as the model's polynomial (third order in x, y, z with
#                   every cross term; x = vgs - vgs0, y = vds - vds0, z = vsb - vsb0)
#   fit::network    the linear network around M1 from a 6-port admittance matrix at one frequency (nodes P, G,
#                   S, D, V, C: the input pin, M1's gate, source and drain, the gate bias line VG and the core's
#                   VDDC pin), less the polynomial's own conductances, as the model's named branches and its
#                   non-reciprocal part
package require math::linearalgebra

namespace eval fit {
    # the polynomial's terms as exponents {i j k} of x y z, in the order of the model's parameters c_ijk
    variable terms {
        {0 0 0} {1 0 0} {0 1 0} {0 0 1}
        {2 0 0} {0 2 0} {0 0 2} {1 1 0} {1 0 1} {0 1 1}
        {3 0 0} {0 3 0} {0 0 3} {2 1 0} {2 0 1} {1 2 0} {0 2 1} {1 0 2} {0 1 2} {1 1 1}
    }
    # the network's nodes, in the order of the admittance matrix
    variable nodes {P G S D V C}
}

proc fit::finite {x} {
    expr {[string is double -strict $x] && ![string match -nocase *nan* $x] && ![string match -nocase *inf* $x]}
}

proc fit::term_names {} {
    variable terms
    lmap t $terms { format c%d%d%d {*}$t }
}

# Least squares of i against the polynomial in x, y, z. Each axis is scaled by its largest excursion before the
# normal equations are solved, so that the monomials are of order one. Returns a dict: coef (one per term, in
# A/V^n), names (c000 ...), rms and maxabs (A, of the fit's error over the points), n (points).
proc fit::poly_fit {x y z i} {
    variable terms
    set n [llength $i]
    foreach v {x y z} {
        if {[llength [set $v]] != $n} { error "poly_fit: $v has [llength [set $v]] values, the current $n" }
    }
    set nt [llength $terms]
    if {$n < 2*$nt} { error "poly_fit: $n points for $nt terms (need at least [expr {2*$nt}])" }
    foreach v {x y z i} {
        foreach a [set $v] { if {![finite $a]} { error "poly_fit: $v holds '$a'" } }
    }
    # scales: the largest excursion of each axis (an axis that never moves can't be fitted)
    foreach v {x y z} {
        set m 0.0
        foreach a [set $v] { if {abs($a) > $m} { set m [expr {abs($a)}] } }
        if {$m <= 0.0} { error "poly_fit: axis $v never moves" }
        set s($v) $m
    }
    # normal equations in the scaled variables
    set ata [math::linearalgebra::mkMatrix $nt $nt 0.0]
    set atb [math::linearalgebra::mkVector $nt 0.0]
    foreach xa $x ya $y za $z ia $i {
        set u [expr {$xa/$s(x)}]; set v [expr {$ya/$s(y)}]; set w [expr {$za/$s(z)}]
        set row {}
        foreach t $terms {
            lassign $t p q r
            lappend row [expr {$u**$p * $v**$q * $w**$r}]
        }
        for {set a 0} {$a < $nt} {incr a} {
            set ra [lindex $row $a]
            lset atb $a [expr {[lindex $atb $a] + $ra*$ia}]
            for {set b 0} {$b < $nt} {incr b} {
                lset ata $a $b [expr {[lindex $ata $a $b] + $ra*[lindex $row $b]}]
            }
        }
    }
    if {[catch {math::linearalgebra::solveGauss $ata $atb} cs]} { error "poly_fit: normal equations: $cs" }
    set coef {}
    foreach t $terms c $cs {
        if {![finite $c]} { error "poly_fit: singular (coefficient '$c')" }
        lassign $t p q r
        lappend coef [expr {$c / ($s(x)**$p * $s(y)**$q * $s(z)**$r)}]
    }
    set ss 0.0; set mx 0.0
    foreach xa $x ya $y za $z ia $i {
        set e [expr {[poly_eval $coef $xa $ya $za] - $ia}]
        set ss [expr {$ss + $e*$e}]
        if {abs($e) > $mx} { set mx [expr {abs($e)}] }
    }
    dict create coef $coef names [term_names] rms [expr {sqrt($ss/$n)}] maxabs $mx n $n
}

proc fit::poly_eval {coef x y z} {
    variable terms
    set s 0.0
    foreach t $terms c $coef {
        lassign $t p q r
        set s [expr {$s + $c * $x**$p * $y**$q * $z**$r}]
    }
    return $s
}

# ------------------------------------------------------------------------------ complex matrix arithmetic
# A matrix is a dict "a,b" -> {re im} over the nodes P G S D V C.
proc fit::m_get {m a b} {
    if {![dict exists $m $a,$b]} { error "network: no admittance $a,$b" }
    set v [dict get $m $a,$b]
    if {[llength $v] != 2 || ![finite [lindex $v 0]] || ![finite [lindex $v 1]]} { error "network: $a,$b is '$v'" }
    return $v
}

# The model's linear network from Y (the admittance matrix of everything but the coils and the supply leads, M1
# included, at the bias point, frequency f) and the polynomial's linear coefficients gx, gy, gz (dI/dvgs, dI/dvds,
# dI/dvsb). Y's entry a,b is the current into node a per volt at node b, the other nodes held at AC ground.
# M1's polynomial puts id = gx (vG - vS) + gy (vD - vS) + gz vS into D and takes it out of S; the rest is split
# into a symmetric part, drawn as branches (between a and b: -Ys_ab; a to ground: the sum of Ys's row a),
# each a conductance and a capacitance, and an antisymmetric part between G, S and D (M1's transcapacitance
# and the phase of its transconductance). The branch from G to V is R_G (rg, ohm, with its capacitance cgv);
# V's branch to ground (gvg, cvg) is what the bias block, the replica and the wiring present at VG, behind
# which the model holds the DC bias. C's branch to ground (gdec, cdec) is the core's decoupling at VDDC: CDEC,
# its wiring and the replica diode's source. VDDC meets the network through that branch alone: its couplings
# to the other nodes (a few fF) are drawn to ground at both ends, as if VDDC were the AC ground that its
# decap nearly is (a row's sum leaves out column C, and C's branch is Ys_CC), so that each node keeps its
# whole capacitance. Returns a dict of the model's parameters, and asym_p, asym_v and asym_c (the largest
# antisymmetric admittance at the input pin, at VG and at VDDC, which the model leaves out: the gate feed is
# reciprocal, VG meets G, S and D only through capacitance and R_G) and cpl_c (the largest symmetric coupling
# of VDDC to another node, drawn to ground).
proc fit::network {y f gx gy gz} {
    variable nodes
    foreach v [list $f $gx $gy $gz] { if {![finite $v]} { error "network: '$v' is not a number" } }
    if {$f <= 0} { error "network: frequency $f" }
    set w [expr {6.283185307179586*$f}]
    # the polynomial's conductance matrix (real): rows D and S
    set yp [dict create]
    foreach a $nodes { foreach b $nodes { dict set yp $a,$b 0.0 } }
    dict set yp D,G $gx
    dict set yp D,S [expr {-$gx - $gy + $gz}]
    dict set yp D,D $gy
    foreach b $nodes { dict set yp S,$b [expr {-[dict get $yp D,$b]}] }
    # the rest, symmetric and antisymmetric
    foreach a $nodes {
        foreach b $nodes {
            lassign [m_get $y $a $b] re im
            set r($a,$b) [list [expr {$re - [dict get $yp $a,$b]}] $im]
        }
    }
    foreach a $nodes {
        foreach b $nodes {
            set sym($a,$b) [list [expr {([lindex $r($a,$b) 0] + [lindex $r($b,$a) 0])/2.0}] \
                                 [expr {([lindex $r($a,$b) 1] + [lindex $r($b,$a) 1])/2.0}]]
            set asy($a,$b) [list [expr {([lindex $r($a,$b) 0] - [lindex $r($b,$a) 0])/2.0}] \
                                 [expr {([lindex $r($a,$b) 1] - [lindex $r($b,$a) 1])/2.0}]]
        }
    }
    set out [dict create]
    # branch between a and b: -Ys_ab as (g, C)
    foreach {a b gname cname} {P G gcc cc  G S ggs cgs  G D ggd cgd  D S gds_l cds  P S gps cps  P D gpd cpd
                               G V grg cgv  P V gpv cpv  S V gsv csv  D V gdv cdv} {
        dict set out $gname [expr {-[lindex $sym($a,$b) 0]}]
        dict set out $cname [expr {-[lindex $sym($a,$b) 1]/$w}]
    }
    # a to ground: the row's sum, VDDC's couplings to ground at both ends
    foreach {a gname cname} {P gcm cm  G gg cg  S gs cs  D gd cd  V gvg cvg  C gdec cdec} {
        set re 0.0; set im 0.0
        foreach b $nodes {
            if {$a ne $b && "C" in [list $a $b]} continue
            set re [expr {$re + [lindex $sym($a,$b) 0]}]
            set im [expr {$im + [lindex $sym($a,$b) 1]}]
        }
        dict set out $gname $re
        dict set out $cname [expr {$im/$w}]
    }
    # R_G must be a resistance, and VG must have a loss to ground: the model's DC bias sits behind it
    set grg [dict get $out grg]
    if {$grg <= 0.0} { error "network: the conductance from G to VG is $grg S, not a resistance R_G" }
    dict set out rg [expr {1.0/$grg}]
    dict unset out grg
    if {[dict get $out gvg] <= 0.0} { error "network: VG's conductance to ground is [dict get $out gvg] S, not a loss" }
    # VDDC's decoupling must be a capacitance
    if {[dict get $out cdec] <= 0.0} { error "network: VDDC's capacitance to ground is [dict get $out cdec] F, not a decoupling" }
    # non-reciprocal part between G, S and D: A_ab into a per volt at b
    foreach {a b gname cname} {G D agd acgd  G S ags acgs  S D asd acsd} {
        dict set out $gname [lindex $asy($a,$b) 0]
        dict set out $cname [expr {[lindex $asy($a,$b) 1]/$w}]
    }
    foreach {k part a others} {asym_p asy P {G S D V C}  asym_v asy V {P G S D C}  asym_c asy C {P G S D V}
                               cpl_c sym C {P G S D V}} {
        set m 0.0
        foreach b $others {
            set v [set ${part}($a,$b)]
            set h [expr {hypot([lindex $v 0], [lindex $v 1])}]
            if {$h > $m} { set m $h }
        }
        dict set out $k $m
    }
    return $out
}
