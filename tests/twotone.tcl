# thaboost tests of the two-tone measurements (meas::tones, meas::dbm, meas::iip3, meas::im3_slope, meas::p1db
# and post.tcl's twotone and p1db branches). Sourced by tests/run.tcl near its end: it uses run.tcl's pass,
# fail, near, raises, ok, newdir, runcase, runpost, wtable, wkv, fig and absent.
# Known answers: two exact tones through an ideal cubic y = a x - b x^3 on a uniform grid, whose third-order
# products are (3/4) b A^3 each and whose intercept is A_iip3 = sqrt(4 a / (3 b)); a linear ngspice case
# (tests/cases/twotone_linear.spice) whose IM3 bins hold only the method's floor.

set tt_pi2 6.283185307179586

# samples of y(t) on the grid t0 + n h, n = 0 .. nsamp (the end point included, as ngspice's linearize writes it)
proc tt_grid {t0 h nsamp body} {
    set t {}; set y {}
    for {set n 0} {$n <= $nsamp} {incr n} {
        set tn [expr {$t0 + $n*$h}]
        lappend t $tn
        lappend y [apply [list {t} $body] $tn]
    }
    list $t $y
}

# the cubic y = 0.3 + a x - b x^3 of two equal tones x = A cos(w1 t) + A cos(w2 t), 2.43 and 2.45 GHz, on a
# 5 ps grid from 50 ns to 150 ns
set tt_a 10.0
set tt_b [expr {4.0*$tt_a/(3.0*0.1*0.1)}]   ;# A_iip3 = 0.1 V peak: 10 log10(0.01 / 100 / 1 mW) = -10 dBm
proc tt_cubic {A {sign 1.0}} {
    tt_grid 50e-9 5e-12 20000 [format {
        set x [expr {%.17g*(cos(%.17g*2.43e9*$t) + cos(%.17g*2.45e9*$t))}]
        expr {0.3 + %.17g*$x - %.17g*$x*$x*$x}
    } $A $::tt_pi2 $::tt_pi2 $::tt_a [expr {$sign*$::tt_b}]]
}
set tt_f {2.41e9 2.43e9 2.45e9 2.47e9}

# ============================================================================================ dBm
# 1 V peak across 50 ohm: 10 mW, 10 dBm (a 2 r slip reads 7 dB, a missing 1/2 reads 13 dB)
near twotone_dbm_1v [meas::dbm 1.0] 10.0 1e-9
near twotone_dbm_r100 [meas::dbm 1.0 100] [expr {10.0*log10(5.0)}] 1e-9
# -40 dBm per tone from 50 ohm: 3.162 mV peak at a matched input (EMF 6.32 mV)
near twotone_dbm_m40 [meas::dbm [expr {sqrt(2*50*1e-7)}]] -40.0 1e-9
raises twotone_dbm_zero { meas::dbm 0.0 }
raises twotone_dbm_negative { meas::dbm -1e-3 }
raises twotone_dbm_text { meas::dbm 1e-3x }
raises twotone_dbm_empty { meas::dbm {} }
raises twotone_dbm_bad_r { meas::dbm 1e-3 0 }

# ============================================================================================ tones
# one exact tone of 1 V peak on a large DC level: 1 V at its frequency, nothing at the others (a missing 2/N
# reads 0.5, a leaky window reads the DC level into the bins)
lassign [tt_grid 50e-9 5e-12 20000 {expr {1.2 + cos($::tt_pi2*2.44e9*$t + 0.7)}}] t y
set r [ok twotone_tones_one { meas::tones $t $y {2.44e9 2.43e9 2.45e9} 50e-9 150e-9 }]
if {[llength $r] == 3} {
    near twotone_tones_one_amp [lindex $r 0] 1.0 1e-9
    near twotone_tones_one_leak_lo [lindex $r 1] 0.0 1e-12
    near twotone_tones_one_leak_hi [lindex $r 2] 0.0 1e-12
} else { fail twotone_tones_one_amp "got '$r'" }
# four unequal tones each read in its own bin, in the order asked for (a swapped lo/hi bin is caught)
lassign [tt_grid 50e-9 5e-12 20000 {expr {1e-2*cos($::tt_pi2*2.43e9*$t) + 2e-2*sin($::tt_pi2*2.45e9*$t)
    + 3e-5*cos($::tt_pi2*2.41e9*$t + 1.0) + 7e-6*cos($::tt_pi2*2.47e9*$t - 2.0)}}] t y
set r [ok twotone_tones_four { meas::tones $t $y {2.47e9 2.41e9 2.45e9 2.43e9} 50e-9 150e-9 }]
foreach name {twotone_tones_hi twotone_tones_lo twotone_tones_f2 twotone_tones_f1} want {7e-6 3e-5 2e-2 1e-2} got $r {
    near $name $got $want [expr {1e-6*$want}]
}
# bad inputs must fail
raises twotone_tones_not_whole { meas::tones $t $y {2.43e9} 50e-9 149.9e-9 }
raises twotone_tones_not_whole_f { meas::tones $t $y {2.435e9} 50e-9 150e-9 }
set tj $t; lset tj 5000 [expr {[lindex $t 5000] + 0.3*5e-12}]
raises twotone_tones_nonuniform { meas::tones $tj $y {2.43e9} 50e-9 150e-9 }
# a raw simulator scale (steps of 4 and 6 ps in turn) is not a uniform grid either
set tn {}; set yn {}
for {set n 0} {$n <= 20000} {incr n} {
    set tk [expr {50e-9 + $n*5e-12 + (($n % 2) ? 1e-12 : 0.0)}]
    lappend tn $tk; lappend yn [expr {cos($tt_pi2*2.43e9*$tk)}]
}
raises twotone_tones_raw_scale { meas::tones $tn $yn {2.43e9} 50e-9 150e-9 }
raises twotone_tones_empty { meas::tones {} {} {2.43e9} 50e-9 150e-9 }
raises twotone_tones_no_freq { meas::tones $t $y {} 50e-9 150e-9 }
set yg $y; lset yg 100 nan
raises twotone_tones_nan { meas::tones $t $yg {2.43e9} 50e-9 150e-9 }
set yg $y; lset yg 100 1.2.3
raises twotone_tones_text { meas::tones $t $yg {2.43e9} 50e-9 150e-9 }
raises twotone_tones_unequal { meas::tones $t [lrange $y 0 end-1] {2.43e9} 50e-9 150e-9 }
raises twotone_tones_short_run { meas::tones [lrange $t 0 10000] [lrange $y 0 10000] {2.43e9} 50e-9 150e-9 }
raises twotone_tones_window_before { meas::tones $t $y {2.43e9} 40e-9 140e-9 }
raises twotone_tones_aliased { meas::tones $t $y {150e9} 50e-9 150e-9 }
raises twotone_tones_empty_window { meas::tones $t $y {2.43e9} 150e-9 50e-9 }

# ============================================================================================ IIP3 of a cubic
# -40 dBm per tone (A = 3.162 mV at the cubic's input): IM3 = (3/4) b A^3 on each side, the fundamentals
# a A - (9/4) b A^3, IIP3 = dbm(sqrt(4 a / 3 b)) = -10 dBm (the fundamentals' compression, 0.026 dB, moves it
# by 0.013 dB). A factor 2 in the IM3 reading or in the halving, or a swapped sign, is off by 3 dB or more.
set A40 [expr {sqrt(2*50*1e-7)}]
set pin40 [meas::dbm $A40]
lassign [tt_cubic $A40] t y
set r [ok twotone_cubic_tones { meas::tones $t $y $tt_f 50e-9 150e-9 }]
lassign $r alo a1 a2 ahi
set im3 [expr {0.75*$tt_b*$A40**3}]
set fund [expr {$tt_a*$A40 - 2.25*$tt_b*$A40**3}]
near twotone_cubic_im3_lo $alo $im3 [expr {1e-6*$im3}]
near twotone_cubic_im3_hi $ahi $im3 [expr {1e-6*$im3}]
near twotone_cubic_fund1 $a1 $fund [expr {1e-9*$fund}]
near twotone_cubic_fund2 $a2 $fund [expr {1e-9*$fund}]
set ip [ok twotone_cubic_iip3 { meas::iip3 $pin40 $a1 $a2 $alo $ahi }]
set iip3_closed [meas::dbm [expr {sqrt(4*$tt_a/(3*$tt_b))}]]
near twotone_cubic_closed_form $iip3_closed -10.0 1e-9
if {$ip ne ""} {
    near twotone_cubic_iip3_dbm [dict get $ip iip3_dbm] $iip3_closed 0.2
    near twotone_cubic_iip3_lo [dict get $ip iip3_lo_dbm] $iip3_closed 0.2
    near twotone_cubic_iip3_hi [dict get $ip iip3_hi_dbm] $iip3_closed 0.2
}
# the cubic of the other sign (expansive) has the same magnitudes: its intercept is the same
lassign [tt_cubic $A40 -1.0] t y
lassign [meas::tones $t $y $tt_f 50e-9 150e-9] blo b1 b2 bhi
near twotone_cubic_expansive_iip3 [dict get [meas::iip3 $pin40 $b1 $b2 $blo $bhi] iip3_dbm] $iip3_closed 0.2

# the slope of a pure cubic's IM3 between -40 and -30 dBm: 3.00 dB/dB, in both orders (a swapped sign reads -3)
set A30 [expr {sqrt(2*50*1e-6)}]
set pin30 [meas::dbm $A30]
lassign [tt_cubic $A30] t y
lassign [meas::tones $t $y $tt_f 50e-9 150e-9] clo c1 c2 chi
near twotone_slope_cubic_up [meas::im3_slope $pin40 [meas::dbm $alo] $pin30 [meas::dbm $clo]] 3.0 0.01
near twotone_slope_cubic_down [meas::im3_slope $pin30 [meas::dbm $chi] $pin40 [meas::dbm $ahi]] 3.0 0.01
# and the intercept read at -30 dBm is the same (the compression, 0.26 dB, moves it by 0.13 dB)
near twotone_cubic_iip3_m30 [dict get [meas::iip3 $pin30 $c1 $c2 $clo $chi] iip3_dbm] $iip3_closed 0.2
near twotone_slope_known [meas::im3_slope -40 -100 -30 -71] 2.9 1e-12
near twotone_slope_known_rev [meas::im3_slope -30 -71 -40 -100] 2.9 1e-12
raises twotone_slope_same_level { meas::im3_slope -40 -100 -40 -90 }
raises twotone_slope_text { meas::im3_slope -40 -100 -30 x }
raises twotone_slope_empty { meas::im3_slope -40 -100 -30 {} }

# ============================================================================================ the worse side
# unequal sidebands: lo 10 uV, hi 1 uV, fundamentals 10 mV at -40 dBm: lo side -10 dBm, hi side 0 dBm
set r [meas::iip3 -40 1e-2 1e-2 1e-5 1e-6]
near twotone_worse_lo_iip3 [dict get $r iip3_dbm] -10.0 1e-9
near twotone_worse_lo_hi_side [dict get $r iip3_hi_dbm] 0.0 1e-9
if {[dict get $r worse] eq "lo"} { pass twotone_worse_lo_side } else { fail twotone_worse_lo_side "worse = [dict get $r worse]" }
# the other order: hi is the worse
set r [meas::iip3 -40 1e-2 1e-2 1e-6 1e-5]
near twotone_worse_hi_iip3 [dict get $r iip3_dbm] -10.0 1e-9
near twotone_worse_hi_lo_side [dict get $r iip3_lo_dbm] 0.0 1e-9
if {[dict get $r worse] eq "hi"} { pass twotone_worse_hi_side } else { fail twotone_worse_hi_side "worse = [dict get $r worse]" }
# each sideband is paired with its own fundamental (f1 with 2f1-f2): unequal fundamentals, equal sidebands
set r [meas::iip3 -40 2e-2 1e-2 1e-5 1e-5]
near twotone_pairing_lo [dict get $r iip3_lo_dbm] [expr {-40 + 10*log10(2000.0)}] 1e-9
near twotone_pairing_hi [dict get $r iip3_hi_dbm] -10.0 1e-9
set r [meas::iip3 -40 1e-2 2e-2 1e-5 1e-5]
near twotone_pairing_lo_rev [dict get $r iip3_lo_dbm] -10.0 1e-9
near twotone_pairing_hi_rev [dict get $r iip3_hi_dbm] [expr {-40 + 10*log10(2000.0)}] 1e-9
raises twotone_iip3_zero_im3 { meas::iip3 -40 1e-2 1e-2 0 1e-5 }
raises twotone_iip3_negative { meas::iip3 -40 1e-2 -1e-2 1e-5 1e-5 }
raises twotone_iip3_text { meas::iip3 -40 1e-2 1e-2 1e-5 abc }
raises twotone_iip3_empty_pin { meas::iip3 {} 1e-2 1e-2 1e-5 1e-5 }
raises twotone_iip3_nan { meas::iip3 -40 nan 1e-2 1e-5 1e-5 }

# ============================================================================================ P1dB
# a known piecewise curve: flat 10 dB, then 9.8 at -20 and 8.8 at -15 dBm: 9 dB is crossed at -16 dBm
near twotone_p1db_known [meas::p1db {-30 -25 -20 -15 -10} {10 10 9.8 8.8 7}] -16.0 1e-9
# the first crossing counts (a gain that recovers later is still compressed at the first)
near twotone_p1db_first [meas::p1db {-30 -25 -20 -15} {10 8.5 10 8}] [expr {-30 + 5.0/1.5}] 1e-9
# the cubic's single-tone gain 20 log10(a - (3/4) b A^2) from -40 to -13 dBm in 1 dB steps; the reference is
# the gain at -40 dBm, and the exact crossing follows from the same law (-19.7 dBm, 9.7 dB under IIP3; at
# -10 dBm the gain is zero)
set pins {}; set gains {}
for {set p -40} {$p <= -13} {incr p} {
    set A [expr {sqrt(2*50*1e-3*10**($p/10.0))}]
    lappend pins $p
    lappend gains [expr {20*log10($tt_a - 0.75*$tt_b*$A*$A)}]
}
set g1 [expr {10**(([lindex $gains 0] - 1.0)/20.0)}]
set p1_exact [meas::dbm [expr {sqrt(($tt_a - $g1)/(0.75*$tt_b))}]]
near twotone_p1db_cubic [meas::p1db $pins $gains] $p1_exact 0.05
near twotone_p1db_cubic_closed $p1_exact -19.7 0.1
# the single-tone gain of the cubic read by meas::tones at -20 dBm: a A - (3/4) b A^3
set A20 [expr {sqrt(2*50*1e-5)}]
lassign [tt_grid 50e-9 5e-12 20000 [format {
    set x [expr {%.17g*cos(%.17g*2.44e9*$t)}]
    expr {%.17g*$x - %.17g*$x*$x*$x}
} $A20 $tt_pi2 $tt_a $tt_b]] t y
near twotone_p1db_tone_gain [lindex [meas::tones $t $y {2.44e9} 50e-9 150e-9] 0] \
    [expr {$tt_a*$A20 - 0.75*$tt_b*$A20**3}] 1e-9
# an expanding gain (the other sign) never compresses: no P1dB
raises twotone_p1db_expansion { meas::p1db {-30 -25 -20 -15} {10 10.2 10.8 12} }
raises twotone_p1db_never { meas::p1db {-30 -25 -20 -15} {10 9.9 9.5 9.1} }
raises twotone_p1db_unsorted { meas::p1db {-30 -20 -25 -15} {10 9.8 10 8} }
raises twotone_p1db_repeated { meas::p1db {-30 -25 -25 -15} {10 9.8 9.8 8} }
raises twotone_p1db_unequal { meas::p1db {-30 -25 -20} {10 9.8} }
raises twotone_p1db_one { meas::p1db {-30} {10} }
raises twotone_p1db_empty { meas::p1db {} {} }
raises twotone_p1db_text { meas::p1db {-30 -25 -20} {10 9.x 8} }

# ============================================================================================ post.tcl p1db
# a synthetic run in the bench's format: v(OUT) 0.1 V and v(RFIN) 10 mV peak at 2.44 GHz, -30 dBm available:
# pout -10 dBm, gav 20 dB, gain 20 dB. A second run whose output grows 5 % between the window's halves
# (0.42 dB) must print no gain.
proc tt_p1db_fixture {d icore {grow 0.0}} {
    wkv [file join $d p1db_op.txt] icore $icore
    set fh [open [file join $d p1db_par.txt] w]
    puts $fh "pin -30\naemf 0.02\nt1 50e-9\nt2 150e-9"
    close $fh
    set rows {}
    for {set n 0} {$n <= 20000} {incr n} {
        set t [expr {50e-9 + $n*5e-12}]
        set g [expr {$t < 100e-9 ? 1.0 : 1.0 + $grow}]
        lappend rows [list $t [expr {0.3 + 0.1*$g*cos($::tt_pi2*2.44e9*$t)}] \
            [expr {0.01*sin($::tt_pi2*2.44e9*$t)}] 1.6e-4]
    }
    wtable [file join $d p1db_tran.txt] {time v(out) v(rfin) icore_t} $rows
}
set d [newdir p1db_ok]
tt_p1db_fixture $d 1.6e-4
lassign [runpost p1db $d] rc f
if {$rc == 0} { pass twotone_post_p1db_rc } else { fail twotone_post_p1db_rc "exit $rc" }
near twotone_post_p1db_pout [fig $f pout_dbm] -10.0 1e-3
near twotone_post_p1db_gav [fig $f gav_db] 20.0 1e-3
near twotone_post_p1db_gain [fig $f gain_db] 20.0 1e-3
# OUT = 0.3 V + 0.1 V cos: from 0.2 to 0.4 V (a sign or scale slip reads -0.4, 0.5 or 0.3 ...)
near twotone_post_p1db_vmin [fig $f vout_min_v] 0.2 1e-4
near twotone_post_p1db_vmax [fig $f vout_max_v] 0.4 1e-4
set d [newdir p1db_moving]
tt_p1db_fixture $d 1.6e-4 0.05
lassign [runpost p1db $d] rc f
near twotone_post_p1db_half [fig $f gav_half_db] [expr {20*log10(1.05)}] 1e-3
if {$rc != 0} { pass twotone_post_p1db_moving_rc } else { fail twotone_post_p1db_moving_rc "exit 0" }
absent twotone_post_p1db_moving $f gav_db pout_dbm gain_db
set d [newdir p1db_dead]
tt_p1db_fixture $d 20e-6
lassign [runpost p1db $d] rc f
absent twotone_post_p1db_dead $f gav_db pout_dbm gain_db vout_min_v vout_max_v

# meas::extremes: a known ramp and a peak inside the window; both orders of a falling and rising signal;
# an empty window fails
set et {0 1 2 3 4}
near twotone_extremes_rise_lo [lindex [meas::extremes $et {0 1 5 2 3} 0.5 3.5] 0] 0.5 1e-12
near twotone_extremes_rise_hi [lindex [meas::extremes $et {0 1 5 2 3} 0.5 3.5] 1] 5.0 1e-12
near twotone_extremes_fall_lo [lindex [meas::extremes $et {3 2 -5 1 0} 0.5 3.5] 0] -5.0 1e-12
near twotone_extremes_fall_hi [lindex [meas::extremes $et {3 2 -5 1 0} 0.5 3.5] 1] 2.5 1e-12
raises twotone_extremes_empty { meas::extremes {0 1 2} {0 1 2} 1.5 1.5 }

# ============================================================================================ linear ngspice case
# tests/cases/twotone_linear.spice: -40 dBm tones into a matched linear stand-in through the bench's transient
# settings and post.tcl twotone. The fundamental is known: 10 mS x 3.162 mV x |Z_tank(2.43 GHz)|; the IM3 bins
# hold only the method's floor, which must lie 140 dB under the fundamental (at 10 ps steps it lay 81 dB under).
set d [newdir twotone_linear]
if {![catch {runcase twotone_linear $d} msg]} {
    lassign [runpost twotone $d] rc f
    if {$rc == 0} { pass twotone_linear_rc } else { fail twotone_linear_rc "exit $rc" }
    set w [expr {$tt_pi2*2.43e9}]
    set yre [expr {1.0/600}]; set yim [expr {$w*1.2155e-12 - 1.0/($w*3.5e-9)}]
    set a1_want [expr {10e-3*3.16228e-3/hypot($yre, $yim)}]
    near twotone_linear_fund [fig $f a1_mv] [expr {1e3*$a1_want}] [expr {1e3*$a1_want*(10**(0.1/20.0) - 1)}]
    foreach s {lo hi} {
        set p [fig $f pim3${s}_dbm]
        if {[meas::finite $p] && [meas::finite [fig $f pfund_dbm]] && $p < [fig $f pfund_dbm] - 140} {
            pass twotone_linear_floor_$s
        } else { fail twotone_linear_floor_$s "IM3 $p dBm against the fundamental [fig $f pfund_dbm] dBm" }
    }
    # its IIP3 is far above any amplifier's: more than +30 dBm
    set ip [fig $f iip3_dbm]
    if {[meas::finite $ip] && $ip > 30} { pass twotone_linear_iip3 } else { fail twotone_linear_iip3 "iip3 '$ip'" }
    # the same files with a dead bias (icore 5 uA at the operating point): no figure, exit 1
    set d2 [newdir twotone_linear_dead]
    foreach fn {twotone_par.txt twotone_tran.txt} { file copy [file join $d $fn] [file join $d2 $fn] }
    wkv [file join $d2 twotone_op.txt] icore 5e-6
    lassign [runpost twotone $d2] rc f
    if {$rc != 0} { pass twotone_post_dead_rc } else { fail twotone_post_dead_rc "exit 0" }
    absent twotone_post_dead $f iip3_dbm pfund_dbm pim3lo_dbm pim3hi_dbm gain_db
    # a garbled transient (one value not a number) and a missing one: no figure
    set d3 [newdir twotone_linear_garbled]
    foreach fn {twotone_par.txt twotone_op.txt} { file copy [file join $d $fn] [file join $d3 $fn] }
    set fh [open [file join $d twotone_tran.txt] r]; set lines [split [read $fh] \n]; close $fh
    lset lines 500 [regsub {\S+\s*$} [lindex $lines 500] "nan"]
    set fh [open [file join $d3 twotone_tran.txt] w]; puts -nonewline $fh [join $lines \n]; close $fh
    lassign [runpost twotone $d3] rc f
    absent twotone_post_garbled $f iip3_dbm pfund_dbm pim3lo_dbm
    if {$rc != 0} { pass twotone_post_garbled_rc } else { fail twotone_post_garbled_rc "exit 0" }
    file delete [file join $d3 twotone_tran.txt]
    lassign [runpost twotone $d3] rc f
    absent twotone_post_missing $f iip3_dbm pfund_dbm pim3lo_dbm
    if {$rc != 0} { pass twotone_post_missing_rc } else { fail twotone_post_missing_rc "exit 0" }
} else { fail twotone_linear_rc $msg }
