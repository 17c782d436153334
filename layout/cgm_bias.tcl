# cgm_bias: the drawn bias block
# Run by `make layout` from build/layout/cgm_bias: magic -dnull -noconsole -rcfile ..ihp-sg13g2.magicrc ../../../layout/cgm_bias.tcl

# Floor plan, bottom to top
#   VSS strap    substrate tap with Metal1-5 along the bottom edge, one side of a p+ ring around the cell
#   code lines   EN T3 T2 T1 T0 on Metal3, out to their pads at the right edge
#   switch row   MRS and the seven trim switches (80u/0.13u ng 8 each), one bar's pitch apart; R_B's nodes
#                run across them as Metal3 bands
#   R_B          rppd bars, W 4u, side by side in one direction, bottoms aligned, a dummy at each end; each
#                bar end comes down on Metal4 to its node's band
#   small block  above the short bars: the start-up, EN's inverter and the power-down devices, nMOS row,
#                a channel of Metal3 bands, pMOS row in one n-well
# Vertical wires: Metal2 from gates, Metal4 from source/drain stripes and bar ends; bands on Metal3.
# NR PB NN VG VDDB: pads on the left edge (Metal3 + Metal4); EN T3..T0: pads at the right edge; VSS: the strap.

# ---------------------------------------------------------------------------------------------------
# Parameters (um)
set RW     4.0    ;# rppd bar width, every segment and dummy
set RP     5.0    ;# bar pitch: 1u between bars keeps SalBlock 0.6u and EXTBlock 0.64u apart (Sal.b, EXTB.b/c)
set SWW    10.0   ;# trim switch finger width: W 80u as ng 8
set SWL    0.13   ;# trim switch length
set PADW   1.2    ;# port pads: 1.2u x 1.2u on Metal3 and Metal4
set XPAD   0.0    ;# left pads' left edge
set XRISE  1.8    ;# EN's riser (Metal4) from its code line up to the small block
set XRING  2.8    ;# the p+ ring's left side
set X0B    6.4    ;# centre of the first bar (the left dummy)
set YLINE  1.8    ;# the lowest code line
set LINEP  1.4    ;# code line pitch (lines 1.0u tall, so that each pad at the right edge is 1u tall)
set YSW    8.9    ;# the switch row's lower outline
set BANDP  0.93   ;# switch-row band pitch (bands 0.5u tall)
set Y0B    20.9   ;# bottom of every bar's resistive body

# R_B's segments (rb_trim.sch), left to right: name, length, top node, bottom node. RBT (94.19u) is three
# equal bars of 31.395u in series (joined top to top and bottom to bottom by Metal1/Metal2 jumpers), so that
# it stands beside R3 at nearly its length; the short segments sit together left of R3, longest first.
set BARS {
    {DL   14.235 VSS VSS}
    {RA2  14.235 NE  NF}
    {RA1  6.87   NF  NG}
    {RB2  4.125  NB  NC}
    {RA0  3.35   NG  VSS}
    {RB1  2.0    NC  ND}
    {RB0  0.845  ND  NE}
    {R3   28.785 NA  NB}
    {RBTa 31.395 NRB n1}
    {RBTb 31.395 n2  n1}
    {RBTc 31.395 n2  NA}
    {DR   31.395 VSS VSS}
}
# the switches, under bars 0..7: name, stripe nets (even, odd), gate
set SWITCHES {
    {MRS NR  NRB EN}
    {M3  NA  NE  T3}
    {MB2 NB  NC  T2}
    {MB1 NC  ND  T1}
    {MB0 ND  NE  T0}
    {MA2 NE  NF  T2}
    {MA1 NF  NG  T1}
    {MA0 NG  VSS T0}
}
set SWBANDS {NR NRB NA NB NC ND NE NF NG VSS}
set LINES   {EN T3 T2 T1 T0}

set ::cnt 0
set ::segs {}
proc g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc R {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

# Place a generated device with its outline's lower left corner at (x, y); check its size (w h), which the
# offsets used below were read against (the generator's cell, read from its GDS)
proc put {gen params x y {w ""} {h ""}} {
    incr ::cnt
    set name "I$::cnt"
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    move to [g $x] [g $y]
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    if {$w ne "" && (abs($bx1 - $bx0 - $w) > 0.011 || abs($by1 - $by0 - $h) > 0.011)} {
        error "$gen [dict get $params w]/[dict get $params l]: outline [expr {$bx1-$bx0}] x [expr {$by1-$by0}], not $w x $h"
    }
    return [list $bx0 $by0 $bx1 $by1]
}

proc mos {type w l nf args} {
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {k v} $args { dict set p $k $v }
    return $p
}

# A via stack at (x, y) from Metal n0 up to Metal4: 0.2u x 0.28u cuts, 0.3u x 0.5u pads above Metal n0
proc stack {x y n0} {
    for {set n $n0} {$n < 4} {incr n} {
        if {$n > $n0} { R m$n [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
        R via$n [expr {$x - 0.1}] [expr {$y - 0.14}] [expr {$x + 0.1}] [expr {$y + 0.14}]
    }
    if {$n0 == 1} { R m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
    R m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# p+ (VSS) or n+ (VDDB) tap with Metal1
proc tap {kind x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint [expr {$kind eq "p" ? "psc" : "nsc"}]
    box grow c 0.07um
    paint [expr {$kind eq "p" ? "psd" : "nsd"}]
    R m1 $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------------------------------------------
# Bands: horizontal Metal3 lines, one per net of a channel. A pin comes to its band on a vertical line:
# Metal2 (landing on Via2) or Metal4 (Via3), from (x, y); the band is drawn over its pins' x range.
proc band {ch net y0 y1} {
    set ::band($ch,$net) [list $y0 $y1]
    set ::bx0($ch,$net) 1e9
    set ::bx1($ch,$net) -1e9
}
proc bandx {ch net x} {
    if {$x < $::bx0($ch,$net)} { set ::bx0($ch,$net) $x }
    if {$x > $::bx1($ch,$net)} { set ::bx1($ch,$net) $x }
}
proc drop {ch net layer x y} {
    if {![info exists ::band($ch,$net)]} { error "no band $net in channel $ch" }
    lassign $::band($ch,$net) b0 b1
    set ya [expr {min($y, $b0)}]
    set yb [expr {max($y, $b1)}]
    R $layer [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
    lappend ::segs [list $layer $net [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb]
    set v [expr {$layer eq "m2" ? "via2" : "via3"}]
    R $v [expr {$x - 0.1}] [expr {$b0 + 0.1}] [expr {$x + 0.1}] [expr {$b1 - 0.1}]
    bandx $ch $net $x
}
proc bands_draw {ch} {
    foreach key [array names ::band $ch,*] {
        set net [lindex [split $key ,] 1]
        if {$::bx1($key) < $::bx0($key)} { error "band $net of channel $ch has no pin" }
        lassign $::band($key) y0 y1
        R m3 [expr {$::bx0($key) - 0.3}] $y0 [expr {$::bx1($key) + 0.3}] $y1
    }
}
# vertical lines of different nets on one layer must keep 0.25u apart where they overlap in y
proc check_segs {} {
    set n [llength $::segs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::segs $i] la na ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::segs $j] lb nb bx0 by0 bx1 by1
            if {$la ne $lb || $na eq $nb} continue
            if {$ax0 < $bx1 + 0.25 && $bx0 < $ax1 + 0.25 && $ay0 < $by1 + 0.25 && $by0 < $ay1 + 0.25} {
                error "$la lines of $na and $nb collide near x [g $ax0], y [g $ay0]..[g $ay1] / [g $by0]..[g $by1]"
            }
        }
    }
}

# A port pad at the left edge on Metal3 and Metal4 (Via3 between), centred on band net of channel ch, the
# band drawn out to it
proc left_pad {ch net} {
    lassign $::band($ch,$net) b0 b1
    set yc [expr {($b0 + $b1)/2.0}]
    set p0 [expr {$yc - $::PADW/2.0}]; set p1 [expr {$yc + $::PADW/2.0}]
    set x1 [expr {$::XPAD + $::PADW}]
    R m3 $::XPAD $p0 $x1 $p1
    R via3 [expr {$::XPAD + 0.2}] [expr {$p0 + 0.2}] [expr {$x1 - 0.2}] [expr {$p1 - 0.2}]
    R m4 $::XPAD $p0 $x1 $p1
    bandx $ch $net [expr {$::XPAD + 0.3}]
    port_label $net m4 $::XPAD $p0 $x1 $p1
}

proc port_label {net layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $net c $layer
    port make
    lappend ::ports [list $net $layer [g $x0] [g $y0] [g $x1] [g $y1]]
}

# ---------------------------------------------------------------------------------------------------
cellname rename (UNNAMED) cgm_bias
set ::ports {}
set nbars [llength $BARS]
set XL [expr {$X0B + ($nbars - 1)*$RP}]        ;# centre of the last bar
set XRR [expr {$XL + $RW/2.0 + 1.0}]           ;# the ring's right side (inner edge)
set XEND [expr {$XRR + 0.4 + 0.8 + $PADW}]      ;# right edge: code pads beyond the ring

# code lines: EN lowest (its riser at the left), each 1u tall, out to a pad at the right edge
set k 0
foreach n $LINES {
    set y0 [expr {$YLINE + $k*$LINEP}]
    band L $n $y0 [expr {$y0 + 1.0}]
    bandx L $n [expr {$XEND - 0.3}]
    set px0 [expr {$XEND - $PADW}]
    R m4 $px0 $y0 $XEND [expr {$y0 + 1.0}]
    R via3 [expr {$px0 + 0.2}] [expr {$y0 + 0.2}] [expr {$XEND - 0.2}] [expr {$y0 + 0.8}]
    port_label $n m4 $px0 $y0 $XEND [expr {$y0 + 1.0}]
    incr k
}

# ---------------------------------------------------------------------------------------------------
# Switch row: each switch 80u/0.13u as 8 fingers of 10u, gates contacted below (joined by the generator),
# stripe j on the first net for even j and the second for odd j. The bands of R_B's nodes run over the
# stripes (Via2 onto each stripe's own band); the gate comes down on Metal2 to its code line.
set k 0
foreach n $SWBANDS {
    set y0 [expr {$YSW + 0.7 + $k*$BANDP}]
    band S $n $y0 [expr {$y0 + 0.5}]
    incr k
}
set sp [mos nmos $SWW $SWL 8 topc 0 conn_gates 1]
set k 0
foreach s $SWITCHES {
    lassign $s name ne no gn
    set xc [expr {$X0B + $k*$RP}]
    set x0 [expr {$xc - 2.19}]
    put sg13_lv_nmos $sp $x0 $YSW 4.38 10.55
    # stripes: Metal2 from the generator, rel. y 0.505..10.235, x 0.15 + 0.51 j
    for {set j 0} {$j <= 8} {incr j} {
        set xs [expr {$x0 + 0.15 + 0.51*$j}]
        set n [expr {$j % 2 == 0 ? $ne : $no}]
        lassign $::band(S,$n) b0 b1
        R via2 [expr {$xs - 0.1}] [expr {$b0 + 0.1}] [expr {$xs + 0.1}] [expr {$b1 - 0.1}]
        bandx S $n $xs
    }
    # gate: the pads (rel. y 0.005..0.295) under one Metal2 plate (no notches), down to the code line
    R m2 [expr {$x0 + 0.15}] [expr {$YSW + 0.005}] [expr {$x0 + 4.23}] [expr {$YSW + 0.295}]
    drop L $gn m2 $xc [expr {$YSW + 0.295}]
    incr k
}
set xswr [expr {$X0B + ($k - 1)*$RP + 2.19}]

# ---------------------------------------------------------------------------------------------------
# R_B: rppd bars, bar 0 (contact rows, CntB.h1); the generator's poly runs 0.43u beyond L at each end,
# its contact Metal2 from 0.0575u to 0.4275u beyond. Each end that is a node of the chain comes down on
# Metal4 to its band (top end right of the bar's centre, bottom end left of it); n1 and n2 are jumpers.
set rp [sg13g2::rppd_defaults]
dict set rp w $RW
dict set rp bar 0
dict set rp guard 0
set eb {}
set k 0
foreach b $BARS {
    lassign $b name L top bot
    set xc [expr {$X0B + $k*$RP}]
    dict set rp l $L
    put rppd $rp [expr {$xc - $RW/2.0}] [expr {$Y0B - 0.43}] $RW [expr {$L + 0.86}]
    set yte($k) [expr {$Y0B + $L + 0.2425}]
    set ybot($k) [expr {$Y0B - 0.2425}]
    # EXTBlock over the resistor's poly grown by 0.18u (the kit's PCell; 0.19u at the ends, whose poly the
    # generator puts on the 5 nm grid), written by a mask hint below
    foreach v [list [expr {$xc - $RW/2.0 - 0.18}] [expr {$Y0B - 0.62}] \
                    [expr {$xc + $RW/2.0 + 0.18}] [expr {$Y0B + $L + 0.62}]] {
        lappend eb [g $v]
    }
    foreach {end net dx yy} [list top $top 1.0 $yte($k) bot $bot -1.0 $ybot($k)] {
        if {$net eq "n1" || $net eq "n2"} continue
        stack [expr {$xc + $dx}] $yy 2
        drop S $net m4 [expr {$xc + $dx}] $yy
    }
    set barx($name) $xc
    set bark($name) $k
    incr k
}
# jumpers: RBTa-RBTb at the bottom (n1), RBTb-RBTc at the top (n2), over the contact rows
foreach {a b yy} [list RBTa RBTb $ybot($bark(RBTa)) RBTb RBTc $yte($bark(RBTb))] {
    R m1 [expr {$barx($a) - 1.98}] [expr {$yy - 0.145}] [expr {$barx($b) + 1.98}] [expr {$yy + 0.145}]
    R m2 [expr {$barx($a) - 1.93}] [expr {$yy - 0.185}] [expr {$barx($b) + 1.93}] [expr {$yy + 0.185}]
}
property MASKHINTS_EXTBLOCK [join $eb " "]
set ybars [expr {$Y0B + [lindex [lindex $BARS end] 1] + 0.61}]

# VSS band to the strap: Metal4 down between RBTa's and RBTb's drops
set xv [expr {($barx(RBTb) + $barx(RBTc))/2.0}]
lassign $::band(S,VSS) b0 b1
R via3 [expr {$xv - 0.1}] [expr {$b0 + 0.1}] [expr {$xv + 0.1}] [expr {$b1 - 0.1}]
R m4 [expr {$xv - 0.2}] 0.0 [expr {$xv + 0.2}] $b1
lappend ::segs [list m4 VSS [expr {$xv - 0.2}] 0.0 [expr {$xv + 0.2}] $b1]
bandx S VSS $xv

# ---------------------------------------------------------------------------------------------------
# Small block over the short bars (left of R3): p+ tap, nMOS row, channel, pMOS row, n+ tap, one n-well.
set ytall [expr {$Y0B + [lindex [lindex $BARS 0] 1] + 0.61}]
set xb0 [expr {$XRING + 1.4}]
set xb1 [expr {$barx(R3) - $RW/2.0 - 1.2}]
set yB0 [expr {$ytall + 0.8}]
tap p $XRING $yB0 $xb1 [expr {$yB0 + 0.4}]
set yN0 [expr {$yB0 + 1.5}]
# channel bands bottom to top; the port nets every other band, so that their pads keep 0.4u apart
set chb {VG VSS NN ENB PB EN VDDB Z}
set yC0 [expr {$yN0 + 0.85 + 0.7}]
set k 0
foreach n $chb {
    band B $n [expr {$yC0 + $k*0.8}] [expr {$yC0 + $k*0.8 + 0.4}]
    incr k
}
set yC1 [expr {$yC0 + [llength $chb]*0.8 - 0.4}]
set yP0 [expr {$yC1 + 0.8}]

# The tiny devices (W 0.15-0.3u) are drawn without the generator's gate contacts, whose Metal1 and Via1 sit
# under 0.18u from the source/drain contacts at these widths (M1.b, M2.b, V1.b): their poly runs on 0.55u past
# the diffusion to a contact of our own (gate_contact). Each row's entries: name, w, l, nf, outline w h,
# stripes' x (rel. to the outline's lower left), stripe nets, gate net, the outline's left x, then for the
# generator-contacted pMOS its stripes' top (rel.) and its gate pads' x ranges (rel., y 0.005..0.295).
proc gate_contact {x yc l dir} {
    # poly neck from the device's poly end (0.33u or less from the centre yc) to a 0.3u head, 0.7u off yc
    set yg [expr {$yc + $dir*0.7}]
    set hw [expr {max($l, 0.13)/2.0}]
    if {$hw > 0.15} { set hw 0.15 }
    R poly [expr {$x - $hw}] [expr {min($yc, $yg)}] [expr {$x + $hw}] [expr {max($yc, $yg)}]
    R poly [expr {$x - 0.15}] [expr {$yg - 0.15}] [expr {$x + 0.15}] [expr {$yg + 0.15}]
    R pc [expr {$x - 0.08}] [expr {$yg - 0.08}] [expr {$x + 0.08}] [expr {$yg + 0.08}]
    R m1 [expr {$x - 0.13}] [expr {$yg - 0.18}] [expr {$x + 0.13}] [expr {$yg + 0.18}]
    R via1 [expr {$x - 0.1}] [expr {$yg - 0.14}] [expr {$x + 0.1}] [expr {$yg + 0.14}]
    R m2 [expr {$x - 0.1}] [expr {$yg - 0.2}] [expr {$x + 0.1}] [expr {$yg + 0.2}]
    return $yg
}
# a tiny device's source/drain stripe at (xa, yc): Metal1 drawn 0.25u longer away from the gate (M1.d), Metal2
# out to a stack 0.65u off yc, Metal4 to the band
proc sd_tiny {net xa yc dir} {
    set ys [expr {$yc + $dir*0.65}]
    R m1 [expr {$xa - 0.15}] [expr {min($yc, $yc + $dir*0.355)}] [expr {$xa + 0.15}] [expr {max($yc, $yc + $dir*0.355)}]
    R m2 [expr {$xa - 0.1}] [expr {min($yc, $ys) - 0.2}] [expr {$xa + 0.1}] [expr {max($yc, $ys) + 0.2}]
    stack $xa $ys 2
    drop B $net m4 $xa $ys
    return $ys
}

# nMOS row, all tiny (gates contacted above)
set nrow {
    {MS2 0.15 20   1 20.74 0.51 {0.15 20.59} {Z VSS}   EN   4.6}
    {MI2 0.15 0.13 1 0.87  0.51 {0.15 0.72}  {ENB VSS} EN   26.6}
    {MND 0.3  0.13 1 0.81  0.66 {0.15 0.66}  {NN VSS}  ENB  28.6}
    {MVG 0.3  0.13 1 0.81  0.66 {0.15 0.66}  {VG VSS}  ENB  30.6}
}
foreach d $nrow {
    lassign $d name w l nf ow oh sx nets gn x
    put sg13_lv_nmos [mos nmos $w $l 1 topc 0 botc 0] $x $yN0 $ow $oh
    set yc [expr {$yN0 + $oh/2.0}]
    foreach xs $sx n $nets { sd_tiny $n [expr {$x + $xs}] $yc -1 }
    # the gate contact over the middle of the poly (MS2's 20u poly: left of its middle)
    set xg [expr {$x + $ow/2.0}]
    if {$name eq "MS2"} { set xg [expr {$x + 10.6}] }
    set yg [gate_contact $xg $yc $l 1]
    drop B $gn m2 $xg [expr {$yg - 0.2}]
}
# VSS: the tap under the nMOS row up to its band
set xt 32.0
stack $xt [expr {$yB0 + 0.2}] 1
drop B VSS m4 $xt [expr {$yB0 + 0.2}]

# pMOS row: MS1, MS3, MS4 and MPD with the generator's gate contacts below; MI1 and MZ tiny
set prow {
    {MS1 5   2   2 5.68 5.68 {0.46 2.84 5.22} {VDDB Z VDDB} PB 5.2  5.34  {{0.76 2.54} {3.14 4.92}}}
    {MS3 1   0.5 1 1.8  1.68 {0.46 1.34}      {VDDB NN}     Z  12.6 1.34  {{0.76 1.04}}}
    {MS4 0.5 0.5 1 1.8  1.18 {0.46 1.34}      {PB VSS}      Z  15.6 0.84  {{0.76 1.04}}}
    {MI1 0.3 0.3 1 1.6  0.92 {0.46 1.14}      {VDDB ENB}    EN 18.6}
    {MPD 1   0.3 1 1.6  1.68 {0.46 1.14}      {VDDB PB}     EN 21.6 1.235 {{0.7 0.9}}}
    {MZ  0.3 0.3 1 1.6  0.92 {0.46 1.14}      {VDDB Z}      EN 24.6}
}
set ptop $yP0
foreach d $prow {
    lassign $d name w l nf ow oh sx nets gn x sy gps
    if {$sy eq ""} {
        # tiny: no generator contacts
        put sg13_lv_pmos [mos pmos $w $l $nf topc 0 botc 0] $x $yP0 $ow $oh
        set yc [expr {$yP0 + $oh/2.0}]
        foreach xs $sx n $nets {
            set ys [sd_tiny $n [expr {$x + $xs}] $yc 1]
            if {$ys + 0.25 > $ptop} { set ptop [expr {$ys + 0.25}] }
        }
        set xg [expr {$x + $ow/2.0}]
        set yg [gate_contact $xg $yc $l -1]
        drop B $gn m2 $xg [expr {$yg + 0.2}]
        continue
    }
    put sg13_lv_pmos [mos pmos $w $l $nf topc 0] $x $yP0 $ow $oh
    foreach xs $sx n $nets {
        set xa [expr {$x + $xs}]
        set ys [expr {$yP0 + $sy + 0.45}]
        R m2 [expr {$xa - 0.1}] [expr {$yP0 + $sy - 0.1}] [expr {$xa + 0.1}] [expr {$ys + 0.2}]
        stack $xa $ys 2
        drop B $n m4 $xa $ys
        if {$ys + 0.25 > $ptop} { set ptop [expr {$ys + 0.25}] }
    }
    foreach gp $gps {
        lassign $gp g0 g1
        drop B $gn m2 [expr {$x + ($g0 + $g1)/2.0}] [expr {$yP0 + 0.1}]
    }
}
# n+ tap over the pMOS row, to VDDB's band; one n-well over the row and the tap
set yT0 [expr {$ptop + 0.6}]
tap n [expr {$xb0 + 0.7}] $yT0 [expr {$xb0 + 22.2}] [expr {$yT0 + 0.4}]
stack 11.2 [expr {$yT0 + 0.2}] 1
drop B VDDB m4 11.2 [expr {$yT0 + 0.2}]
R nwell [expr {$xb0 + 0.2}] [expr {$yP0 - 0.6}] [expr {$xb0 + 22.7}] [expr {$yT0 + 0.9}]
set yblock [expr {$yT0 + 0.9}]

# ---------------------------------------------------------------------------------------------------
# EN: its code line's riser at the left, up to the channel's EN band
lassign $::band(L,EN) l0 l1
lassign $::band(B,EN) c0 c1
R m4 $XRISE $l0 [expr {$XRISE + 0.4}] $c1
R via3 [expr {$XRISE + 0.1}] [expr {$l0 + 0.1}] [expr {$XRISE + 0.3}] [expr {$l1 - 0.1}]
R via3 [expr {$XRISE + 0.1}] [expr {$c0 + 0.1}] [expr {$XRISE + 0.3}] [expr {$c1 - 0.1}]
lappend ::segs [list m4 EN $XRISE $l0 [expr {$XRISE + 0.4}] $c1]
bandx L EN [expr {$XRISE + 0.2}]
bandx B EN [expr {$XRISE + 0.2}]

# left pads
left_pad S NR
foreach n {VG NN PB VDDB} { left_pad B $n }

check_segs
bands_draw L
bands_draw S
bands_draw B

# ---------------------------------------------------------------------------------------------------
# VSS: the strap along the bottom (p+ tap, Metal1 to Metal5) and the p+ ring (Metal1) around the cell
set ytop [expr {max($ybars, $yblock) + 1.2}]
set xr1 [expr {$XRR + 0.4}]
tap p $XRING 0.2 $xr1 1.0
foreach {n v} {1 via1 2 via2 3 via3 4 via4} {
    R m$n $XRING 0.0 $xr1 1.2
    R $v [expr {$XRING + 0.2}] 0.2 [expr {$xr1 - 0.2}] 1.0
}
R m5 0.0 0.0 $XEND 1.2
R m4 0.0 0.0 $XEND 1.2
tap p $XRING 0.2 [expr {$XRING + 0.4}] $ytop
tap p $XRR 0.2 $xr1 $ytop
tap p $XRING [expr {$ytop - 0.4}] $xr1 $ytop
port_label VSS m5 0.0 0.0 $XEND 1.2

select top cell
puts "cgm_bias bbox (um): [box values]"
foreach p $::ports { puts "port [join $p { }]" }
writeall force
gds write cgm_bias
quit -noprompt
