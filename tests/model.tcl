# Known-answer tests of the model's fit (model/fitlib.tcl) and of the compiled model (model/thaboost_lna.va).
# Sourced by tests/run.tcl, whose helpers (pass, fail, near, raises, ok, newdir, wtable) it uses.
source [file join $root model fitlib.tcl]

# ============================================================================================ polynomial fit
# A current with known coefficients on a 3-D grid, every term nonzero and of a different size and sign: the fit
# must give each back (a factor of 2 or a swapped sign in any term, or terms in the wrong order, would show).
set want {168e-6 3.34e-3 0.245e-3 -0.43e-3 24.9e-3 -54e-6 0.56e-3 3.6e-3 -6.4e-3 -0.35e-3
          68e-3 60e-6 -0.5e-3 13.9e-3 -27e-3 -1.6e-3 0.23e-3 5.3e-3 0.24e-3 -2.4e-3}
set X {}; set Y {}; set Z {}; set I {}
for {set a -5} {$a <= 5} {incr a} {
    for {set b -4} {$b <= 4} {incr b} {
        foreach c {-2 -1 0 1 2} {
            set x [expr {0.012*$a}]; set y [expr {0.025*$b}]; set z [expr {0.01*$c - 0.004*$a}]
            lappend X $x; lappend Y $y; lappend Z $z; lappend I [fit::poly_eval $want $x $y $z]
        }
    }
}
set pf [ok poly_fit_runs { fit::poly_fit $X $Y $Z $I }]
if {$pf ne ""} {
    set worst 0.0; set where ""
    foreach n [dict get $pf names] g [dict get $pf coef] w $want {
        set e [expr {abs($g - $w)/abs($w)}]
        if {$e > $worst} { set worst $e; set where $n }
    }
    if {$worst < 1e-6} { pass poly_recovered } else { fail poly_recovered "worst term $where off by [expr {$worst*100}] %" }
    near poly_residual_zero [dict get $pf rms] 0.0 1e-12
    if {[dict get $pf names] eq {c000 c100 c010 c001 c200 c020 c002 c110 c101 c011 c300 c030 c003 c210 c201 c120 c021 c102 c012 c111}} {
        pass poly_term_order
    } else { fail poly_term_order "names [dict get $pf names]" }
}
# a known error shows as the residual: +-1 uA alternating over the points reads an rms near 1 uA
set In {}; set k 0
foreach v $I { lappend In [expr {$v + (($k % 2) ? 1e-6 : -1e-6)}]; incr k }
set pn [ok poly_fit_noise { fit::poly_fit $X $Y $Z $In }]
if {$pn ne ""} { near poly_residual_known [dict get $pn rms] 1e-6 0.1e-6 }
# missing, garbled and too short sweeps must fail
raises poly_missing_column { fit::poly_fit [lrange $X 1 end] $Y $Z $I }
raises poly_garbled { fit::poly_fit $X $Y $Z [lreplace $I 7 7 nan] }
raises poly_text { fit::poly_fit $X $Y $Z [lreplace $I 7 7 1.2e-4x] }
raises poly_too_few { fit::poly_fit [lrange $X 0 20] [lrange $Y 0 20] [lrange $Z 0 20] [lrange $I 0 20] }
raises poly_empty { fit::poly_fit {} {} {} {} }
raises poly_axis_still { fit::poly_fit $X $Y [lrepeat [llength $Z] 0.0] $I }

# ============================================================================================ linear network
# A network with known branches (conductance, capacitance) and a known non-reciprocal part, plus the
# polynomial's conductances, written as its admittance matrix over P G S D V C: fit::network must give back every
# branch, R_G (G to V), the bias line's admittance to ground (V to 0) and VDDC's decoupling (C to 0) among them.
# VDDC's couplings to G, D and V are drawn to ground at both ends: they must come back in those nodes' branches to
# ground and in C's, and the largest of them as cpl_c.
set f 2.44e9; set w [expr {6.283185307179586*$f}]
set br {P,G {13e-6 1.0e-12}  P,0 {3.2e-6 0.51e-12}  G,0 {2.8e-6 16e-15}  G,S {0.86e-6 61e-15}
        G,D {1.2e-6 45e-15}  D,S {-1.6e-6 6e-15}  S,0 {31e-6 100e-15}  D,0 {135e-6 1.05e-12}
        P,S {0.5e-6 2e-15}  P,D {0.2e-6 1e-15}
        G,V {26.6e-6 0.54e-15}  V,0 {232e-6 75e-15}  P,V {0.1e-6 0.3e-15}  S,V {-0.2e-6 2.2e-15}
        D,V {-1.56e-6 0.83e-15}  C,0 {634e-6 45.4e-12}  G,C {0.8e-6 0.11e-15}  D,C {2.9e-6 3.85e-15}
        V,C {0.7e-6 3.9e-15}}
set asy {G,D {0.88e-6 4.6e-15}  G,S {-0.89e-6 -4.9e-15}  S,D {-1.4e-6 -5.2e-15}}
set gx 3.34e-3; set gy 0.245e-3; set gz -0.43e-3
proc ynet {br asy gx gy gz w} {
    set y [dict create]
    foreach a {P G S D V C} { foreach b {P G S D V C} { dict set y $a,$b {0.0 0.0} } }
    proc addy {ydict a b re im} {
        upvar 1 $ydict y
        lassign [dict get $y $a,$b] r i
        dict set y $a,$b [list [expr {$r + $re}] [expr {$i + $im}]]
    }
    dict for {k v} $br {
        lassign [split $k ,] a b; lassign $v g c
        set im [expr {$w*$c}]
        addy y $a $a $g $im
        if {$b ne "0"} { addy y $b $b $g $im; addy y $a $b [expr {-$g}] [expr {-$im}]; addy y $b $a [expr {-$g}] [expr {-$im}] }
    }
    dict for {k v} $asy {
        lassign [split $k ,] a b; lassign $v g c
        addy y $a $b $g [expr {$w*$c}]; addy y $b $a [expr {-$g}] [expr {-$w*$c}]
    }
    # M1: id = gx (vG - vS) + gy (vD - vS) + gz vS into D, out of S
    foreach {b v} [list G $gx S [expr {-$gx - $gy + $gz}] D $gy] { addy y D $b $v 0.0; addy y S $b [expr {-$v}] 0.0 }
    return $y
}
set ym [ynet $br $asy $gx $gy $gz $w]
set net [ok network_runs { fit::network $ym $f $gx $gy $gz }]
if {$net ne ""} {
    set map {P,G {gcc cc} P,0 {gcm cm} G,0 {gg cg} G,S {ggs cgs} G,D {ggd cgd} D,S {gds_l cds} S,0 {gs cs}
             D,0 {gd cd} P,S {gps cps} P,D {gpd cpd} P,V {gpv cpv} S,V {gsv csv} D,V {gdv cdv} C,0 {gdec cdec}}
    # the branches to ground as drawn: each node's own, with its coupling to VDDC; C's with all of them
    set want $br
    foreach k {G,C D,C V,C} {
        lassign [split $k ,] a
        lassign [dict get $br $k] g c
        foreach n [list $a,0 C,0] {
            lassign [dict get $want $n] g0 c0
            dict set want $n [list [expr {$g0 + $g}] [expr {$c0 + $c}]]
        }
    }
    set bad {}
    dict for {k names} $map {
        lassign [dict get $want $k] g c
        lassign $names gn cn
        if {abs([dict get $net $gn] - $g) > 1e-12 || abs([dict get $net $cn] - $c) > 1e-19} { lappend bad $k }
    }
    # R_G, and the bias line VG's admittance to ground (behind which the model holds its DC bias)
    if {abs([dict get $net rg] - 1/26.6e-6) > 1e-3 || abs([dict get $net cgv] - 0.54e-15) > 1e-19} { lappend bad G,V }
    lassign [dict get $want V,0] g c
    if {abs([dict get $net gvg] - $g) > 1e-12 || abs([dict get $net cvg] - $c) > 1e-19} { lappend bad V,0 }
    foreach {k gn cn} {G,D agd acgd G,S ags acgs S,D asd acsd} {
        lassign [dict get $asy $k] g c
        if {abs([dict get $net $gn] - $g) > 1e-12 || abs([dict get $net $cn] - $c) > 1e-19} { lappend bad asym:$k }
    }
    if {$bad eq ""} { pass network_recovered } else { fail network_recovered "wrong: $bad" }
    near network_asym_p_zero [dict get $net asym_p] 0.0 1e-15
    near network_asym_v_zero [dict get $net asym_v] 0.0 1e-15
    near network_asym_c_zero [dict get $net asym_c] 0.0 1e-15
    # the largest coupling to VDDC: V,C's 0.7 uS and 3.9 fF
    near network_cpl_c [expr {[dict get $net cpl_c]*1e6}] [expr {hypot(0.7e-6, $w*3.9e-15)*1e6}] 1e-6
}
# a known non-reciprocal admittance at VG (into V per volt at G: 9.7 uS and 0.47 fF) reads as asym_v, and leaves
# the branches as they were
set av [expr {hypot(9.7e-6, $w*0.47e-15)}]
set nv [ok network_asym_v_runs { fit::network [ynet $br [dict replace $asy V,G {9.7e-6 0.47e-15}] $gx $gy $gz $w] $f $gx $gy $gz }]
if {$nv ne ""} {
    near network_asym_v_known [expr {[dict get $nv asym_v]*1e6}] [expr {$av*1e6}] 1e-6
    near network_asym_v_gvg [expr {[dict get $nv gvg]*1e6}] 232.7 1e-6
}
# a known non-reciprocal admittance at VDDC (into V per volt at C, the replica diode's path: 8.6 uS and 0.5 fF)
# reads as asym_c, and leaves VDDC's branch as it was
set ac [expr {hypot(8.6e-6, $w*0.5e-15)}]
set nc [ok network_asym_c_runs { fit::network [ynet $br [dict replace $asy V,C {8.6e-6 0.5e-15}] $gx $gy $gz $w] $f $gx $gy $gz }]
if {$nc ne ""} {
    near network_asym_c_known [expr {[dict get $nc asym_c]*1e6}] [expr {$ac*1e6}] 1e-6
    near network_asym_c_cdec [expr {[dict get $nc cdec]*1e12}] [expr {45.4 + 0.00786}] 1e-9
}
# VG's port read with the wrong sign (its column of the matrix negated): the symmetric part of each branch at V
# cancels, so R_G reads no conductance, and VG's conductance to ground reads -258 uS (minus the sum of the
# branches at V): the fit refuses it
set yneg $ym
foreach a {P G S D V C} {
    lassign [dict get $ym $a,V] re im
    dict set yneg $a,V [list [expr {-$re}] [expr {-$im}]]
}
raises network_vg_sign { fit::network $yneg $f $gx $gy $gz }
# VDDC's port read with the wrong sign: its decap reads -45.4 pF, refused
set yneg $ym
foreach a {P G S D V C} {
    lassign [dict get $ym $a,C] re im
    dict set yneg $a,C [list [expr {-$re}] [expr {-$im}]]
}
raises network_vddc_sign { fit::network $yneg $f $gx $gy $gz }
# the polynomial's transconductance given with the wrong sign leaves a large non-reciprocal part G<-D: caught
set nb [ok network_sign_runs { fit::network $ym $f [expr {-$gx}] $gy $gz }]
if {$nb ne ""} {
    if {abs([dict get $nb agd] - 0.88e-6) > 1e-4} { pass network_sign_shows } else { fail network_sign_shows "agd [dict get $nb agd]" }
}
raises network_missing { fit::network [dict remove $ym G,D] $f $gx $gy $gz }
raises network_garbled { fit::network [dict replace $ym S,S {nan 0}] $f $gx $gy $gz }
raises network_no_frequency { fit::network $ym 0 $gx $gy $gz }
raises network_missing_vg { fit::network [dict remove $ym V,G] $f $gx $gy $gz }
raises network_missing_vddc { fit::network [dict remove $ym C,D] $f $gx $gy $gz }
# a gate with no resistance to VG (R_G missing) can't be drawn as R_G
raises network_no_rg { fit::network [ynet [dict replace $br G,V {-1e-9 0.54e-15}] $asy $gx $gy $gz $w] $f $gx $gy $gz }
# a bias line with no loss to ground holds no DC bias behind it (-1 uS of its own, with VDDC's 0.7 uS: -0.3 uS)
raises network_no_vg_loss { fit::network [ynet [dict replace $br V,0 {-1e-6 75e-15}] $asy $gx $gy $gz $w] $f $gx $gy $gz }
# a VDDC with no capacitance to ground is no decap
raises network_no_decap { fit::network [ynet [dict replace $br C,0 {634e-6 -45.4e-12}] $asy $gx $gy $gz $w] $f $gx $gy $gz }

# ============================================================================================ compiled model
# tests/cases/model_equiv.spice: the model against the same equations in ngspice's own elements, with every
# parameter set; the operating point, .ac and a large two-tone transient must agree (build/model, make model)
set osdi [file join $root build model thaboost_lna.osdi]
proc equiv_run {name osdi {map {}}} {
    set d [newdir $name]
    set fh [open [file join $d .spiceinit] a]; puts $fh "osdi $osdi"; close $fh
    set fh [open [file join $::here cases model_equiv.spice] r]; set text [read $fh]; close $fh
    set fh [open [file join $d model_equiv.spice] w]; puts -nonewline $fh [string map $map $text]; close $fh
    set cwd [pwd]; cd $d
    set rc [catch {exec ngspice -b model_equiv.spice > ng.log 2>@1} msg]
    cd $cwd
    if {$rc} { error "ngspice failed on model_equiv: $msg (see [file join $d ng.log])" }
    set op [meas::table [file join $d equiv_op.txt] {rfina v(outa) v(outb) ica icb iba ibb} 1]
    set ac [meas::table [file join $d equiv_ac.txt] {frequency v(outa) v(outa) v(outb) v(outb) v(rfina) v(rfina) v(rfinb) v(rfinb)} 3]
    set tr [meas::table [file join $d equiv_tran.txt] {time v(outa) v(outb)} 1000]
    set dop 0.0
    foreach {a b} {1 2 3 4 5 6} {
        set x [lindex [dict get $op $a] 0]; set y [lindex [dict get $op $b] 0]
        set dop [expr {max($dop, abs($x - $y)/max(abs($x), 1e-12))}]
    }
    set dac 0.0
    foreach {a b} {1 3 2 4 5 7 6 8} {
        foreach x [dict get $ac $a] y [dict get $ac $b] { set dac [expr {max($dac, abs($x - $y))}] }
    }
    set dtr 0.0; set swing 0.0
    foreach x [dict get $tr 1] y [dict get $tr 2] {
        set dtr [expr {max($dtr, abs($x - $y))}]
        set swing [expr {max($swing, abs($x - 0.3))}]
    }
    list $dop $dac $dtr $swing
}
if {![file exists $osdi]} {
    foreach n {model_equiv_op model_equiv_ac model_equiv_tran model_equiv_sign model_equiv_vg_sign model_equiv_dec_sign} { fail $n "$osdi is missing (make model)" }
} elseif {[catch {equiv_run model_equiv $osdi} r]} {
    foreach n {model_equiv_op model_equiv_ac model_equiv_tran model_equiv_sign model_equiv_vg_sign model_equiv_dec_sign} { fail $n $r }
} else {
    lassign $r dop dac dtr swing
    near model_equiv_op $dop 0.0 1e-6
    near model_equiv_ac $dac 0.0 1e-6
    # the tones swing the drain by tens of mV, so the third-order terms are at work
    if {$swing > 0.02 && $dtr < 1e-6} { pass model_equiv_tran } else { fail model_equiv_tran "max difference $dtr V over a swing of $swing V" }
    # the same with one third-order term's sign swapped on the elements' side: the transient must differ
    if {[catch {equiv_run model_equiv_sign $osdi {{+ c300*v(nx)} {- c300*v(nx)}}} r2]} {
        fail model_equiv_sign $r2
    } elseif {[lindex $r2 2] > 1e-4} { pass model_equiv_sign } else { fail model_equiv_sign "a swapped c300 changed the transient by [lindex $r2 2] V" }
    # VG's conductance to ground with its sign swapped on the elements' side: the .ac must differ
    if {[catch {equiv_run model_equiv_vg_sign $osdi {{i = gvg*v(nvv)} {i = -gvg*v(nvv)}}} r3]} {
        fail model_equiv_vg_sign $r3
    } elseif {[lindex $r3 1] > 1e-4} { pass model_equiv_vg_sign } else { fail model_equiv_vg_sign "a swapped gvg changed the .ac by [lindex $r3 1] V" }
    # the decap's loss at VDDC with its sign swapped on the elements' side: the .ac must differ
    if {[catch {equiv_run model_equiv_dec_sign $osdi {{i = gdec*v(nvc)} {i = -gdec*v(nvc)}}} r4]} {
        fail model_equiv_dec_sign $r4
    } elseif {[lindex $r4 1] > 1e-4} { pass model_equiv_dec_sign } else { fail model_equiv_dec_sign "a swapped gdec changed the .ac by [lindex $r4 1] V" }
}
