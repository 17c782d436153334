# thaboost bench post-processing: tclsh benches/lib/post.tcl BENCH [DIR]
# Reads what the deck BENCH wrote with wrdata/echo in DIR (default $SIGNOFF_DIR), prints each figure as
# "name = value", and prints nothing for a figure it can't compute. Exits 1 when a required figure is
# missing (the reason on a line without an equals sign), 0 otherwise.
#   rf_nf   nf_db alone (the known-answer test of the noise method)
#   rf      gain_db, s11_db, nf_db at 2.44 GHz (nf_db at the noise sweep's 2.44 GHz point itself); f0_ghz (gain peak), s11_min_ghz (S11 minimum; neither when it
#           sits at the sweep's edge), s11_lo_ghz, s11_hi_ghz; gain_oob_db (the highest gain over 0.1-2.0 and
#           3.0-10 GHz less the highest over 2.0-3.0 GHz) and f_oob_ghz (where it sits); only with I(VDDC) >= 70 uA
#   ic      the rf bench's gain_db, s11_db, f0_ghz, s11_min_ghz, s11_lo_ghz, s11_hi_ghz alone (benches/ic_rf.spice:
#           the drawn chip as one extracted cell); only with I(VDDC) >= 70 uA
#   stab    kmin, f_kmin_ghz only with max |Delta| < 1; mu_min, delta_max; all only with I(VDDC) >= 70 uA
#   gm      trim_code 0..15: the code whose I(VDDC) at rest at 27 C / 1.20 / 0.30 V is nearest the deck's
#           target itrim (from gm_par.txt; a tie goes to the lower code), as a tester trims from the pins
#           (architecture section 5a, design review R-14); gm_ms and id_ua at the corner with that code,
#           gm_untrimmed_ms (code 8 at the corner), the search's tables id27_cK_ua (the current picked by)
#           and gm27_cK_ms for K = 0..15, trim_target_ua, and the trim's reach from the gm table: trim_lo_pct
#           (code 0 against code 8), trim_hi_pct (code 15 against code 8), trim_step_max_pct,
#           trim_step_min_pct (adjacent codes, in percent of the lower code's gm); each gm by central
#           difference, drift below 2 % of the bias current, step +-1-10 mV; nothing if the search can't decide
#   startup settle_us (from tend, the last rail's ramp end), icore_ua, p_total_uw, p_core_uw, idrain_err_pct
#   tran    gain_db (Fourier over the last 40 periods, within 0.2 dB of the 40 before)
#   twotone pin_dbm, a1_mv, a2_mv, alo_uv, ahi_uv (v(OUT) at f1, f2, 2f1-f2, 2f2-f1), pfund_dbm (f1), pf2_dbm,
#           pim3lo_dbm, pim3hi_dbm (v(OUT) referred to 50 ohm), iip3_lo_dbm, iip3_hi_dbm, iip3_dbm (the worse),
#           gain_db (v(OUT)/v(RFIN) at f1), icore_ua (the window's mean), and p_MMMM_dbm for the 10 MHz bins
#           2390..2490 MHz of v(OUT); only with I(VDDC) >= 70 uA at the operating point and over the window
#   p1db    one tone at 2.44 GHz: pin_dbm, pout_dbm (v(OUT) referred to 50 ohm), gav_db = pout - pin (against
#           the available power), gain_db (v(OUT)/v(RFIN)), icore_ua, gav_half_db (second half of the window
#           against the first: no gain beyond +-0.2 dB); the same bias check
#   wake    standby_ua (both rails, the worst off state), wake_us (the worst on state, from EN's rising edge),
#           wake_level_err_pct (each on state's final I(VDDC) against the reference run's, the worst by
#           magnitude, signed), each state's own (standby_sK_ua, wake_cK_us, wake_cK_level_err_pct), ref_icore_ua,
#           ref_settle_us; nothing at all for a dead bias (an on state or the reference under 70 uA at its end)

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable f0 2.44e9        ;# the band's centre, Hz
    # gain_oob_db's spans, Hz (design review R-21): below the band, the band, above it
    variable oob_below {1e8 2e9}
    variable oob_band  {2e9 3e9}
    variable oob_above {3e9 1e10}
    variable ialive 70e-6     ;# least VDDC current of a live bias (architecture, section 6)
    variable ncodes 16         ;# the four-bit trim T3..T0 (architecture, section 5a)
    variable untrimmed 8       ;# the code of the untrimmed centre
    variable failed 0
}

proc post::say {msg} { puts "post [set ::bench]: [string map {= :} $msg]" }

# run body; on error, say why and count a missing figure (required) or just say it (optional)
proc post::try_fig {required body} {
    variable failed
    if {[catch {uplevel 1 $body} msg]} {
        say $msg
        if {$required} { incr failed }
    }
}

proc post::alive {file} {
    variable ialive
    set ic [dict get [meas::keyval $file icore] icore]
    if {$ic < $ialive} { error "VDDC current [format %.3g [expr {$ic*1e6}]] uA is below [expr {$ialive*1e6}] uA: dead bias, no figure" }
    return $ic
}

proc post::rf {} {
    if {![rf_band]} return
    rf_oob
    rf_nf
}

# the drawn chip as one extracted cell (benches/ic_rf.spice): the rf bench's band figures alone
proc post::ic {} {
    rf_band
}

# gain, S11 and their curves over the band sweep (rf_op.txt, rf_ac.txt); returns 0 (and prints nothing) for a
# dead bias, 1 otherwise
proc post::rf_band {} {
    variable f0
    try_fig 1 { alive rf_op.txt }
    if {$::post::failed} { return 0 }
    try_fig 1 {
        set c [meas::table rf_ac.txt {frequency v(out) v(out) v(rfin) v(rfin) i(vs) i(vs)} 3]
        set f [dict get $c 0]
        meas::check_scale $f rf
        set vo [meas::cat $f [dict get $c 1] [dict get $c 2] $f0]
        set vi [meas::cat $f [dict get $c 3] [dict get $c 4] $f0]
        set is [meas::cat $f [dict get $c 5] [dict get $c 6] $f0]
        # current into RFIN is minus the source's branch current
        set iin [list [expr {-[lindex $is 0]}] [expr {-[lindex $is 1]}]]
        set g [meas::cabs [meas::cdiv $vo $vi]]
        set s11 [meas::s11_db $vi $iin]
        # sweep curves for the peak and the band
        set gl {}; set sl {}
        foreach fr $f a [dict get $c 1] b [dict get $c 2] p [dict get $c 3] q [dict get $c 4] \
                u [dict get $c 5] w [dict get $c 6] {
            lappend gl [meas::cabs [meas::cdiv [list $a $b] [list $p $q]]]
            lappend sl [meas::s11_db [list $p $q] [list [expr {-$u}] [expr {-$w}]]]
        }
        meas::emit gain_db [expr {20.0*log10($g)}]
        meas::emit s11_db $s11
    }
    try_fig 0 { meas::emit f0_ghz [expr {[meas::peak $f $gl]/1e9}] }
    # the input's tuned centre: nothing (and a line saying why) when the minimum sits at either end of the sweep
    try_fig 0 { meas::emit s11_min_ghz [expr {[meas::valley $f $sl]/1e9}] }
    try_fig 0 {
        lassign [meas::band_edges $f $sl $f0 -10.0] lo hi
        if {$lo ne ""} { meas::emit s11_lo_ghz [expr {$lo/1e9}] } else { say "no lower -10 dB edge in the sweep" }
        if {$hi ne ""} { meas::emit s11_hi_ghz [expr {$hi/1e9}] } else { say "no upper -10 dB edge in the sweep" }
    }
    return 1
}

# the gain out of band against the band's, from the sweep over 0.1-10 GHz (design review R-21)
proc post::rf_oob {} {
    variable oob_below; variable oob_band; variable oob_above
    try_fig 1 {
        set c [meas::table rf_oob.txt {frequency v(out) v(out) v(rfin) v(rfin)} 100]
        set f [dict get $c 0]
        meas::check_scale $f rf_oob.txt
        set gl {}
        foreach a [dict get $c 1] b [dict get $c 2] p [dict get $c 3] q [dict get $c 4] {
            lappend gl [expr {20.0*log10([meas::cabs [meas::cdiv [list $a $b] [list $p $q]]])}]
        }
        set r [meas::gain_oob $f $gl $oob_below $oob_band $oob_above]
        meas::emit gain_oob_db [dict get $r oob_db]
        meas::emit f_oob_ghz [expr {[dict get $r f_oob]/1e9}]
    }
}

# the noise figure alone (also run by the tests on a known resistor: tests/cases/nf_r50.spice)
proc post::rf_nf {} {
    variable f0
    try_fig 1 {
        set c [meas::table rf_noise.txt {frequency inoise_spectrum} 1]
        set fn [dict get $c 0]
        meas::check_scale $fn rf_noise.txt
        # the point itself, not an interpolation: the sweep must hold 2.44 GHz
        set inz [meas::at_point $fn [dict get $c 1] $f0]
        meas::emit nf_db [meas::nf_db $inz 50.0]
    }
}

proc post::stab {} {
    try_fig 1 { alive stab_op.txt }
    if {$::post::failed} return
    try_fig 1 {
        set c [meas::table stab_sp.txt {frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2} 3]
        set f [dict get $c 0]
        meas::check_scale $f stab
        foreach k {1 3 5 7} nm {s11 s12 s21 s22} {
            set $nm [lmap re [dict get $c $k] im [dict get $c [expr {$k+1}]] { list $re $im }]
        }
        set r [meas::stability $f $s11 $s12 $s21 $s22]
        meas::emit mu_min [dict get $r mu_min]
        meas::emit delta_max [dict get $r delta_max]
        if {[dict get $r delta_max] >= 1.0} { error "max |Delta| [dict get $r delta_max] is not below 1: kmin not printed" }
        meas::emit kmin [dict get $r kmin]
        meas::emit f_kmin_ghz [expr {[dict get $r f_kmin]/1e9}]
        meas::emit f_mu_min_ghz [expr {[dict get $r f_mu_min]/1e9}]
        # how far up the sweep K stays at 1 or more from its start (the sweep's end when it never falls under)
        set kc [dict get [meas::stability_curves $f $s11 $s12 $s21 $s22] k]
        meas::emit k_ge1_to_ghz [expr {[meas::k_holds_to $f $kc 1.0]/1e9}]
    }
}

# one window of the gm steps: gm and i0, with the bench's checks (drift under 2 %, step 1-10 mV each side)
proc post::gm_window {t s i v} {
    set r [meas::gm_central $t $s $i $v]
    if {[dict get $r drift] > 0.02} { error "the bias drifts by [format %.2f [expr {100*[dict get $r drift]}]] % across the steps: not settled" }
    # each side of the step moves Vgs by 1-10 mV: above, the curvature of the drain current errs by more
    # than ~1.4 % (exponential law, n Vt 35 mV); below, rounding in the solution begins to show
    set half [expr {abs([dict get $r dv])/2.0}]
    if {$half < 1e-3 || $half > 10e-3} { error "the step moves Vgs by +-[format %.2f [expr {$half*1e3}]] mV, outside 1-10 mV: resize the bench's step" }
    return $r
}

# One transient of the gm bench (file): every code's window found from the code read back on the pins.
# Returns a dict: gm (code -> gm, S), i0 (code -> A), err (code -> why it has no gm), vddb, vddc, tempc (the
# rails and the bench thermometer at the run's end). A code missing from the run is an error of its own.
proc post::gm_phase {file} {
    variable ncodes
    set c [meas::table $file {time istim icore vgs code vddb vddc tempc} 20]
    set t [dict get $c 0]
    meas::check_scale $t $file
    set runs [meas::code_runs [dict get $c 4] $ncodes]
    set out [dict create gm {} i0 {} err {}]
    for {set k 0} {$k < $ncodes} {incr k} {
        if {![dict exists $runs $k]} { dict set out err $k "code $k is not in $file"; continue }
        lassign [dict get $runs $k] a b
        set sl {}
        foreach col {0 1 2 3} { lappend sl [lrange [dict get $c $col] $a $b] }
        if {[catch {post::gm_window {*}$sl} r]} { dict set out err $k "code $k: $r"; continue }
        dict set out gm $k [dict get $r gm]
        dict set out i0 $k [dict get $r i0]
    }
    foreach name {vddb vddc tempc} col {5 6 7} { dict set out $name [lindex [dict get $c $col] end] }
    return $out
}

# the rails and temperature a transient ran at, against what it had to run at
proc post::gm_conditions {what ph vddb vddc tempc} {
    foreach name {vddb vddc} want [list $vddb $vddc] {
        if {abs([dict get $ph $name] - $want) > 1e-3} { error "$what ran with $name [dict get $ph $name] V, not $want V" }
    }
    if {abs([dict get $ph tempc] - $tempc) > 0.1} { error "$what ran at [format %.2f [dict get $ph tempc]] C, not $tempc C" }
}

# gm with the bias trim (architecture section 5a): search at 27 C / 1.20 / 0.30 V, the code whose I(VDDC) at
# rest is nearest the target current itrim (a pin quantity: G, S and VG are inner nets, design review R-14),
# then gm at the corner with that code. A search that can't weigh every code prints no figure at all.
proc post::gm {} {
    variable failed
    variable ncodes
    variable untrimmed
    try_fig 1 {
        if {![info exists ::env(SIGNOFF_TEMP)] || ![meas::finite $::env(SIGNOFF_TEMP)]} { error "SIGNOFF_TEMP is not set: the corner's temperature can't be checked" }
        set par [meas::keyval gm_par.txt {vdd vcore itrim}]
        set itrim [dict get $par itrim]
        if {$itrim <= 0.0} { error "gm_par.txt: the target current itrim is $itrim A, not a positive current" }
        set srch [gm_phase gm_search.txt]
        gm_conditions "the trim search" $srch 1.2 0.3 27.0
        set corn [gm_phase gm_corner.txt]
        gm_conditions "the corner run" $corn [dict get $par vdd] [dict get $par vcore] $::env(SIGNOFF_TEMP)
        dict for {k why} [dict get $srch err] { error "trim search: $why: no code chosen" }
        set table {}; set itable {}
        for {set k 0} {$k < $ncodes} {incr k} {
            lappend table [dict get $srch gm $k]
            lappend itable [dict get $srch i0 $k]
        }
        set code [meas::trim_pick $itable $itrim $ncodes]
        set reach [meas::trim_figures $table $untrimmed]
    }
    if {$failed} return
    meas::emit trim_target_ua [expr {1e6*$itrim}]
    for {set k 0} {$k < $ncodes} {incr k} { meas::emit id27_c${k}_ua [expr {1e6*[lindex $itable $k]}] }
    for {set k 0} {$k < $ncodes} {incr k} { meas::emit gm27_c${k}_ms [expr {1e3*[lindex $table $k]}] }
    foreach name {lo_pct hi_pct step_max_pct step_min_pct} { meas::emit trim_$name [dict get $reach $name] }
    puts "trim_code = $code"
    try_fig 1 {
        if {[dict exists $corn err $code]} { error "corner: [dict get $corn err $code]" }
        meas::emit gm_ms [expr {1e3*[dict get $corn gm $code]}]
        meas::emit id_ua [expr {1e6*[dict get $corn i0 $code]}]
    }
    try_fig 1 {
        if {[dict exists $corn err $untrimmed]} { error "corner: [dict get $corn err $untrimmed]" }
        meas::emit gm_untrimmed_ms [expr {1e3*[dict get $corn gm $untrimmed]}]
    }
}

# both rails (columns 1 and 3 of table c, VDDB and VDDC) must be at full from tend on, within 1 % of their last
# value: a tend that is not the last ramp's end would count the settling from the wrong time
proc post::rails_full {c tend what} {
    set t [dict get $c 0]
    foreach col {1 3} name {VDDB VDDC} {
        set v [dict get $c $col]
        set vt [meas::at $t $v $tend]
        if {abs($vt - [lindex $v end]) > 0.01*abs([lindex $v end])} {
            error "$what$name is [format %.4g $vt] V at the last ramp's end [format %.4g $tend] s, not its final [format %.4g [lindex $v end]] V"
        }
    }
}

proc post::startup {} {
    try_fig 1 {
        # tend: the end of the last rail's ramp (max(tdb, tdc) + tramp), the time the settling counts from
        set par [meas::keyval startup_par.txt {tramp tend}]
        set tend [dict get $par tend]
        if {$tend < [dict get $par tramp]} { error "startup_par.txt: tend $tend is before the end of a ramp that starts at 0 ([dict get $par tramp])" }
        set c [meas::table startup_tran.txt {time vddb ibias vddc icore isrc} 20]
        set t [dict get $c 0]
        meas::check_scale $t startup_tran.txt
        rails_full $c $tend ""
        set ic [dict get $c 4]
        set icore [lindex $ic end]
        set pc [expr {[lindex [dict get $c 3] end]*$icore}]
        set pb [expr {[lindex [dict get $c 1] end]*[lindex [dict get $c 2] end]}]
        meas::emit icore_ua [expr {$icore*1e6}]
    }
    if {$::post::failed} return
    # A dead bias (under 1 uA in the core) is a measured result, not a failed measurement: icore_ua above is
    # printed and fails its row; the powers are not printed (a dead circuit's near-zero power would pass the
    # "at most" power rows), nor settle_us and idrain_err_pct, which have nothing to refer to; their rows then
    # fail as unmeasured. The script exits 0 so that signoff judges the printed level instead of voiding the run.
    set dead [expr {abs($icore) < 1e-6}]
    if {$dead} {
        say "dead bias: I(VDDC) [format %.3g [expr {$icore*1e6}]] uA at the end; no power, settling time or drain check"
    } else {
        meas::emit p_total_uw [expr {($pb + $pc)*1e6}]
        meas::emit p_core_uw [expr {$pc*1e6}]
        try_fig 1 {
            meas::emit settle_us [expr {1e6*[meas::settle $t $ic $tend 0.05 20e-6]}]
        }
        try_fig 1 {
            # DR-6: I(VDDC) against M1's source current, read in the transformer secondary (the only DC path of S)
            set isrc [lindex [dict get $c 5] end]
            if {$isrc < 1e-6} { error "M1's source current [format %.3g [expr {$isrc*1e6}]] uA: no bias to compare" }
            meas::emit idrain_err_pct [expr {100.0*($icore - $isrc)/$isrc}]
        }
    }
}

proc post::tran {} {
    variable f0
    try_fig 1 {
        set c [meas::table tran_tran.txt {time v(out) v(rfin)} 100]
        set r [meas::fourier_gain [dict get $c 0] [dict get $c 1] [dict get $c 2] $f0 40]
        set d [expr {abs([dict get $r gain_db] - [dict get $r gain_prev_db])}]
        if {$d > 0.2} { error "gain moves by [format %.2f $d] dB between the last two windows: not settled" }
        meas::emit gain_db [dict get $r gain_db]
    }
}

# ------------------------------------------------------------------------------------------------ two tones
# What a tone bench (twotone, p1db) wrote: the bias check at the operating point, the level and the window
# from FILE_par.txt, the linearized transient. Returns a dict: pin, t, out, rfin, t1, t2, icore (the window's
# mean of I(VDDC), which must be >= 70 uA too: the bias must hold while the tones run).
proc post::tone_run {name} {
    variable ialive
    alive ${name}_op.txt
    set par [meas::keyval ${name}_par.txt {pin t1 t2}]
    set c [meas::table ${name}_tran.txt {time v(out) v(rfin) icore_t} 1000]
    set t [dict get $c 0]
    meas::check_scale $t ${name}_tran.txt
    set t1 [dict get $par t1]; set t2 [dict get $par t2]
    # within 1e-9 of the window: linearize's last point carries the rounding of its many steps
    set tol [expr {1e-9*($t2 - $t1)}]
    if {[lindex $t 0] > $t1 + $tol || [lindex $t end] < $t2 - $tol} { error "${name}_tran.txt covers [lindex $t 0] to [lindex $t end] s, not the window $t1 to $t2 s" }
    set ic [meas::mean $t [dict get $c 3] [expr {max($t1, [lindex $t 0])}] [expr {min($t2, [lindex $t end])}]]
    if {$ic < $ialive} { error "VDDC current [format %.3g [expr {$ic*1e6}]] uA over the window is below [expr {$ialive*1e6}] uA: dead bias, no figure" }
    dict create pin [dict get $par pin] t $t out [dict get $c 1] rfin [dict get $c 2] t1 $t1 t2 $t2 icore $ic
}

# two tones f1 = 2.43 GHz, f2 = 2.45 GHz: products, IIP3 at this level and the 10 MHz bins 2.39-2.49 GHz
proc post::twotone {} {
    try_fig 1 {
        set r [tone_run twotone]
        set t [dict get $r t]; set t1 [dict get $r t1]; set t2 [dict get $r t2]
        set bins {}
        for {set k 239} {$k <= 249} {incr k} { lappend bins [expr {$k*1e7}] }
        set amp [meas::tones $t [dict get $r out] $bins $t1 $t2]
        # 2.41, 2.43, 2.45, 2.47 GHz are bins 2, 4, 6, 8
        lassign [list [lindex $amp 4] [lindex $amp 6] [lindex $amp 2] [lindex $amp 8]] a1 a2 alo ahi
        set ain [lindex [meas::tones $t [dict get $r rfin] {2.43e9} $t1 $t2] 0]
        set pin [dict get $r pin]
        set ip [meas::iip3 $pin $a1 $a2 $alo $ahi]
        meas::emit pin_dbm $pin
        meas::emit icore_ua [expr {1e6*[dict get $r icore]}]
        meas::emit gain_db [expr {20.0*log10($a1/$ain)}]
        meas::emit a1_mv [expr {1e3*$a1}]
        meas::emit a2_mv [expr {1e3*$a2}]
        meas::emit alo_uv [expr {1e6*$alo}]
        meas::emit ahi_uv [expr {1e6*$ahi}]
        meas::emit pfund_dbm [meas::dbm $a1]
        meas::emit pf2_dbm [meas::dbm $a2]
        meas::emit pim3lo_dbm [meas::dbm $alo]
        meas::emit pim3hi_dbm [meas::dbm $ahi]
        meas::emit iip3_lo_dbm [dict get $ip iip3_lo_dbm]
        meas::emit iip3_hi_dbm [dict get $ip iip3_hi_dbm]
        meas::emit iip3_dbm [dict get $ip iip3_dbm]
        foreach f $bins a $amp {
            meas::emit [format p_%d_dbm [expr {round($f/1e6)}]] [meas::dbm $a]
        }
    }
}

# one tone at 2.44 GHz: the output and gain at this level, for the compression sweep, and OUT's least and
# greatest value over the window (vout_min_v, vout_max_v: the swing against the devices' rating). gav over the window's
# two halves (122 periods each) must agree within 0.2 dB: a bias still moving under the tone voids the figure.
proc post::p1db {} {
    try_fig 1 {
        set r [tone_run p1db]
        set t [dict get $r t]; set t1 [dict get $r t1]; set t2 [dict get $r t2]
        set tm [expr {0.5*($t1 + $t2)}]
        set ao [lindex [meas::tones $t [dict get $r out] {2.44e9} $t1 $t2] 0]
        set ai [lindex [meas::tones $t [dict get $r rfin] {2.44e9} $t1 $t2] 0]
        set a_first [lindex [meas::tones $t [dict get $r out] {2.44e9} $t1 $tm] 0]
        set a_second [lindex [meas::tones $t [dict get $r out] {2.44e9} $tm $t2] 0]
        set half [expr {20.0*log10($a_second/$a_first)}]
        set pin [dict get $r pin]
        set pout [meas::dbm $ao]
        meas::emit pin_dbm $pin
        meas::emit icore_ua [expr {1e6*[dict get $r icore]}]
        meas::emit gav_half_db $half
        # OUT's excursion over the window, against the devices' rating (runs/twotone.tcl stops the sweep there)
        lassign [meas::extremes $t [dict get $r out] $t1 $t2] vlo vhi
        meas::emit vout_min_v $vlo
        meas::emit vout_max_v $vhi
        if {abs($half) > 0.2} { error "the output moves by [format %.2f $half] dB between the window's halves: not settled, no gain" }
        meas::emit pout_dbm $pout
        meas::emit gav_db [expr {$pout - $pin}]
        meas::emit gain_db [expr {20.0*log10($ao/$ai)}]
    }
}

# ------------------------------------------------------------------------------------------------ power-down
# The wake bench (benches/wake.spice): run 1 with EN cycled, run 2 (the reference) with EN tied high. EN's states
# are read from v(EN) against half of the final VDDB. An on state that begins before the last ramp's end counts
# from that end (EN high before the rails: a start-up from the supply). Every figure is computed before any is
# printed: a failed read or a dead bias prints nothing. A dead bias is a measured result, not a failed read: as
# in the startup branch the script then exits 0 (saying why), so that signoff judges the rows, which fail as
# unmeasured, instead of voiding the run; a failed read exits 1.
proc post::wake {} {
    variable failed
    if {[catch {wake_figures} figs]} {
        say $figs
        if {![string match "dead bias*" $figs]} { incr failed }
        return
    }
    try_fig 1 { foreach {name value} $figs { meas::emit $name $value } }
}

# the wake bench's figures as a list of name, value (every one computed before any is printed)
proc post::wake_figures {} {
    variable ialive
    set par [meas::keyval wake_par.txt {tramp tend}]
    set tend [dict get $par tend]
    if {$tend < [dict get $par tramp]} { error "wake_par.txt: tend $tend is before the end of a ramp that starts at 0 ([dict get $par tramp])" }
    set names {time vddb ibias vddc icore en}
    set c [meas::table wake_tran.txt $names 100]
    set r [meas::table wake_ref.txt $names 20]
    foreach tab [list $c $r] file {wake_tran.txt wake_ref.txt} {
        set t [dict get $tab 0]
        meas::check_scale $t $file
        rails_full $tab $tend "$file: "
    }
    # the reference: EN high from the last ramp's end on, settled (meas::settle wants 20 us past it), alive
    set tr [dict get $r 0]
    set thr_r [expr {0.5*[lindex [dict get $r 1] end]}]
    foreach ti $tr e [dict get $r 5] {
        if {$ti >= $tend && $e <= $thr_r} { error "wake_ref.txt: EN is low at [format %.4g $ti] s: not the reference with EN tied high" }
    }
    set iref [lindex [dict get $r 4] end]
    if {$iref < $ialive} { error "dead bias: the reference (EN tied high) ends at [format %.3g [expr {$iref*1e6}]] uA, under [expr {$ialive*1e6}] uA: no figure" }
    set ref_settle [meas::settle $tr [dict get $r 4] $tend 0.05 20e-6]
    # run 1: the states of EN
    set t [dict get $c 0]
    set ic [dict get $c 4]
    set ib [dict get $c 2]
    set runs [meas::logic_runs $t [dict get $c 5] [expr {0.5*[lindex [dict get $c 1] end]}]]
    set wakes {}; set errs {}; set stbys {}; set stby_ab {}
    foreach run $runs {
        lassign $run t1 t2 lvl
        if {$lvl} {
            if {$t2 <= $tend} { error "an on state ends at [format %.4g $t2] s, before the rails are up: no such schedule is measured" }
            set w [meas::wake_time $t $ic [expr {max($t1, $tend)}] $t2 0.05 5e-6]
            set fin [dict get $w final]
            if {$fin < $ialive} { error "dead bias: the on state from [format %.4g $t1] s ends at [format %.3g [expr {$fin*1e6}]] uA, under [expr {$ialive*1e6}] uA: no figure" }
            lappend wakes [dict get $w wake]
            lappend errs [expr {100.0*($fin - $iref)/$iref}]
        } else {
            # EN tied to VDDB reads low while VDDB is under half of its final value: a low state that ends by the
            # last ramp's end is the ramp, not an off state of the schedule (EN following VDDB from t = 0)
            if {$t2 <= $tend} { continue }
            # the part of the state after the last ramp's end (EN low through a long ramp)
            set s [meas::standby $t $ib $ic [expr {max($t1, $tend)}] $t2 0.2 1e-9]
            if {[dict get $s tr] < $tend} { error "the off state from [format %.4g $t1] s is read from [format %.4g [dict get $s tr]] s, before the rails are up ([format %.4g $tend] s)" }
            lappend stbys [dict get $s total]
            lappend stby_ab [list [dict get $s a] [dict get $s b]]
        }
    }
    if {[llength $wakes] < 3 || [llength $stbys] < 3} { error "wake_tran.txt holds [llength $wakes] on and [llength $stbys] off states of EN, need three of each" }
    set iw [meas::worst_index $wakes 1]
    set ie [meas::worst_index $errs]
    set is [meas::worst_index $stbys 1]
    set out [list standby_ua [expr {1e6*[lindex $stbys $is]}] \
        standby_vddb_ua [expr {1e6*[lindex $stby_ab $is 0]}] standby_vddc_ua [expr {1e6*[lindex $stby_ab $is 1]}] \
        wake_us [expr {1e6*[lindex $wakes $iw]}] wake_level_err_pct [lindex $errs $ie] \
        ref_icore_ua [expr {1e6*$iref}] ref_settle_us [expr {1e6*$ref_settle}]]
    set k 0
    foreach w $wakes e $errs { incr k; lappend out wake_c${k}_us [expr {1e6*$w}] wake_c${k}_level_err_pct $e }
    set k 0
    foreach sb $stbys { incr k; lappend out standby_s${k}_ua [expr {1e6*$sb}] }
    foreach {name value} $out { if {![meas::finite $value]} { error "$name: '$value' is not a finite number" } }
    return $out
}

# the main part runs only when this file is the script (tests/run.tcl sources it for its procs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
set bench [lindex $argv 0]
set dir [lindex $argv 1]
if {$dir eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} { puts stderr "usage: post.tcl BENCH \[DIR\] (or set SIGNOFF_DIR)"; exit 2 }
    set dir $env(SIGNOFF_DIR)
}
if {$bench ni {rf rf_nf ic stab gm startup tran twotone p1db wake}} { puts stderr "post.tcl: unknown bench '$bench'"; exit 2 }
cd $dir
post::$bench
exit [expr {$post::failed ? 1 : 0}]
