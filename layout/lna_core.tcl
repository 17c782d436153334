# lna_core: the drawn core, redrawn for wire resistance
# Run by `make layout` from build/layout/lna_core: magic -dnull -noconsole -rcfile ..ihp-sg13g2.magicrc ../../../layout/lna_core.tcl

# Layer use
#   Metal1/Metal2  inside the devices; Metal3 bands and straps along the rows; Metal4 trunks of the bias
#   nets and code lines at the right, where their ports are labelled
#   RF nets        M1's OUT and S collected at the device on stacked Metal3/4/5 bands, then TopMetal1 and
#                  TopMetal2 to their pads; G on stacked Metal2/3/4 straps to its pad
#   tank's loop    C_LF's and CDEC's bottom plates on one Metal5 plane (VSS), their top plates on TopMetal1
#                  and TopMetal2 (OUT, VDDC); OUT, VDDC and VSS labelled side by side where they meet

# ---------------------------------------------------------------------------------------------------
# Parameters (um)
set FW     5.0    ;# finger width of M1, MR, MC, MD, MNC1/2 and the pMOS mirror (5u fingers, as in the schematic)
set FWLOOP 10.0   ;# finger width of the loop pair MN1/MN2 (10u fingers, L 0.5u)
set SWW    2.5    ;# bank switch finger width: W 5u as ng 2 (shared centre drain)
set SWL    0.13   ;# bank switch length
set RDW    10.0   ;# RD (rppd, bar 0) width ...
set RDL    2.36   ;# ... and length: 10u x 2.36u, 68 ohm
set CAPU   3.3    ;# unit cap_cmim side (16.9 fF)
set CLFS   22.3  ;# fixed load cap C_LF side (the load tank at 2.44 GHz at tt, extracted, with the supply leads)
set DECU   25.0   ;# VDDC decap unit side, in an array of DECNX x DECNY (45.9 pF for 8 x 6)
set DECNX  8
set DECNY  6
set DECW   21.0   ;# code-line decoupling cap_cmim, width (x) ...
set DECL   15.9   ;# ... and length (y): 21u x 15.9u, 0.50 pF each
set UP     5.0    ;# bank unit pitch: 2.9u top-plate pads leave the 1.64u TopMetal1 spacing
set GAP    0.6    ;# gap between device outlines in a row
set TP     1.2    ;# trunk pitch (Metal4 0.8u wide)
set TW     0.8    ;# trunk width
set ROWSP  0.8    ;# clearance between a row's gate pads and the next row's tap strip

# strap and trunk registry: each strap runs from its x0 to its own net's trunk, where a via lands it
set ::straps {}
set ::xmax 0.0
set ::cnt 0

proc g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc R {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}
proc xmax {x} { if {$x > $::xmax} {set ::xmax $x} }
proc strap {net layer x0 y0 y1} { lappend ::straps [list $net $layer $x0 $y0 $y1] }

# Place a generated device with its outline centred at (xc, yc); returns the outline {x0 y0 x1 y1}.
proc place {gen params xc yc} {
    incr ::cnt
    set name "I$::cnt"
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set w [expr {$bx1 - $bx0}]
    set h [expr {$by1 - $by0}]
    move to [g [expr {$xc - $w/2.0}]] [g [expr {$yc - $h/2.0}]]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

proc mosparams {type w l nf} {
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    return $p
}

# A substrate (or n-well) tap strip: diffusion contact with Metal1, Via1, Metal2, Via2 and Metal3 stacked,
# so that the strip's Metal3 can run to the VSS (or VDDB) trunk.
proc tapstrip {kind x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    if {$kind eq "p"} {
        paint psc
        box grow c 0.07um
        paint psd
    } else {
        paint nsc
        box grow c 0.07um
        paint nsd
    }
    R m1 [expr {$x0-0.05}] $y0 [expr {$x1+0.05}] $y1
    R via1 [expr {$x0+0.1}] [expr {$y0+0.1}] [expr {$x1-0.1}] [expr {$y1-0.1}]
    R m2 $x0 $y0 $x1 $y1
    R via2 [expr {$x0+0.1}] [expr {$y0+0.1}] [expr {$x1-0.1}] [expr {$y1-0.1}]
    R m3 $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------------------------------------------
# One transistor row: devices of one width and length side by side, each with its own diffusion.
#   insts: list of {nf netEven netOdd gate}; stripe j of a device (j = 0..nf, left to right) is netEven
#          for even j and netOdd for odd j, so each finger has one of each. "DUMMY" marks a dummy:
#          its stripes and gate are joined on Metal2 and tied to the tap strip (VSS), so LVS drops it.
#   Each source/drain net of the row gets one Metal3 band across the stripes (Via2 on its own stripes);
#   gate nets use Metal3 straps over the gate pads: gtop above the row, gbot below.
#   A tap strip below the row: p (VSS) for nMOS, n (VDDB, in an n-well over the row) for pMOS.
# Returns the row's top y.
proc mos_row {type w l base insts gtop gbot tapnet {order {}} {split 0}} {
    set pitch [expr {$l + 0.38}]
    set yc [expr {$base + 1.6 + $w/2.0}]
    set tb0 [expr {$yc - $w/2.0 - 1.6}]
    set tb1 [expr {$tb0 + 0.4}]
    # bands, top to bottom: the nets of order first, then the others in the order they first appear
    set nets $order
    foreach inst $insts {
        lassign $inst nf ne no gn
        foreach n [list $ne $no] {
            if {$n ne "DUMMY" && [lsearch -exact $nets $n] < 0} { lappend nets $n }
        }
    }
    if {!$split} {
        # every stripe has Via1/Metal2 over its whole length; the bands share it
        set groups [list $nets [expr {$yc - $w/2.0 + 0.25}] [expr {$yc + $w/2.0 - 0.25}]]
    } else {
        # split: drain stripes (even) carry Via1/Metal2 on their upper 45 % only, source stripes (odd) on
        # their lower 45 %, so the Metal2 of neighbouring stripes never face each other (drain-source
        # coupling of M1 falls by a third); the even nets' bands lie in the upper part, the odd nets' below,
        # 0.1u inside the generator's anchored via regions.
        set cvw [expr {$w - 0.14 - ($l < 0.42 ? 0.22 : 0.01)}]
        set vhi [expr {($cvw - 0.2)/2.0}]
        set vlo [expr {$vhi - 0.45*$cvw}]
        set ev {}; set od {}
        foreach inst $insts {
            lassign $inst nf ne no gn
            if {$ne eq "DUMMY"} continue
            if {[lsearch -exact $od $ne] >= 0 || [lsearch -exact $ev $no] >= 0} { error "net on even and odd stripes" }
            if {[lsearch -exact $ev $ne] < 0} { lappend ev $ne }
            if {[lsearch -exact $od $no] < 0} { lappend od $no }
        }
        set ev [lsort -command [list netorder $nets] $ev]
        set od [lsort -command [list netorder $nets] $od]
        set groups [list $ev [expr {$yc + $vlo + 0.1}] [expr {$yc + $vhi - 0.1}] \
                         $od [expr {$yc - $vhi + 0.1}] [expr {$yc - $vlo - 0.1}]]
    }
    foreach {grp g0 g1} $groups {
        set nb [llength $grp]
        # bands 0.3u apart, or 0.8u where each band keeps 0.5u (less coupling between neighbouring nets)
        set bg 0.8
        if {$nb > 1 && ($g1 - $g0 - $bg*($nb-1))/$nb < 0.5} { set bg 0.3 }
        set bh [expr {($g1 - $g0 - $bg*($nb-1))/$nb}]
        set k 0
        foreach n $grp {
            set y1 [expr {$g1 - $k*($bh + $bg)}]
            set band($n) [list [expr {$y1 - $bh}] $y1]
            incr k
        }
    }
    set gt0 [expr {$yc + $w/2.0 + 0.075}]
    set gt1 [expr {$yc + $w/2.0 + 0.365}]
    set gb0 [expr {$yc - $w/2.0 - 0.365}]
    set gb1 [expr {$yc - $w/2.0 - 0.075}]
    # rows end at ::XR, next to the trunks: straps run along their row, not out to the trunks
    set rw [expr {-$::GAP}]
    foreach inst $insts {
        set rw [expr {$rw + [lindex $inst 0]*$pitch + ($type eq "pmos" ? 0.92 : 0.3) + $::GAP}]
    }
    set x0 [expr {$::XR - $rw}]
    # clear of C_LF's corner
    lassign $::keepout kx ky
    if {$x0 < $kx && $base < $ky} { error "row at x $x0, y $base runs into C_LF" }
    set x $x0
    array unset first
    foreach inst $insts {
        lassign $inst nf ne no gn
        # gate contacts only on the side whose strap the gate uses (a dummy has both); a lone pad
        # would be a Metal2 island under the minimum area (M2.d)
        set topc [expr {$ne eq "DUMMY" || $gn eq $gtop}]
        set botc [expr {$ne eq "DUMMY" || $gn eq $gbot}]
        set pp [mosparams $type $w $l $nf]
        dict set pp topc $topc
        dict set pp botc $botc
        if {$split} {
            dict set pp viadrn -45
            dict set pp viasrc +45
        }
        # below L 0.42u the pads of neighbouring fingers sit 0.15u apart (M1.b): the generator joins them
        if {$l < 0.42} { dict set pp conn_gates 1 }
        # the generator centres the outline: the device sits off centre by half the difference of
        # its two ends (gate pad 0.37u, bare poly 0.18u, or the pMOS n-well's 0.31u)
        set ebare [expr {$type eq "pmos" ? 0.31 : 0.18}]
        set et [expr {$topc ? 0.37 : $ebare}]
        set eb [expr {$botc ? 0.37 : $ebare}]
        set yoff [expr {($eb - $et)/2.0}]
        # place with the left outline at x
        set bb [place sg13_lv_$type $pp 0 [expr {$yc - $yoff}]]
        set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
        set bb [place_move $bb [expr {$x + $bw/2.0}] [expr {$yc - $yoff}]]
        set xc [expr {$x + $bw/2.0}]
        if {abs($bw - ($nf*$pitch + ($type eq "pmos" ? 0.92 : 0.3))) > 0.004} {
            error "device outline $bw wide, not the row's estimate"
        }
        set xs0 [expr {$xc - $nf*$pitch/2.0}]
        if {$ne eq "DUMMY"} {
            # dummy: stripes and gate pads under one Metal2 plate, down to the tap strip's Metal2
            R m2 [expr {$xs0 - 0.1}] $tb0 [expr {$xs0 + $nf*$pitch + 0.1}] $gt1
        } else {
            for {set j 0} {$j <= $nf} {incr j} {
                set n [expr {$j % 2 == 0 ? $ne : $no}]
                set xs [expr {$xs0 + $j*$pitch}]
                lassign $band($n) y0 y1
                R via2 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] $y1
                if {![info exists first($n)]} { set first($n) [expr {$xs - 0.3}] }
            }
            for {set i 0} {$i < $nf} {incr i} {
                set xf [expr {$xs0 + ($i + 0.5)*$pitch}]
                # Via2 on the pad, and the pad's Metal2 drawn 0.8u long away from the device (M2.d)
                if {$gn eq $gtop} {
                    R via2 [expr {$xf - 0.1}] [expr {$gt0 + 0.045}] [expr {$xf + 0.1}] [expr {$gt1 - 0.045}]
                    R m2 [expr {$xf - 0.1}] $gt0 [expr {$xf + 0.1}] [expr {$gt0 + 0.8}]
                } elseif {$gn eq $gbot} {
                    R via2 [expr {$xf - 0.1}] [expr {$gb0 + 0.045}] [expr {$xf + 0.1}] [expr {$gb1 - 0.045}]
                    R m2 [expr {$xf - 0.1}] [expr {$gb1 - 0.8}] [expr {$xf + 0.1}] $gb1
                } else {
                    error "gate net $gn of a device in a row with gates $gtop $gbot"
                }
                if {![info exists first(g$gn)]} { set first(g$gn) [expr {$xf - 0.3}] }
            }
        }
        set x [expr {$x + $bw + $::GAP}]
    }
    set xend [expr {$x - $::GAP}]
    xmax $xend
    foreach n $nets {
        lassign $band($n) y0 y1
        strap $n m3 $first($n) $y0 $y1
    }
    strap $gtop m3 $first(g$gtop) $gt0 $gt1
    if {$gbot ne ""} { strap $gbot m3 $first(g$gbot) $gb0 $gb1 }
    # tap strip under the whole row
    if {$type eq "nmos"} {
        tapstrip p $x0 $tb0 $xend $tb1
    } else {
        tapstrip n $x0 $tb0 $xend $tb1
        R nwell [expr {$x0 - 1.0}] [expr {$tb0 - 0.8}] [expr {$xend + 1.0}] [expr {$gt1 + 1.0}]
    }
    strap $tapnet m3 $x0 $tb0 $tb1
    return [expr {$gt0 + 0.85}]
}

# sort by the position in a reference list
proc netorder {ref a b} { expr {[lsearch -exact $ref $a] - [lsearch -exact $ref $b]} }

proc place_move {bb xc yc} {
    # move the cell last placed (I$::cnt) so that its outline is centred at (xc, yc)
    set name "I$::cnt"
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    move to [g [expr {$xc - ($bx1-$bx0)/2.0}]] [g [expr {$yc - ($by1-$by0)/2.0}]]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# ---------------------------------------------------------------------------------------------------
# A row of tune banks (each 7 units: bit i has 2^i unit caps and 2^i unit switches). Per unit, bottom to
# top: bit-line stub, switch (W 5u L 0.13u ng 2), Metal4 drop from the switch's centre drain, landing
# (Metal5 island, Via4, TopVia1), unit cap_cmim whose top plate (PLUS, node Xi) comes down on TopMetal1.
# Unit order in a bank: bits 2 1 2 0 2 1 2: the LSB in the middle, bit 1 and bit 2 symmetric about it
# (common centroid of each bit along the row). Units of one bit join on a Metal3 line Xi of their bank.
# The bottom plates (Metal5) of all units in the row join on one Metal5 strip: the tank node T.
#   banks: number of banks in the row, all on tank node tnet.  Returns the row's top y.
set ::order {2 1 2 0 2 1 2}
proc bank_row {by x0 banks tnet {tx0 ""} {vssx ""} {tv1 ""}} {
    set ys [expr {$by + 5.0}]
    set hsw [expr {$::SWW/2.0}]
    set pitch [expr {$::SWL + 0.38}]
    # lines below the switches: VSS tap strip, B0, B1, B2
    set bl(0) [list [expr {$by + 0.9}] [expr {$by + 1.3}]]
    set bl(1) [list [expr {$by + 1.7}] [expr {$by + 2.1}]]
    set bl(2) [list [expr {$by + 2.5}] [expr {$by + 2.9}]]
    # bank-local lines X1, X2 between switches and landings, 1.1u apart (at code 3 X1 is held and X2
    # floats: what couples X2 adds to the off bank's capacitance)
    set xl(1) [list [expr {$ys + 1.6}] [expr {$ys + 1.9}]]
    set xl(2) [list [expr {$ys + 3.0}] [expr {$ys + 3.3}]]
    set capy [expr {$ys + 6.0}]
    set capc [expr {$capy + 2.25}]
    set cp [sg13g2::cap_cmim_defaults]
    dict set cp w $::CAPU
    dict set cp l $::CAPU
    # switch: gate contacts below only, joined by the generator's Metal1/Metal2 (at L 0.13u two
    # separate pads sit 0.08u apart, under M1.b). Via1/Metal2 on the outer stripes (VSS) in their upper
    # 45 %, on the centre stripe (Xi) in its lower 45 %: the Metal2 of Xi faces no VSS stripe, which takes
    # 0.6 fF off each unit's off-state node (0.68 to 0.38 fF a side, Magic's extraction of one switch)
    set sp [mosparams nmos $::SWW $::SWL 2]
    dict set sp topc 0
    dict set sp conn_gates 1
    dict set sp viadrn -45
    dict set sp viasrc +45
    for {set b 0} {$b < $banks} {incr b} {
        set xlo(1) 1e9; set xhi(1) -1e9; set xlo(2) 1e9; set xhi(2) -1e9
        for {set k 0} {$k < 7} {incr k} {
            set bit [lindex $::order $k]
            set ux [expr {$x0 + ($b*7 + $k + 0.5)*$::UP}]
            # switch, centred under its cap
            place sg13_lv_nmos $sp $ux [expr {$ys - 0.095}]
            # gate: bottom pads joined, stub down to bit line Bi
            R m2 [expr {$ux - 0.355}] [expr {$ys - $hsw - 0.365}] [expr {$ux + 0.355}] [expr {$ys - $hsw - 0.075}]
            lassign $bl($bit) l0 l1
            R m2 [expr {$ux - 0.15}] [expr {$l0 - 0.05}] [expr {$ux + 0.15}] [expr {$ys - $hsw - 0.075}]
            R via2 [expr {$ux - 0.1}] [expr {$l0 + 0.05}] [expr {$ux + 0.1}] [expr {$l1 - 0.05}]
            # sources (outer stripes, upper part) to the VSS band, drain (centre stripe, lower part) to
            # the drop
            foreach s {-1 1} {
                set xs [expr {$ux + $s*$pitch}]
                R via2 [expr {$xs - 0.1}] [expr {$ys + 0.2}] [expr {$xs + 0.1}] [expr {$ys + 0.87}]
            }
            R via2 [expr {$ux - 0.1}] [expr {$ys - 0.87}] [expr {$ux + 0.1}] [expr {$ys - 0.2}]
            R m3 [expr {$ux - 0.3}] [expr {$ys - 0.92}] [expr {$ux + 0.3}] [expr {$ys - 0.15}]
            R via3 [expr {$ux - 0.2}] [expr {$ys - 0.82}] [expr {$ux + 0.2}] [expr {$ys - 0.25}]
            R m4 [expr {$ux - 0.3}] [expr {$ys - 0.92}] [expr {$ux + 0.3}] [expr {$ys + 4.2}]
            if {$bit > 0} {
                lassign $xl($bit) l0 l1
                R via3 [expr {$ux - 0.2}] [expr {$l0 + 0.05}] [expr {$ux + 0.2}] [expr {$l1 - 0.05}]
                if {$ux < $xlo($bit)} {set xlo($bit) $ux}
                if {$ux > $xhi($bit)} {set xhi($bit) $ux}
            }
            # landing: Metal5 island, Via4 from the drop, TopVia1 up to the top-plate lead
            R m5 [expr {$ux - 0.6}] [expr {$ys + 3.6}] [expr {$ux + 0.6}] [expr {$ys + 5.4}]
            R via4 [expr {$ux - 0.2}] [expr {$ys + 3.7}] [expr {$ux + 0.2}] [expr {$ys + 4.1}]
            R via5 [expr {$ux - 0.31}] [expr {$ys + 4.6}] [expr {$ux + 0.31}] [expr {$ys + 5.22}]
            R m6 [expr {$ux - 0.9}] [expr {$ys + 4.2}] [expr {$ux + 0.9}] $capc
            # unit cap: bottom plate T (Metal5), top plate Xi (TopMetal1)
            set bb [place cap_cmim $cp $ux $capc]
        }
        foreach bit {1 2} {
            lassign $xl($bit) l0 l1
            R m3 [expr {$xlo($bit) - 0.5}] $l0 [expr {$xhi($bit) + 0.5}] $l1
        }
    }
    set xend [expr {$x0 + $banks*7*$::UP}]
    xmax $xend
    set xs [expr {$x0 + 0.5*$::UP - 0.6}]
    tapstrip p $x0 $by $xend [expr {$by + 0.4}]
    strap VSS m3 $x0 $by [expr {$by + 0.4}]
    foreach bit {0 1 2} {
        lassign $bl($bit) l0 l1
        strap B$bit m3 [expr {$xs - 0.2}] $l0 $l1
    }
    strap VSS m3 [expr {$xs - 0.2}] [expr {$ys + 0.15}] [expr {$ys + 0.92}]
    # the switches' VSS return, Metal3 to Metal5: Metal4 between the drops, Via3 and Via4 arrays, one Metal5
    # strip along the row, drawn out to vssx (the decap's or C_LF's bottom plate, where the tank's loop closes)
    set n [expr {$banks*7}]
    for {set k 0} {$k < $n} {incr k} {
        set xa [expr {$x0 + ($k + 0.5)*$::UP + 0.55}]
        set xb [expr {$k == $n - 1 ? $xend - 0.2 : $x0 + ($k + 1.5)*$::UP - 0.55}]
        R m4 $xa [expr {$ys + 0.15}] $xb [expr {$ys + 0.92}]
        R via3 [expr {$xa + 0.1}] [expr {$ys + 0.25}] [expr {$xb - 0.1}] [expr {$ys + 0.82}]
        R via4 [expr {$xa + 0.1}] [expr {$ys + 0.25}] [expr {$xb - 0.1}] [expr {$ys + 0.82}]
    }
    if {$vssx eq ""} { set vssx $xs }
    R m5 $vssx [expr {$ys + 0.15}] $xend [expr {$ys + 0.92}]
    # the tank node: all bottom plates on one Metal5 strip, from tx0
    if {$tx0 eq ""} { set tx0 [expr {$x0 + 0.5*$::UP - 2.25}] }
    R m5 $tx0 $capy $xend [expr {$capy + 4.5}]
    # TopVia1 onto the column's TopMetal1 at the strip's left end (tv1: its x range), 1.17u and more from the MIMs
    if {$tv1 ne ""} {
        lassign $tv1 v0 v1
        R via5 $v0 [expr {$capy + 0.4}] $v1 [expr {$capy + 4.1}]
    }
    set ::outstrip [list $capy [expr {$capy + 4.5}]]
    return [expr {$capy + 4.5}]
}

# ---------------------------------------------------------------------------------------------------
# Code-line decoupling: one cap_cmim from each of B0, B1, B2 to VSS, side by side under the first load
# row, whose code lines run right above them (its tap strip between). Top plate (PLUS) on the code line,
# bottom plate (Metal5) on VSS: the bottom plate lies between the code line's plate and the substrate, so
# the code line sees no substrate coupling of its own. Per cap: the top plate comes up on TopMetal1 to a
# landing (Metal5 island, TopVia1, Via4; the bank unit's landing, mirrored in y), a Metal4 stub up across
# the tap strip to its code line (Via3); the bottom plate's Metal5 tab goes up to a Via4, Metal4 to the
# row's VSS tap strip (Via3). x0: left edge; by: the load row's base (its tap strip at by..by+0.4).
proc decaps {x0 by} {
    set cp [sg13g2::cap_cmim_defaults]
    dict set cp w $::DECW
    dict set cp l $::DECL
    set ow [expr {$::DECW + 1.2}]
    set oh [expr {$::DECL + 1.2}]
    # landing reference yr: island yr-5.4..yr-3.6, the cap outline's top at yr-6.0
    set yr [expr {$by + 3.0}]
    set yt [expr {$yr - 6.0}]
    set k 0
    foreach bit {0 1 2} {
        set xl [expr {$x0 + $k*($ow + 1.6)}]
        set xc [expr {$xl + $ow/2.0}]
        place cap_cmim $cp $xc [expr {$yt - $oh/2.0}]
        # top plate to the code line Bbit (the bank row's lines: B0 by+0.9..1.3, B1 +1.7..2.1, B2 +2.5..2.9)
        # the stub between two bank units (their gate stubs sit at the unit centres, 2.5u off)
        set ux [expr {5.0*round(($xl + 4.5)/5.0)}]
        set l0 [expr {$by + 0.9 + 0.8*$bit}]
        set l1 [expr {$l0 + 0.4}]
        R m6 [expr {$ux - 0.9}] [expr {$yt - $oh/2.0}] [expr {$ux + 0.9}] [expr {$yr - 4.2}]
        R m5 [expr {$ux - 0.6}] [expr {$yr - 5.4}] [expr {$ux + 0.6}] [expr {$yr - 3.6}]
        R via5 [expr {$ux - 0.31}] [expr {$yr - 5.22}] [expr {$ux + 0.31}] [expr {$yr - 4.6}]
        R via4 [expr {$ux - 0.2}] [expr {$yr - 4.1}] [expr {$ux + 0.2}] [expr {$yr - 3.7}]
        R m4 [expr {$ux - 0.3}] [expr {$yr - 4.2}] [expr {$ux + 0.3}] [expr {$l1 + 0.05}]
        R via3 [expr {$ux - 0.2}] [expr {$l0 + 0.05}] [expr {$ux + 0.2}] [expr {$l1 - 0.05}]
        # bottom plate to VSS: Metal5 tab out of the plate's top edge, Via4, Metal4 to the tap strip
        set tx [expr {$xl + $ow - 4.0}]
        R m5 $tx [expr {$yt - 1.0}] [expr {$tx + 2.0}] [expr {$by - 0.6}]
        R via4 [expr {$tx + 0.5}] [expr {$by - 1.6}] [expr {$tx + 1.5}] [expr {$by - 0.8}]
        R m4 $tx [expr {$by - 1.7}] [expr {$tx + 2.0}] [expr {$by + 0.4}]
        R via3 [expr {$tx + 0.2}] $by [expr {$tx + 1.8}] [expr {$by + 0.4}]
        incr k
    }
}

# ---------------------------------------------------------------------------------------------------
# RD: rppd W 5u L 2.36u (136 ohm), bar 0 (contact rows, CntB.h1), in its own lane: R1 (top) to SR, R2
# (bottom) and its substrate guard ring to VSS. The offsets below are the generator's, read from its cell
# (bar 0): poly heads 0.43u beyond L at each end, contact Metal2 from 0.055u to 0.425u beyond L/2, the guard
# ring's Metal1 from 0.91u to 1.07u beyond L/2 and 0.64u beyond W/2, the outline 0.74u / 1.17u beyond.
proc rd_row {base} {
    set hw [expr {$::RDW/2.0}]
    set hl [expr {$::RDL/2.0}]
    set p [sg13g2::rppd_defaults]
    dict set p w $::RDW
    dict set p l $::RDL
    dict set p bar 0
    set yc [expr {$base + $hl + 1.375}]
    set xc [expr {$::XR - $hw - 0.56}]
    lassign $::keepout kx ky
    if {$xc - $hw - 0.6 < $kx && $base < $ky} { error "RD runs into C_LF" }
    place rppd $p $xc $yc
    # Magic's GDS of an rppd lacks EXTBlock (111/0), without which the kit's rules see no resistor:
    # a mask hint on this cell (in um) writes it, over the resistor's poly grown by 0.18u (as the kit's PCell)
    set eb {}
    foreach v [list [expr {$xc - $hw - 0.18}] [expr {$yc - $hl - 0.61}] \
                    [expr {$xc + $hw + 0.18}] [expr {$yc + $hl + 0.61}]] {
        lappend eb [g $v]
    }
    property MASKHINTS_EXTBLOCK [join $eb " "]
    R via2 [expr {$xc - $hw + 0.2}] [expr {$yc + $hl + 0.1}] [expr {$xc + $hw - 0.2}] [expr {$yc + $hl + 0.38}]
    strap SR m3 [expr {$xc - $hw + 0.07}] [expr {$yc + $hl + 0.055}] [expr {$yc + $hl + 0.425}]
    R via2 [expr {$xc - $hw + 0.2}] [expr {$yc - $hl - 0.38}] [expr {$xc + $hw - 0.2}] [expr {$yc - $hl - 0.1}]
    # guard ring's lower side up to Metal3
    R m1 [expr {$xc - $hw}] [expr {$yc - $hl - 1.375}] [expr {$xc + $hw}] [expr {$yc - $hl - 0.915}]
    R via1 [expr {$xc - $hw + 0.1}] [expr {$yc - $hl - 1.325}] [expr {$xc + $hw - 0.1}] [expr {$yc - $hl - 1.025}]
    R m2 [expr {$xc - $hw}] [expr {$yc - $hl - 1.375}] [expr {$xc + $hw}] [expr {$yc - $hl - 0.975}]
    R via2 [expr {$xc - $hw + 0.1}] [expr {$yc - $hl - 1.325}] [expr {$xc + $hw - 0.1}] [expr {$yc - $hl - 1.025}]
    strap VSS m3 [expr {$xc - $hw}] [expr {$yc - $hl - 1.375}] [expr {$yc - $hl - 0.055}]
    xmax [expr {$xc + $hw + 0.6}]
    return [expr {$yc + $hl + 1.075}]
}

# ---------------------------------------------------------------------------------------------------
# Trunks: one Metal4 line per net right of everything, the ports first in the order given (OUT, S and G
# nearest the core: the shortest straps on the nets whose capacitance matters); each strap is drawn out to
# its own trunk and lands there through Via3 (Metal3) or Via4 (Metal5). Ports get a label on metal4.
proc trunks {ports} {
    set xt0 [expr {$::xmax + 2.0}]
    set nets {}
    foreach s $::straps {
        set n [lindex $s 0]
        if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    set ordered $ports
    foreach n $nets { if {[lsearch -exact $ordered $n] < 0} { lappend ordered $n } }
    set i 0
    foreach n $ordered { set tx($n) [expr {$xt0 + $i*$::TP}]; set ::trunkx($n) $tx($n); incr i }
    foreach s $::straps {
        lassign $s n layer x0 y0 y1
        set t $tx($n)
        # each strap stops just past its own trunk: no strap runs over the trunks beyond its own
        R $layer $x0 $y0 [expr {$t + $::TW + 0.2}] $y1
        if {$layer eq "m3"} {
            R via3 [expr {$t + 0.1}] $y0 [expr {$t + $::TW - 0.1}] $y1
        } else {
            R via4 [expr {$t + 0.1}] [expr {$y0 + 0.3}] [expr {$t + $::TW - 0.1}] [expr {$y1 - 0.3}]
        }
        if {![info exists lo($n)] || $y0 < $lo($n)} { set lo($n) $y0 }
        if {![info exists hi($n)] || $y1 > $hi($n)} { set hi($n) $y1 }
    }
    foreach n $ordered {
        if {![info exists lo($n)]} { error "port $n has no strap" }
        set t $tx($n)
        R m4 $t $lo($n) [expr {$t + $::TW}] [expr {$hi($n) + 1.0}]
        set ::trunkhi($n) [expr {$hi($n) + 1.0}]
        if {[lsearch -exact $ports $n] >= 0} {
            box values [g $t] [g $hi($n)] [g [expr {$t + $::TW}]] [g [expr {$hi($n) + 1.0}]]
            label $n c metal4
            port make
        }
    }
}

# ---------------------------------------------------------------------------------------------------
# Row A: M1 and the replica on one continuous diffusion (design review R-8). Devices abut so that each
# shares its end stripe with its neighbour (the next outline starts nf*pitch after the last one):
#   MDL (2) | M1 (4) | MI1 | MR1 MR2 | MI2 | M1 (8) | MI3 | MR3 MR4 | MI4 | M1 (4) | MDR (2), all 5u/0.2u
# fingers; each MR pair shares its drain stripe X.
# The isolation fingers MI1..MI4 (gates on VSS) part M1's nets OUT/S from the replica's X/SR; the dummies'
# stripes are S, so M1's outer fingers and the replica's see the same poly pitch and no diffusion edge.
# Stripes: OUT and X carry Via1/Metal2 on their upper 45 %, S and SR on their lower 45 %. Collected at the
# device: OUT on stacked Metal3/4/5 bands over the upper part, on up to TopMetal1 and TopMetal2 above the
# gates; S on stacked bands over the lower part, Metal5 down into the secondary bank's strip below and out to
# a TopMetal2 pad at the row's left end. X and SR leave on Metal4 risers through gaps in those bands.
# Gates: M1 and MR contacted above (G on stacked Metal2/3/4 straps out to a TopMetal2 pad at the right end, VG
# on Metal1 risers under them to a strap of its own), MI and the dummies below, straight down to the tap strip.
# Returns the row's top y (the OUT TopMetal2's top).
proc island {base} {
    set w $::FW
    set l 0.2
    set pitch [expr {$l + 0.38}]
    set yc [expr {$base + 1.6 + $w/2.0}]
    set tb0 $base
    set tb1 [expr {$base + 0.4}]
    set devs {
        {2 {S S S} VSS bot} {4 {S OUT S OUT S} G top} {1 {S SR} VSS bot} {1 {SR X} VG top} {1 {X SR} VG top}
        {1 {SR OUT} VSS bot} {8 {OUT S OUT S OUT S OUT S OUT} G top} {1 {OUT SR} VSS bot}
        {1 {SR X} VG top} {1 {X SR} VG top} {1 {SR S} VSS bot} {4 {S OUT S OUT S} G top} {2 {S S S} VSS bot}
    }
    set upper {OUT X}
    set nf_all 0
    foreach d $devs { incr nf_all [lindex $d 0] }
    set xL [expr {$::XR - $nf_all*$pitch - 0.3}]
    set xR $::XR
    # band y ranges (as mos_row's split: 0.1u inside the generator's via regions)
    set cvw [expr {$w - 0.14 - 0.22}]
    set vhi [expr {($cvw - 0.2)/2.0}]
    set vlo [expr {$vhi - 0.45*$cvw}]
    set ub0 [expr {$yc + $vlo + 0.1}]; set ub1 [expr {$yc + $vhi - 0.1}]
    set lb0 [expr {$yc - $vhi + 0.1}]; set lb1 [expr {$yc - $vlo - 0.1}]
    set gt0 [expr {$yc + $w/2.0 + 0.075}]
    set gt1 [expr {$yc + $w/2.0 + 0.365}]
    set gb0 [expr {$yc - $w/2.0 - 0.365}]
    set gb1 [expr {$yc - $w/2.0 - 0.075}]
    # straps above: G (Metal3, 1.4u), VG, X; below the tap strip: SR
    set gs1 [expr {$gt0 + 1.4}]
    set vg0 [expr {$gs1 + 0.3}]; set vg1 [expr {$vg0 + 0.5}]
    set xs0 [expr {$vg1 + 0.3}]; set xs1 [expr {$xs0 + 0.5}]
    set sr1 [expr {$tb0 - 0.4}]; set sr0 [expr {$sr1 - 0.5}]
    set x $xL
    set stripes {}
    set gates {}
    foreach d $devs {
        lassign $d nf nets gn side
        set pp [mosparams nmos $w $l $nf]
        dict set pp topc [expr {$side eq "top"}]
        dict set pp botc [expr {$side eq "bot"}]
        if {$nf > 1} { dict set pp conn_gates 1 }
        # no vias from the generator: its via regions differ with the gate contact's side, and two abutted
        # devices would draw two different arrays on their shared stripe; the stripes' vias are drawn below
        dict set pp viadrn 0
        dict set pp viasrc 0
        set et [expr {$side eq "top" ? 0.37 : 0.18}]
        set eb [expr {$side eq "bot" ? 0.37 : 0.18}]
        set yoff [expr {($eb - $et)/2.0}]
        set bw [expr {$nf*$pitch + 0.3}]
        set bb [place sg13_lv_nmos $pp 0 [expr {$yc - $yoff}]]
        if {abs([lindex $bb 2] - [lindex $bb 0] - $bw) > 0.004} { error "island device outline not $bw wide" }
        place_move $bb [expr {$x + $bw/2.0}] [expr {$yc - $yoff}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$x + 0.15 + $j*$pitch}]
            if {$j > 0 || [llength $stripes] == 0} { lappend stripes [list $xs [lindex $nets $j]] }
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates [list [expr {$x + 0.15 + ($i + 0.5)*$pitch}] $gn $side]
        }
        set x [expr {$x + $nf*$pitch}]
    }
    # tap strip (VSS) under the row
    tapstrip p $xL $tb0 $xR $tb1
    strap VSS m3 $xL $tb0 $tb1
    # gates
    set xg0 1e9; set xg1 -1e9; set xv0 1e9
    set mrx {}
    foreach gd $gates {
        lassign $gd xf gn side
        if {$side eq "bot"} {
            # MI and dummies: the pad's Metal2 straight down to the tap strip
            R m2 [expr {$xf - 0.1}] $tb0 [expr {$xf + 0.1}] $gb1
        } elseif {$gn eq "G"} {
            # M1: two more Via1 cuts on a Metal1 stub above the pad (three a finger with the generator's)
            R m1 [expr {$xf - 0.13}] [expr {$gt1 - 0.05}] [expr {$xf + 0.13}] [expr {$gt0 + 1.35}]
            R via1 [expr {$xf - 0.1}] [expr {$gt0 + 0.46}] [expr {$xf + 0.1}] [expr {$gt0 + 1.3}]
            if {$xf - 0.3 < $xg0} { set xg0 [expr {$xf - 0.3}] }
            if {$xf + 0.3 > $xg1} { set xg1 [expr {$xf + 0.3}] }
        } else {
            # MR: a Metal1 riser under the G straps up to the VG strap
            R m1 [expr {$xf - 0.1}] [expr {$gt1 - 0.05}] [expr {$xf + 0.1}] $vg1
            R m1 [expr {$xf - 0.15}] [expr {$vg0 - 0.05}] [expr {$xf + 0.15}] [expr {$vg1 + 0.05}]
            R via1 [expr {$xf - 0.1}] [expr {$vg0 + 0.05}] [expr {$xf + 0.1}] [expr {$vg1 - 0.05}]
            # the pad's own Metal2 drawn up to the minimum area (M2.d)
            R m2 [expr {$xf - 0.1}] $gt0 [expr {$xf + 0.1}] [expr {$gt0 + 0.8}]
            R m2 [expr {$xf - 0.4}] $vg0 [expr {$xf + 0.4}] $vg1
            R via2 [expr {$xf - 0.1}] [expr {$vg0 + 0.05}] [expr {$xf + 0.1}] [expr {$vg1 - 0.05}]
            lappend mrx $xf
            if {$xf - 0.5 < $xv0} { set xv0 [expr {$xf - 0.5}] }
        }
    }
    # an MR pair's gate pads joined on Metal1 (two abutted devices' pads leave a notch under M1.b)
    set mrs [lsort -real $mrx]
    foreach a [lrange $mrs 0 end-1] b [lrange $mrs 1 end] {
        if {$b - $a < 0.7} { R m1 $a [expr {$gt0 + 0.04}] $b [expr {$gt1 - 0.04}] }
    }
    set xxs {}
    foreach st $stripes { if {[lindex $st 1] eq "X"} { lappend xxs [lindex $st 0] } }
    # G: Metal2 over the pads (gapped at the replica's pads), Metal3 (whole), Metal4 (gapped at the X risers),
    # Via2 and Via3 arrays between them, out to the stack at the right end
    set gx0 [expr {$xR + 0.7}]; set gx1 [expr {$xR + 6.8}]
    set gy0 [expr {$yc - 3.0}]
    set e2 [concat [list $xg0] [merge_gaps $mrx 0.5] [list $xg1]]
    foreach {a b} $e2 {
        R m2 $a $gt0 $b $gs1
        R via2 [expr {$a + 0.1}] [expr {$gt0 + 0.1}] [expr {$b - 0.1}] [expr {$gs1 - 0.1}]
    }
    R m3 $xg0 $gt0 $gx1 $gs1
    set e4 [concat [list $xg0] [merge_gaps $xxs 0] [list $gx0]]
    foreach {a b} $e4 {
        R m4 $a $gt0 $b $gs1
        R via3 [expr {$a + 0.1}] [expr {$gt0 + 0.1}] [expr {$b - 0.1}] [expr {$gs1 - 0.1}]
    }
    # the stack: Metal3 to TopMetal2 over gx0..gx1, from 3u under the row's middle up to the G strap's top
    R m3 $gx0 $gy0 $gx1 $gs1
    R m4 $gx0 $gy0 $gx1 $gs1
    R via3 [expr {$gx0 + 0.1}] [expr {$gy0 + 0.1}] [expr {$gx1 - 0.1}] [expr {$gs1 - 0.1}]
    R via4 [expr {$gx0 + 0.1}] [expr {$gy0 + 0.1}] [expr {$gx1 - 0.1}] [expr {$gs1 - 0.1}]
    R m5 $gx0 $gy0 $gx1 $gs1
    # TopMetal1 and TopMetal2 1.7u and 2u right of OUT's (TM1.b, TM2.b)
    set tx0 [expr {$xR + 1.7}]; set tx1 [expr {$gx1 + 0.3}]
    R via5 [expr {$tx0 + 0.4}] [expr {$gy0 + 0.1}] [expr {$gx1 - 0.1}] [expr {$gs1 - 0.1}]
    R m6 $tx0 [expr {$gy0 - 0.3}] $tx1 [expr {$gs1 + 0.5}]
    R via6 [expr {$xR + 2.05}] [expr {$gy0 - 0.2}] [expr {$tx1 - 0.05}] [expr {$gs1 + 0.4}]
    R m7 [expr {$xR + 2.0}] [expr {$gy0 - 0.3}] $tx1 [expr {$gs1 + 0.5}]
    port_label G m7 [expr {$xR + 2.0}] [expr {$gy0 - 0.3}] $tx1 [expr {$gs1 + 0.5}]
    xmax $tx1
    strap VG m3 $xv0 $vg0 $vg1
    # stripes: Via2 onto the bands; X and SR on patches with Metal4 risers, the bands gapped around them
    set gaps(up) {}; set gaps(lo) {}
    set xx0 1e9; set sx0 1e9
    foreach st $stripes {
        lassign $st xs n
        # Via1 and Metal2 on the stripe: upper part for OUT and X, lower part for S and SR
        if {[lsearch -exact $upper $n] >= 0} {
            R via1 [expr {$xs - 0.1}] [expr {$yc + 0.25}] [expr {$xs + 0.1}] [expr {$yc + 2.3}]
            R m2 [expr {$xs - 0.1}] [expr {$yc + 0.2}] [expr {$xs + 0.1}] [expr {$yc + 2.35}]
        } else {
            R via1 [expr {$xs - 0.1}] [expr {$yc - 2.3}] [expr {$xs + 0.1}] [expr {$yc - 0.25}]
            R m2 [expr {$xs - 0.1}] [expr {$yc - 2.35}] [expr {$xs + 0.1}] [expr {$yc - 0.2}]
        }
        switch $n {
            OUT { R via2 [expr {$xs - 0.1}] $ub0 [expr {$xs + 0.1}] $ub1 }
            S   { R via2 [expr {$xs - 0.1}] $lb0 [expr {$xs + 0.1}] $lb1 }
            X {
                replica_tap $xs $ub0 $ub1 $xs0 $xs1
                lappend gaps(up) $xs
                if {$xs - 0.3 < $xx0} { set xx0 [expr {$xs - 0.3}] }
            }
            SR {
                replica_tap $xs $lb0 $lb1 $sr0 $sr1
                lappend gaps(lo) $xs
                if {$xs - 0.3 < $sx0} { set sx0 [expr {$xs - 0.3}] }
            }
        }
    }
    strap X m3 $xx0 $xs0 $xs1
    strap SR m3 $sx0 $sr0 $sr1
    # the OUT and S bands: Metal3 and Metal4 in segments between the gaps, Via3 and Via4 arrays
    foreach {side y0 y1} [list up $ub0 $ub1 lo $lb0 $lb1] {
        set edges [concat [list $xL] [merge_gaps $gaps($side) 0 1.0] [list $xR]]
        foreach {a b} $edges {
            R m3 $a $y0 $b $y1
            R via3 [expr {$a + 0.1}] [expr {$y0 + 0.05}] [expr {$b - 0.1}] [expr {$y1 - 0.05}]
            R m4 $a $y0 $b $y1
            R via4 [expr {$a + 0.1}] [expr {$y0 + 0.15}] [expr {$b - 0.1}] [expr {$y1 - 0.15}]
        }
    }
    # OUT: Metal5 from the band up over the gate straps, TopVia1 there, TopMetal1, TopVia2, TopMetal2
    set yo1 [expr {$xs1 + 3.0}]
    # (the OUT and S planes stay 0.6u apart: M5.f)
    R m5 $xL [expr {$ub0 + 0.08}] $xR $yo1
    R via5 [expr {$xL + 0.4}] [expr {$gt0 + 0.2}] [expr {$xR - 0.4}] [expr {$yo1 - 0.4}]
    R m6 $xL [expr {$yc + 1.4}] $xR $yo1
    R via6 [expr {$xL + 0.2}] [expr {$yc + 1.6}] [expr {$xR - 0.2}] [expr {$yo1 - 0.2}]
    set ::outtm2 [list [expr {$yc + 1.4}] $yo1]
    # S: Metal5 from the band down into the secondary bank's strip (its top at base - 2.4), and out to the
    # left to a TopMetal2 pad
    set yb [expr {$base - 2.4}]
    R m5 $xL [expr {$yb - 4.0}] $xR [expr {$lb1 - 0.08}]
    set px0 [expr {$xL - 12.0}]; set px1 [expr {$xL - 0.4}]
    R m5 $px0 [expr {$yb + 0.6}] $xL [expr {$yc - 0.232 - 0.1}]
    R via5 [expr {$px0 + 0.5}] [expr {$yb + 1.5}] [expr {$px1 - 0.5}] [expr {$yc - 1.0}]
    R m6 $px0 [expr {$yb + 1.1}] $px1 [expr {$yc - 0.6}]
    R via6 [expr {$px0 + 0.3}] [expr {$yb + 1.4}] [expr {$px1 - 0.3}] [expr {$yc - 0.9}]
    R m7 $px0 [expr {$yb + 1.1}] $px1 [expr {$yc - 0.6}]
    port_label S m7 $px0 [expr {$yb + 1.1}] $px1 [expr {$yc - 0.6}]
    return $yo1
}

# Gaps around the given x positions, half-width hw, or 0.43u for the bands' stripes (hw 0: a replica patch
# keeps 0.28u from the band, M3.e/M4.e, and the next stripe's Via2 0.055u inside it, M3.c1): a flat list of
# edges, with gaps that overlap or leave less than minseg between them merged into one.
proc merge_gaps {xs hw {minseg 0}} {
    if {$hw == 0} { set hw 0.43 }
    set out {}
    foreach x [lsort -real $xs] {
        set a [expr {$x - $hw}]; set b [expr {$x + $hw}]
        if {[llength $out] && $a - [lindex $out end] < $minseg} {
            lset out end $b
        } else {
            lappend out $a $b
        }
    }
    return $out
}

# A replica stripe's way out of M1's bands: Via2 onto a Metal3 patch in the band's gap (b0..b1), Via3, and a
# Metal4 riser to its strap (s0..s1, above or below the row), Via3 down onto the strap. Patch and riser 0.3u
# wide: 0.055u around the cuts (M3.c1, M4.c1).
proc replica_tap {xs b0 b1 s0 s1} {
    R via2 [expr {$xs - 0.1}] $b0 [expr {$xs + 0.1}] $b1
    R m3 [expr {$xs - 0.15}] $b0 [expr {$xs + 0.15}] $b1
    R via3 [expr {$xs - 0.1}] [expr {$b0 + 0.1}] [expr {$xs + 0.1}] [expr {$b1 - 0.1}]
    R m4 [expr {$xs - 0.15}] [expr {min($b0, $s0)}] [expr {$xs + 0.15}] [expr {max($b1, $s1)}]
    R via3 [expr {$xs - 0.1}] [expr {$s0 + 0.05}] [expr {$xs + 0.1}] [expr {$s1 - 0.05}]
}

# A port label over a whole pad
proc port_label {net layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $net c $layer
    port make
}

# ---------------------------------------------------------------------------------------------------
# CDEC, VDDC's decoupling: cap_cmim units of DECU in an nx x ny array (the kit's generator joins their plates),
# bottom plates VSS, top plates VDDC. One Metal5 plane under the whole array joins the bottom plates; TopMetal1
# in every lane between the units joins the top plates, with TopVia2 strips in the columns' lanes up to a
# TopMetal2 plane over the array. x1: the plane's right edge; y0: its bottom. Returns the TopMetal2 plane's
# right edge.
proc decap_array {x1 y0} {
    set u $::DECU
    set pu [expr {$u + 1.8}]
    set nx $::DECNX; set ny $::DECNY
    set wx [expr {$nx*$pu - 1.8 + 1.2}]
    set wy [expr {$ny*$pu - 1.8 + 1.2}]
    set x0 [expr {$x1 - $wx}]
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $u
    dict set p l $u
    dict set p nx $nx
    dict set p ny $ny
    incr ::cnt
    set name "I$::cnt"
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}$p
    # the generator's outline of this array starts at the plates' left edge and 0.3u below them (its outer
    # tabs; read from the GDS): move its lower left corner there, so that the plates fill x0..x1, y0..y0+wy
    select cell $name
    move to [g $x0] [g [expr {$y0 - 0.3}]]
    select clear
    R m5 $x0 $y0 $x1 [expr {$y0 + $wy}]
    # top-plate lanes: between the units' contacts (0.2u inside each MIM)
    set cx0 [expr {$x0 + 0.6 + 0.2}]
    set cy0 [expr {$y0 + 0.6 + 0.2}]
    set cy1 [expr {$y0 + $wy - 0.8}]
    set cx1 [expr {$x1 - 0.8}]
    for {set i 1} {$i < $nx} {incr i} {
        set a [expr {$x0 + 0.6 + $i*$pu - 1.8 - 0.2}]
        set b [expr {$a + 2.2}]
        R m6 $a $cy0 $b $cy1
        R via6 [expr {$a + 0.15}] [expr {$cy0 + 0.2}] [expr {$b - 0.15}] [expr {$cy1 - 0.2}]
    }
    for {set j 1} {$j < $ny} {incr j} {
        set a [expr {$y0 + 0.6 + $j*$pu - 1.8 - 0.2}]
        R m6 $cx0 $a $cx1 [expr {$a + 2.2}]
    }
    # the right edge: a TopMetal1 lane outside the last column, for TopVia2 under the right stripe
    R m6 [expr {$x1 - 0.8}] $cy0 [expr {$x1 + 1.1}] $cy1
    R via6 [expr {$x1 - 0.8}] [expr {$cy0 + 0.2}] [expr {$x1 + 1.1}] [expr {$cy1 - 0.2}]
    # TopMetal2 in stripes of at most 30u (Slt.c.TM2), 5u apart over the unit columns' middles (TM2.bR: they
    # run 159u), each over a lane's TopVia2 (the one right of the last column on the edge lane)
    for {set i 0} {$i < $nx} {incr i} {
        set a [expr {$x0 + 0.6 + $i*$pu + $u/2.0 + 2.5}]
        set b [expr {$i < $nx - 1 ? $a + $pu - 5.0 : $x1 + 1.1}]
        R m7 $a [expr {$y0 + 0.6}] $b [expr {$y0 + $wy - 0.6}]
    }
    return [expr {$x1 + 1.1}]
}

# ---------------------------------------------------------------------------------------------------
# C_LF: one cap_cmim (CLFS square), bottom plate VSS on Metal5 joined to the decap's plane across the column,
# top plate OUT joined by TopMetal1 to the column's OUT strip. (x0, y0): its Metal5 plate's lower left corner.
proc clf {x0 y0} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $::CLFS
    dict set p l $::CLFS
    set hp [expr {$::CLFS/2.0 + 0.6}]
    place cap_cmim $p [expr {$x0 + $hp}] [expr {$y0 + $hp}]
    # bottom plate to the decap's Metal5 plane
    R m5 [expr {$::DECX1 - 0.5}] [expr {$y0 + 0.6}] [expr {$x0 + 1.0}] [expr {$y0 + 2*$hp - 0.6}]
    # top plate: TopMetal1 from the column up to the plate's contact
    R m6 $::COLX0 [expr {$y0 + 0.8}] [expr {$x0 + 0.8}] [expr {$y0 + 2*$hp - 0.8}]
    return [list [expr {$x0 + 2*$hp}] [expr {$y0 + 2*$hp}]]
}

# ---------------------------------------------------------------------------------------------------
cellname rename (UNNAMED) lna_core
# transistor rows are right-aligned at XR, the bank rows' right edge (two banks of 7 units)
set ::XR [expr {14*$UP}]
set ::keepout {0 0}
# the column between the decap and the banks (OUT on TopMetal1 and TopMetal2), and the decap's right edge
set ::COLX0 -7.2
set ::COLX1 -2.0
set ::DECX1 -13.0

# Bank rows at the bottom: the load's four banks (tank node OUT) two per row, each strip drawn out into the
# column (TopVia1 up to its TopMetal1), each row's VSS return out to the decap's plane
set y1 [bank_row 0.0 0.0 2 OUT -7.0 [expr {$::DECX1 - 0.5}] {-6.6 -2.6}]
set ystrip1 [lindex $::outstrip 0]
decaps 0.1 0.0
set y [bank_row [expr {$y1 + 1.5}] 0.0 2 OUT -7.0 [expr {$::DECX1 - 0.5}] {-6.6 -2.6}]
set by3 [expr {$y + 1.5}]
# C_LF right of the column, its plate joined to the decap's; the secondary's bank right-aligned with the
# others, its VSS return into C_LF's plate
set xbank [expr {$XR - 7*$UP}]
lassign [clf 0.0 [expr {$by3 + 3.0}]] xclf yclf
set y [bank_row $by3 $xbank 1 S "" [expr {$xclf - 0.5}]]
set yclf0 [expr {$by3 + 3.0}]

# Row A: M1 and the replica on one diffusion, right above the secondary's bank
set y [island [expr {$y + 2.4}]]

# Row B: the replica's cascode MC (8 fingers 5u/0.2u, as two halves of 4) around its gate diode MD (one
# finger): MC's centroid on MD. MC drain VG / source X, gate Y; MD drain Y / source VDDC, gate Y.
set y [mos_row nmos $FW 0.2 [expr {$y + $ROWSP + 1.0}] {
    {4 VG X Y} {1 Y VDDC Y} {4 VG X Y}
} Y "" VSS {} 1]
# RD in its own lane
set y [rd_row [expr {$y + $ROWSP}]]

# Row C: level diodes, MNC2 (8x, two halves of 8 fingers 5u/0.5u) around MNC1 (2 fingers): 1-D common
# centroid, so the 8:1 Vgs match does not see a linear gradient. MNC2 drain PB / source D2, MNC1 drain N2 /
# source NN; both gates N2.
set y [mos_row nmos $FW 0.5 [expr {$y + $ROWSP}] {
    {8 PB D2 N2} {2 N2 NN N2} {8 PB D2 N2}
} N2 "" VSS {} 1]

# Row D: the loop pair, MN2 (K = 8: two halves of 16 fingers 10u/0.5u) around MN1 (4 fingers): common
# centroid along the row. MN2 drain D2 / source NR, MN1 drain NN / source VSS; both gates NN.
set y [mos_row nmos $FWLOOP 0.5 [expr {$y + $ROWSP}] {
    {16 D2 NR NN} {4 NN VSS NN} {16 D2 NR NN}
} NN "" VSS {} 1]

# Row E: the pMOS mirror (all 5u/2u fingers, sources VDDB, gates PB) in one n-well, MP4 (one finger) at the
# end, then MP3 (10 fingers, 5 x MP2: it sets the replica's current) as 4 | 2 | 4 around the loop mirror:
# MP3 (4) | MP1 | MP2 | MP3 (2) | MP2 | MP1 | MP3 (4). MP1, MP2 and MP3 each sit symmetric about MP3's middle
# pair: the 1:1 loop mirror and the 5:1 copy into the replica share one centroid along the row.
set y [mos_row pmos $FW 2.0 [expr {$y + 2.0}] {
    {1 Y VDDB PB} {4 VG VDDB PB} {1 N2 VDDB PB} {1 PB VDDB PB} {2 VG VDDB PB} {1 PB VDDB PB} {1 N2 VDDB PB}
    {4 VG VDDB PB}
} PB "" VDDB]

trunks {VG VDDB NR PB NN B2 B1 B0}
set ytop [expr {$y + 1.0}]

# the decap left of the column, from the code-line decaps' bottom up
set xdec [decap_array $::DECX1 -20.1]
# OUT: the column (TopMetal1 from the first load row's strip to C_LF's top, TopMetal2 on up to the row A
# strap), and the TopMetal2 strap from the column to M1's drain collector
lassign $::outtm2 yo0 yo1
R m6 $::COLX0 [expr {$ystrip1 - 0.2}] $::COLX1 [expr {$yclf - 0.8}]
R via6 [expr {$::COLX0 + 0.3}] $ystrip1 [expr {$::COLX1 - 0.3}] [expr {$yclf - 1.0}]
R m7 [expr {$::COLX0 + 0.3}] [expr {$ystrip1 - 0.2}] $::COLX1 $yo1
R m7 [expr {$::COLX0 + 0.3}] $yo0 $::XR $yo1
# the ports where the load coil and the rails meet the core: OUT on the column, VDDC on the decap's plane
# beside it, VSS on the C_LF bottom plate's bridge under the column
set ylab [expr {$yclf0 + 8.0}]
port_label OUT m7 [expr {$::COLX0 + 0.3}] $ylab $::COLX1 [expr {$ylab + 2.0}]
port_label VDDC m7 [expr {$xdec - 1.9}] $ylab $xdec [expr {$ylab + 2.0}]
port_label VSS m5 [expr {$::COLX0}] [expr {$ylab + 3.0}] [expr {$::COLX1}] [expr {$ylab + 4.0}]
# VDDC's trunk (MD's source) up to TopMetal2 and across the top to the decap's plane
set tv $::trunkx(VDDC)
R m4 $tv [expr {$::trunkhi(VDDC) - 0.5}] [expr {$tv + $TW}] [expr {$ytop + 3.5}]
R via4 [expr {$tv + 0.1}] [expr {$ytop + 0.6}] [expr {$tv + $TW - 0.1}] [expr {$ytop + 3.4}]
R m5 [expr {$tv - 0.6}] [expr {$ytop + 0.5}] [expr {$tv + $TW + 0.6}] [expr {$ytop + 3.5}]
R via5 [expr {$tv - 0.5}] [expr {$ytop + 0.6}] [expr {$tv + $TW + 0.5}] [expr {$ytop + 3.4}]
R m6 [expr {$tv - 1.0}] [expr {$ytop + 0.2}] [expr {$tv + $TW + 1.0}] [expr {$ytop + 3.8}]
R via6 [expr {$tv - 0.9}] [expr {$ytop + 0.3}] [expr {$tv + $TW + 0.9}] [expr {$ytop + 3.7}]
R m7 [expr {$xdec - 1.9}] [expr {$ytop + 0.2}] [expr {$tv + $TW + 1.0}] [expr {$ytop + 3.8}]

select top cell
puts "lna_core bbox (um): [box values]"
writeall force
gds write lna_core
quit -noprompt
