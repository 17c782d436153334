# thaboost `model` bench (a command bench of signoff/thaboost.toml): fit the Verilog-A model at one corner from
# simulations of the blocks (lna_core as drawn and extracted where signoff gives it, cgm_bias, gate_feed), run
# the model, and print its figures. Run by signoff in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VCORE set; by hand: `signoff sim signoff/thaboost.toml model
# --corner tt`. Needs build/model/thaboost_lna.osdi (`make model`). Exits 1 when a simulation or the fit fails.
#
# At the rf bench's conditions (tuning code 3, trim code 8, the mixer's input at OUT, 50 ohm source), decks
# written into the run folder:
#   1. tr.spice   the whole LNA on the transistors: operating point (alive: I(VDDC) >= 70 uA, else no figure),
#                 and .ac from 2.40 to 2.48 GHz: gain v(OUT)/v(RFIN) and Zin, the figures the model must meet;
#   2. core.spice the core device in place (lna_core with its bias block): gate and source moved in antiphase
#                 in the transformer's ratio T = k n about the bias (gate +u, source -T u), a common shift c of
#                 both (it moves vsb at a fixed vgs), against the drain voltage, bulk at VSS: a DC sweep, to
#                 which the model's polynomial is fitted by least squares (model/fitlib.tcl); and the admittance
#                 matrix at 2.44 GHz of the core and its bias block at gate, source, drain, the gate bias line
#                 VG (with the top's wiring estimates on VG and the bias lines) and the core's VDDC pin (CDEC,
#                 the load coil's cold end), nodes held at the bias; VG is driven through 1 F, so at DC the
#                 replica loop holds it as in the LNA; VDDC is held at the LNA's pin voltage, behind its lead;
#   3. feed.spice the gate feed (C_C, C_M, R_G) alone at 2.44 GHz at its pins RFIN, G and VG, with the top's
#                 wiring estimate on the input pin. The core's and the feed's matrices, less the polynomial's
#                 own conductances, give the model's linear network (fit::network), VG and VDDC nodes of it;
#   4. m.spice    the model with the fitted parameters (model_params.spice), its rails through drive.spice's
#                 supply leads as the transistors': .ac from 2.40 to 2.48 GHz, and
#                 two tones at 2.43 and 2.45 GHz at -40 and -30 dBm available per tone, a transient read over
#                 100 ns (the 10 MHz grid that holds both tones and both third-order products).
# The model is fitted at 2.44 GHz from the same blocks as the whole LNA, so its gain agrees there by construction:
# gain_err_db shows a slip in the fit, its decomposition or the model's equations; the model's test against the
# transistors is the band (gain_err_band_db, where the fitted branches are plain R and C) and its IIP3 against
# `make two-tone` on the transistors.
# Prints: gain_err_db (|model - transistors| voltage gain at 2.44 GHz), iip3_dbm (model, -40 dBm per tone),
# gain_db, s11_db (model), gain_tr_db, s11_tr_db (transistors), gain_err_band_db (the largest difference over
# 2.40-2.48 GHz), residual_pct (rms error of the polynomial over the sweep, % of the bias current), id_ua,
# gm_fit_ms, gmb_fit_ms, gds_fit_ms (the polynomial's first-order terms), rg_kohm, gvg_us, cvg_ff (R_G and VG's
# admittance to ground as fitted), asym_v_us (the largest non-reciprocal admittance at VG, left out of the model),
# cdec_pf, gdec_ms (VDDC's decap and its loss as fitted), asym_c_us (the largest non-reciprocal admittance at VDDC,
# left out), cpl_c_us (VDDC's largest coupling to another node, drawn to ground at both ends), iip3_m30_dbm,
# im3_slope (dB/dB of the worse IM3 product between the two levels), and at each level L (m40, m30) pfund_L_dbm,
# pim3lo_L_dbm, pim3hi_L_dbm (v(OUT) at f1, 2f1-f2 and 2f2-f1 as dBm into 50 ohm, meas::dbm).

set root [pwd]
source [file join $root benches lib measure.tcl]
source [file join $root model fitlib.tcl]

namespace eval mfit {
    variable f0    2.44e9
    variable T     2.0          ;# the transformer's k n (benches/passives.spice: 0.8 x 2.5)
    # the DC sweep: u (antiphase) in steps of du, drain in steps of dw, common shift c
    variable urange 0.020
    variable nu     10
    variable wrange 0.100
    variable nw     10
    variable cvals  {-0.020 -0.010 0.0 0.010 0.020}
    # two-tone levels, dBm available per tone; the first is the row's
    variable levels {-40 -30}
    variable f1 2.43e9
    variable f2 2.45e9
    # the rf bench's codes
    variable code 3
    variable trim 8
}

proc mfit::die {msg} { puts "model: [string map {= :} $msg]"; exit 1 }
proc mfit::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { die "$name is not set (run by signoff)" }
    return $::env($name)
}

# run one deck in the run folder; its log must show no error and the files it writes must be there
proc mfit::spice {deck files} {
    variable dir
    foreach f $files { file delete -force [file join $dir $f] }
    set log [file rootname $deck].log
    set rc [catch {exec ngspice -b $deck >& $log} msg]
    set fh [open $log r]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|\merror:|singular matrix|timestep too small|no convergence} $line]} {
            die "$deck: $line"
        }
    }
    if {$rc} { die "$deck: ngspice failed ($msg)" }
    foreach f $files {
        if {![file exists [file join $dir $f]]} { die "$deck wrote no $f" }
    }
}

proc mfit::write {name text} {
    variable dir
    set fh [open [file join $dir $name] w]; puts -nonewline $fh $text; close $fh
}

# the rails, tuning code, trim code and EN as every deck has them (benches/drive.spice: rails held, EN tied to
# VDDB), at the corner's rails
proc mfit::drive {vdd vcore} {
    variable code; variable trim
    global root
    return ".include [file join $root benches drive.spice]\n.param vdd=$vdd vcore=$vcore code=$code trim=$trim\n"
}

# the chip's wiring between its cells (netlist/thaboost_ic.spice: capacitors from a pin or bias line to VSS), for
# the nets in map (the chip's net name -> the deck's node), as deck lines; the input pin RFIN must have one
proc mfit::wiring {map} {
    global root
    set fh [open [file join $root netlist thaboost_ic.spice] r]; set text [read $fh]; close $fh
    set out {}; set in 0; set seen {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt thaboost_ic_wired } $line]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0 }
        if {$in && [regexp -nocase {^(c\S*)\s+(\S+)\s+VSS\s+(\S+)\s*$} $line -> name net val] && [dict exists $map $net]} {
            lappend out "$name [dict get $map $net] 0 $val"
            lappend seen $net
        }
    }
    if {[dict exists $map RFIN] && "RFIN" ni $seen} { die "netlist/thaboost_ic.spice: no capacitor from RFIN to VSS in thaboost_ic_wired" }
    join $out \n
}

proc mfit::spiceinit {} {
    global env
    set pdk [file join [env PDK_ROOT] ihp-sg13g2]
    set fh [open [file join $pdk libs.tech ngspice .spiceinit] r]; set text [read $fh]; close $fh
    set text [string map [list {$PDK_ROOT/$PDK} $pdk {$PDK_ROOT/ihp-sg13g2} $pdk] $text]
    write .spiceinit "$text\nset num_threads=1\n"
}

proc mfit::main {} {
    variable dir; variable f0; variable T; variable levels; variable f1; variable f2
    global root
    set dir [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set vdd [env SIGNOFF_VDD]
    set vcore [env SIGNOFF_VCORE]
    set osdi [file join $root build model thaboost_lna.osdi]
    if {![file exists $osdi]} { die "$osdi is missing: run make model" }
    set passives [file join $root benches passives.spice]
    cd $dir
    spiceinit
    set common ".include $header\n.include $netlist\n.include $passives\n"
    set rails [drive $vdd $vcore]

    # ---- 1. the whole LNA on the transistors
    write tr.spice "thaboost model fit 1: the LNA on the transistors at the rf bench's conditions
$common.include [file join $root netlist thaboost.spice]
xdut RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN 0 thaboost
xmix OUT 0 mixer
$rails
vs EMF 0 dc 0 ac 1
rs EMF RFIN 50
.control
set wr_singlescale
set wr_vecnames
op
let icore = -i(vvddc)
let ibias = -i(vvddb)
let vg = v(xdut.xic.g)
let vs = v(xdut.s)
let vd = v(out)
let vc = v(vddc)
echo \"icore \$&icore\" > tr_op.txt
echo \"ibias \$&ibias\" >> tr_op.txt
echo \"vg \$&vg\" >> tr_op.txt
echo \"vs \$&vs\" >> tr_op.txt
echo \"vd \$&vd\" >> tr_op.txt
echo \"vc \$&vc\" >> tr_op.txt
ac lin 9 2.40e9 2.48e9
wrdata tr_ac.txt v(out) v(rfin) i(vs)
.endc
.end
"
    spice tr.spice {tr_op.txt tr_ac.txt}
    set op [meas::keyval tr_op.txt {icore ibias vg vs vd vc}]
    dict with op {}
    if {$icore < 70e-6} { die "I(VDDC) is [format %.1f [expr {$icore*1e6}]] uA at the operating point: the bias is not alive" }
    lassign [ac_figs tr_ac.txt {v(out) v(rfin) i(vs)}] gtr str gband_tr

    # ---- 2. the core device in place: DC sweep, and its admittance matrix at 2.44 GHz at the bias
    variable urange; variable nu; variable wrange; variable nw; variable cvals
    set du [expr {2.0*$urange/$nu}]; set dw [expr {2.0*$wrange/$nw}]
    set ctl ""
    set k 0
    foreach c $cvals {
        append ctl "alter vc dc = $c\ndc vu [expr {-$urange}] $urange $du vw [expr {-$wrange}] $wrange $dw\nwrdata dc_$k.txt v(g) v(s) v(d) i(vda)\n"
        incr k
    }
    append ctl "alter vc dc = 0\n"
    foreach k {g s d v c} {
        foreach j {g s d v c} { append ctl "alter @v${j}a\[acmag\] = [expr {$j eq $k ? 1 : 0}]\n" }
        append ctl "ac lin 1 $f0 $f0\nwrdata core_$k.txt i(vga) i(vsa) i(vda) i(vva) i(vca)\n"
    }
    write core.spice "thaboost model fit 2: M1 in place (lna_core with its bias block), gate and source in antiphase (ratio T = $T), bulk at VSS
$common
xbias VDDB 0 NR PB NN VG EN T3 T2 T1 T0 cgm_bias
xcore D G S VG VDDCP VDDB NR PB NN B2 B1 B0 0 lna_core
[wiring {VG VG NR NR PB PB NN NN}]
$rails
vu u 0 dc 0
vw w 0 dc 0
vc c 0 dc 0
bg g1 0 v = $vg + v(u) + v(c)
bs s1 0 v = $vs - $T*v(u) + v(c)
bd d1 0 v = $vd + v(w)
* the small-signal drive of each node, in series with its bias (+ at the core's node)
vga G g1 dc 0 ac 0
vsa S s1 dc 0 ac 0
vda D d1 dc 0 ac 0
* the bias line VG: free at DC (the replica loop holds it), held at AC through 1 F and driven by vva
vva VG v1 dc 0 ac 0
cva v1 0 1
* the core's VDDC pin, held at its voltage in the LNA and driven by vca; the model's deck puts the supply lead
* outside the model, so drive.spice's lead (its pin end VDDC) is left open here
vca VDDCP 0 dc $vc ac 0
* 1 Tohm from every node to ground (rshunt; 1 pA at 1 V, nothing against the uA and the fitted admittances):
* with cgm_bias extracted, ngspice found no operating point for this deck at slow (gmin stepping, source stepping
* and the transient start all failed at the first sweep point, 'trouble with node xbias.enb'; doc/failures.md
* item 69), as M1's RF card does elsewhere (item 64); with it, every corner converges
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
$ctl.endc
.end
"
    set files {}
    for {set i 0} {$i < [llength $cvals]} {incr i} { lappend files dc_$i.txt }
    spice core.spice [concat $files {core_g.txt core_s.txt core_d.txt core_v.txt core_c.txt}]
    set vgs0 [expr {$vg - $vs}]; set vds0 [expr {$vd - $vs}]; set vsb0 $vs
    set X {}; set Y {}; set Z {}; set I {}
    foreach f $files {
        set t [meas::table $f {v-sweep v(g) v(s) v(d) i(vda)} [expr {($nu+1)*($nw+1)}]]
        foreach g [dict get $t 1] s [dict get $t 2] d [dict get $t 3] i [dict get $t 4] {
            lappend X [expr {$g - $s - $vgs0}]; lappend Y [expr {$d - $s - $vds0}]; lappend Z [expr {$s - $vsb0}]
            # the current into the core's drain is minus the branch current of vda
            lappend I [expr {-$i}]
        }
    }
    if {[catch {fit::poly_fit $X $Y $Z $I} pf]} { die "fit: $pf" }
    set coef [dict get $pf coef]
    set id0 [lindex $coef 0]
    if {$id0 <= 0} { die "fit: drain current at the bias is $id0 A" }
    set residual [expr {100.0*[dict get $pf rms]/$id0}]
    lassign [lrange $coef 1 3] gx gy gz
    # the core's admittances at G, S, D, VG and VDDC: the current into the core at node a is minus vXa's branch
    # current
    set ym [dict create]
    foreach a {P G S D V C} { foreach b {P G S D V C} { dict set ym $a,$b {0.0 0.0} } }
    foreach k {g s d v c} K {G S D V C} {
        set t [meas::table core_$k.txt {frequency i(vga) i(vga) i(vsa) i(vsa) i(vda) i(vda) i(vva) i(vva) i(vca) i(vca)} 1]
        foreach a {G S D V C} c {1 3 5 7 9} {
            dict set ym $a,$K [list [expr {-[lindex [dict get $t $c] 0]}] [expr {-[lindex [dict get $t [expr {$c+1}]] 0]}]]
        }
    }

    # ---- 3. the gate feed alone (C_C, C_M, R_G) at 2.44 GHz at its pins RFIN, G and VG, with the chip's straps
    # on RFIN and G (netlist/thaboost_ic.spice)
    set ctl ""
    foreach k {p g v} {
        foreach j {p g v} { append ctl "alter @v${j}p\[acmag\] = [expr {$j eq $k ? 1 : 0}]\n" }
        append ctl "ac lin 1 $f0 $f0\nwrdata feed_$k.txt i(vpp) i(vgp) i(vvp)\n"
    }
    write feed.spice "thaboost model fit 3: the gate feed alone at 2.44 GHz, and the chip's straps on RFIN and G
$common
xfeed P G VG 0 gate_feed
[wiring {RFIN P G G}]
vvp VG 0 dc $vg ac 0
vpp P 0 dc 0 ac 0
vgp G 0 dc $vg ac 0
.control
set wr_singlescale
set wr_vecnames
$ctl.endc
.end
"
    spice feed.spice {feed_p.txt feed_g.txt feed_v.txt}
    foreach k {p g v} K {P G V} {
        set t [meas::table feed_$k.txt {frequency i(vpp) i(vpp) i(vgp) i(vgp) i(vvp) i(vvp)} 1]
        foreach a {P G V} c {1 3 5} {
            set old [dict get $ym $a,$K]
            dict set ym $a,$K [list [expr {[lindex $old 0] - [lindex [dict get $t $c] 0]}] \
                                    [expr {[lindex $old 1] - [lindex [dict get $t [expr {$c+1}]] 0]}]]
        }
    }
    if {[catch {fit::network $ym $f0 $gx $gy $gz} net]} { die "fit: $net" }

    # ---- 4. the model
    set par [list vg0 $vg vgs0 $vgs0 vds0 $vds0 vsb0 $vsb0 vddc0 $vc ivddc [expr {$icore - $id0}] ivddb $ibias]
    foreach n [dict get $pf names] c $coef { lappend par $n $c }
    dict for {k v} $net { if {$k ni {asym_p asym_v asym_c cpl_c}} { lappend par $k $v } }
    set model ".model lna thaboost_lna"
    foreach {k v} $par { append model " $k=[format %.10g $v]" }
    write model_params.spice "* the fitted model at corner [env SIGNOFF_CORNER] (model/fit.tcl)\n$model\n"
    # the first model on drive.spice's rails and supply leads, as the transistors; the second (the other tone
    # level) on a VDDC of its own, through a lead of drive.spice's values, so that the two share no lead
    set inst ""
    set n 0
    foreach p $levels {
        incr n
        # EMF peak of each tone for p dBm available from 50 ohm: 2 sqrt(2 x 50 ohm x P)
        set a [expr {2.0*sqrt(100.0*10**(($p-30.0)/10.0))}]
        set ac [expr {$n == 1 ? "ac 1" : ""}]
        if {$n == 1} {
            append inst "nm$n RFIN$n OUT$n VDDC VDDB 0 lna\n"
        } else {
            append inst "nm$n RFIN$n OUT$n VDDC$n VDDB 0 lna\nvvddc$n VDDC_BRD$n 0 dc {vcore}\n"
            append inst "llead_c$n VDDC_BRD$n VDDC_W$n {llead}\nrlead_c$n VDDC_W$n VDDC$n {rlead}\n"
        }
        append inst "xmix$n OUT$n 0 mixer\n"
        append inst "vt${n}a EMF$n e$n dc 0 $ac sin(0 $a $f1)\nvt${n}b e$n 0 dc 0 sin(0 $a $f2)\nrs$n EMF$n RFIN$n 50\n"
    }
    write m.spice "thaboost model fit 4: the Verilog-A model with the fitted parameters
.include $passives
.include model_params.spice
$rails$inst* trapezoidal integration: gear's numerical damping lowers a resonator's gain and adds intermodulation
.option method=trap
.control
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
op
let icore = -i(vvddc)
echo \"icore \$&icore\" > m_op.txt
ac lin 9 2.40e9 2.48e9
wrdata m_ac.txt v(out1) v(rfin1) i(vt1a)
tran 12.5p 130n 30n 12.5p
linearize v(out1) v(out2)
wrdata m_tran.txt v(out1) v(out2)
.endc
.end
"
    spice m.spice {m_op.txt m_ac.txt m_tran.txt}
    set mop [meas::keyval m_op.txt {icore}]
    lassign [ac_figs m_ac.txt {v(out1) v(rfin1) i(vt1a)}] gm_ sm gband_m
    set band 0.0
    foreach a $gband_tr b $gband_m {
        if {abs($a - $b) > $band} { set band [expr {abs($a - $b)}] }
    }
    # two tones: the amplitudes at f1, f2, 2f1-f2, 2f2-f1 over the 100 ns window on the uniform grid
    set t [meas::table m_tran.txt {time v(out1) v(out2)} 1000]
    set time [dict get $t 0]
    set figs {}
    set n 0
    foreach p $levels {
        incr n
        set amp [meas::tones $time [dict get $t $n] [list $f1 $f2 [expr {2*$f1 - $f2}] [expr {2*$f2 - $f1}]] 30e-9 130e-9]
        lassign $amp a1 a2 alo ahi
        dict set figs $p iip3 [dict get [meas::iip3 $p $a1 $a2 $alo $ahi] iip3_dbm]
        dict set figs $p pim3 [meas::dbm [expr {max($alo, $ahi)}]]
        dict set figs $p amp $amp
    }
    meas::emit gain_err_db [expr {abs($gm_ - $gtr)}]
    lassign $levels p1 p2
    meas::emit iip3_dbm [dict get $figs $p1 iip3]
    meas::emit gain_db $gm_
    meas::emit s11_db $sm
    meas::emit gain_tr_db $gtr
    meas::emit s11_tr_db $str
    meas::emit gain_err_band_db $band
    meas::emit residual_pct $residual
    meas::emit id_ua [expr {$id0*1e6}]
    # M1's small-signal figures from the fit: gm = dI/dvgs, gmb = dI/dvbs = -dI/dvsb, gds = dI/dvds
    meas::emit gm_fit_ms [expr {$gx*1e3}]
    meas::emit gmb_fit_ms [expr {-$gz*1e3}]
    meas::emit gds_fit_ms [expr {$gy*1e3}]
    meas::emit rg_kohm [expr {[dict get $net rg]*1e-3}]
    meas::emit gvg_us [expr {[dict get $net gvg]*1e6}]
    meas::emit cvg_ff [expr {[dict get $net cvg]*1e15}]
    meas::emit asym_v_us [expr {[dict get $net asym_v]*1e6}]
    meas::emit cdec_pf [expr {[dict get $net cdec]*1e12}]
    meas::emit gdec_ms [expr {[dict get $net gdec]*1e3}]
    meas::emit asym_c_us [expr {[dict get $net asym_c]*1e6}]
    meas::emit cpl_c_us [expr {[dict get $net cpl_c]*1e6}]
    meas::emit icore_model_ua [expr {[dict get $mop icore]*1e6}]
    meas::emit icore_tr_ua [expr {$icore*1e6}]
    meas::emit iip3_m30_dbm [dict get $figs $p2 iip3]
    meas::emit im3_slope [meas::im3_slope $p1 [dict get $figs $p1 pim3] $p2 [dict get $figs $p2 pim3]]
    foreach p $levels {
        set L m[expr {abs($p)}]
        lassign [dict get $figs $p amp] a1 a2 alo ahi
        meas::emit pfund_${L}_dbm [meas::dbm $a1]
        meas::emit pim3lo_${L}_dbm [meas::dbm $alo]
        meas::emit pim3hi_${L}_dbm [meas::dbm $ahi]
    }
}

# gain (dB) and S11 (dB) at 2.44 GHz, and the gain at each point of the sweep, from an .ac file (vout vin isrc)
proc mfit::ac_figs {file names} {
    variable f0
    set cols [list frequency]
    foreach n $names { lappend cols $n $n }
    set c [meas::table $file $cols 9]
    set f [dict get $c 0]
    set vo [meas::cat $f [dict get $c 1] [dict get $c 2] $f0]
    set vi [meas::cat $f [dict get $c 3] [dict get $c 4] $f0]
    set is [meas::cat $f [dict get $c 5] [dict get $c 6] $f0]
    set iin [list [expr {-[lindex $is 0]}] [expr {-[lindex $is 1]}]]
    set g [expr {20.0*log10([meas::cabs [meas::cdiv $vo $vi]])}]
    set s [meas::s11_db $vi $iin]
    set gl {}
    foreach a [dict get $c 1] b [dict get $c 2] p [dict get $c 3] q [dict get $c 4] {
        lappend gl [expr {20.0*log10([meas::cabs [meas::cdiv [list $a $b] [list $p $q]]])}]
    }
    list $g $s $gl
}

if {[catch {mfit::main} msg opts]} {
    if {[dict get $opts -code] == 1} { puts "model: [string map {= :} $msg]"; exit 1 }
}
