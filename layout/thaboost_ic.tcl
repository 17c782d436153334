# thaboost_ic: the drawn chip, one macro
# Run by `make layout` from build/layout/thaboost_ic, after the three leaves: magic -dnull -noconsole -rcfile
# ..ihp-sg13g2.magicrc ../../../layout/thaboost_ic.tcl. Reads the leaves' GDS as they were signed off (kept as
# read, so the layers that their scripts add after Magic, EXTBlock and nSD, stay), places them, draws straight
# straps between their ports (no router), labels every port of thaboost_ic (netlist/thaboost_ic.spice) on
# metal and writes the GDS and the LEF (Magic's lef write, the rest of the metal as obstruction).

# Floor plan (um, the core's own coordinates; lna_core bbox -226.8 -20.4 96.9 140.4)
#   lna_core   left: the VDDC decap array, then M1, the banks and the bias devices; its bias trunks NR PB NN
#              VG VDDB and code trunks B2 B1 B0 are vertical Metal4 lines near its right edge
#   gate_feed  right of the core, its G pad at the height of the core's G pad; RFIN at its right
#   cgm_bias   right of the core above the feed; its bias pads on its left edge, EN and T3..T0 on its right
#   straps     G: TopMetal2, core's G pad to the feed's (7.8u wide, 0.04 ohm). VG to the feed: Metal5 from the
#              core's trunk. NR PB NN VG VDDB to cgm_bias: Metal5 from each core trunk (Via4) to a Metal4 riser
#              of its own in the gap, then Metal3 to the pad (Via3); straps cross other nets only on other
#              layers. VSS: Metal5 from the core's VSS plane under the core's lower right, along the bottom
#              to the feed's VSS strip, and up the right side to cgm_bias's. RFIN: TopMetal2 out to the
#              macro's right edge. B2 B1 B0: the core's trunks run on down to the macro's lower edge.
#   pins       every port of thaboost_ic labelled on top-cell metal over its pad: RFIN, EN, T3..T0 at the right
#              edge, B2 B1 B0 at the lower edge, VDDB at the upper edge; OUT, VDDC and S (the load coil, the
#              core rail and the transformer's secondary, all TopMetal2) and VSS (Metal5) over the core's pads

set XGF   100.0   ;# gate_feed's left edge (its own y is the assembly's)
set XCB   104.0   ;# cgm_bias's left edge ...
set YCB    75.0   ;# ... and bottom
set SW      0.9   ;# strap width (Metal3, Metal4, Metal5)
set VS      0.5   ;# via square inside a strap

proc g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc R {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}
# a via square of side VS centred at (x, y), with both metals grown round it to the strap's width
proc via {v lo hi x y} {
    set h [expr {$::SW/2.0}]; set c [expr {$::VS/2.0}]
    R $lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    R $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    R $v [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}
# horizontal and vertical straps of the strap width along a centre line
proc hstrap {layer x0 x1 y} { set h [expr {$::SW/2.0}]; R $layer [expr {min($x0,$x1) - $h}] [expr {$y - $h}] [expr {max($x0,$x1) + $h}] [expr {$y + $h}] }
proc vstrap {layer x y0 y1} { set h [expr {$::SW/2.0}]; R $layer [expr {$x - $h}] [expr {min($y0,$y1) - $h}] [expr {$x + $h}] [expr {max($y0,$y1) + $h}] }
# a pin: top-cell metal over the pad and a port label on it; the rails' pins marked as supplies for the LEF
proc pin {net layer x0 y0 x1 y1} {
    R $layer $x0 $y0 $x1 $y1
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $net c $layer
    port make
    switch $net {
        VDDC - VDDB { port use power }
        VSS { port use ground }
    }
}
# place a leaf with its bounding box's lower left at (x, y)
proc leaf {name x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $name
    select clear
}

# ---------------------------------------------------------------------------------------------------
# The leaves, as signed off
gds readonly true
foreach c {lna_core gate_feed cgm_bias} {
    if {![file exists ../$c.gds]} { puts "thaboost_ic: ../$c.gds is missing (make layout draws the leaves first)"; quit -noprompt }
    gds read ../$c.gds
}
cellname create thaboost_ic
load thaboost_ic
leaf lna_core -226.8 -20.4
leaf gate_feed $XGF 13.9
leaf cgm_bias $XCB $YCB

# ---------------------------------------------------------------------------------------------------
# G: the core's G pad (72.0-77.1, 52.7-60.475, TopMetal2) to the feed's (its left edge, 51.6-61.6)
R m7 72.0 52.7 [expr {$XGF + 4.0}] 60.475

# VG to the feed: Metal5 from the core's VG trunk (x 79.5) to the feed's VG pad (Metal4, 0-2u from its left
# edge, y 70.5-72.5)
set yvgf 71.5
via via4 m4 m5 79.5 $yvgf
via via4 m4 m5 [expr {$XGF + 1.0}] $yvgf
hstrap m5 79.5 [expr {$XGF + 1.0}] $yvgf

# the bias nets to cgm_bias: net, the core trunk's x, the height on that trunk (inside its span), the riser's x,
# the pad's height (cgm_bias's own, 0.6u above the pad's lower edge)
set bias {
    NR    81.9   94.4   97.6   9.85
    VG    79.5  102.0   98.8  39.795
    NN    84.3   98.0  100.0  41.395
    PB    83.1  110.3  101.2  42.995
    VDDB  80.7  106.0  102.4  44.595
}
foreach {net xt yt xr yp} $bias {
    set yp [expr {$YCB + $yp}]
    via via4 m4 m5 $xt $yt
    hstrap m5 $xt $xr $yt
    via via4 m4 m5 $xr $yt
    vstrap m4 $xr $yt $yp
    via via3 m3 m4 $xr $yp
    hstrap m3 $xr [expr {$XCB + 0.6}] $yp
    set ypad($net) $yp
    set xrise($net) $xr
}
# VDDB's riser on up to the macro's upper edge, its pin there
set ytop 140.4
vstrap m4 $xrise(VDDB) $ypad(VDDB) [expr {$ytop - 0.5}]
pin VDDB m4 [expr {$xrise(VDDB) - 0.45}] [expr {$ytop - 1.5}] [expr {$xrise(VDDB) + 0.45}] $ytop

# VSS: from the core's VSS plane at its lower right (Metal5, 60-69.9 x -20.1 to -0.6) along the bottom, up to
# the feed's VSS strip (Metal1-5, y 14.0-15.2), on along it to the right, and up to cgm_bias's (Metal5, its
# bottom 1.2u)
set xvr [expr {$XCB + 66.8 - 1.5}]
R m5 62.0 -19.6 [expr {$XGF + 3.0}] -16.6
R m5 $XGF -19.6 [expr {$XGF + 3.0}] 15.2
R m5 [expr {$XGF + 3.0}] 14.0 [expr {$xvr + 1.5}] 15.2
R m5 $xvr 14.0 [expr {$xvr + 1.5}] [expr {$YCB + 1.2}]

# RFIN: the feed's pad (TopMetal2, its right 5u, y 31.9-41.9) out to the macro's right edge
set xright [expr {$XCB + 66.8}]
pin RFIN m7 [expr {$XGF + 30.0}] 31.9 $xright 41.9

# B2 B1 B0: the core's trunks (Metal4, 0.8u) on down to the macro's lower edge, their pins there
foreach {net x y} {B2 85.5 2.5 B1 86.7 1.7 B0 87.9 0.9} {
    R m4 [expr {$x - 0.4}] -20.4 [expr {$x + 0.4}] [expr {$y + 0.5}]
    pin $net m4 [expr {$x - 0.4}] -20.4 [expr {$x + 0.4}] -19.4
}

# EN T3..T0: cgm_bias's pads at its right edge, which is the macro's
foreach {net y0 y1} {EN 1.8 2.8 T3 3.2 4.2 T2 4.6 5.6 T1 6.0 7.0 T0 7.4 8.4} {
    pin $net m4 [expr {$xright - 1.2}] [expr {$YCB + $y0}] $xright [expr {$YCB + $y1}]
}

# OUT, VDDC, S (TopMetal2) and VSS (Metal5) over the core's own port rectangles (lna_core.mag)
pin OUT  m7 -6.9 45.0 -2.0 47.0
pin VDDC m7 -13.8 45.0 -11.9 47.0
pin S    m7 41.46 50.6 53.06 55.4
pin VSS  m5 -7.2 48.0 -2.0 49.0

# ---------------------------------------------------------------------------------------------------
select top cell
set bbox [box values]
save thaboost_ic
gds write thaboost_ic
lef write thaboost_ic -hide
puts "thaboost_ic bbox (um): $bbox"
quit -noprompt
