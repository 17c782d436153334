# gate_feed: the gate feed, drawn for resistance
# Run by `make layout` from build/layout/gate_feed: magic -dnull -noconsole -rcfile ..ihp-sg13g2.magicrc ../../../layout/gate_feed.tcl

# Floor plan (um, y as in the assembly: right of lna_core, G at the height of its G pad)
#   C_C (G over RFIN)  top plate G on TopMetal1, TopVia2 over the whole plate to a TopMetal2 plane that runs out
#                      to the G pad on the left edge; bottom plate RFIN on Metal5, drawn out below the cap
#   RFIN strip         under C_C: Metal5, a TopVia1 array, TopMetal1, a TopVia2 array, TopMetal2; the strip's
#                      TopMetal1 runs on into C_M's top plate, its TopMetal2 over C_M out to the RFIN pad
#   C_M (RFIN over VSS) below the strip; its Metal5 bottom plate runs down into the VSS strip
#   R_G                one rhigh bar right of C_C: lower head G (stacked vias up to a TopMetal1 lead from C_C's
#                      plate), upper head VG (Metal4 along the top edge to the VG pad); its guard ring to VSS
#   VSS strip          substrate tie along the bottom, Metal1 to Metal5 stacked

# ---------------------------------------------------------------------------------------------------
# Parameters (um)
set CCS  25.8   ;# C_C side: 1.00 pF (gate_feed.sch)
set CMS  18.2   ;# C_M side: 0.50 pF
set RGW  0.5    ;# R_G rhigh width ...
set RGL  11.5   ;# ... and length: 37.5 kohm at tt (bar 0: contact rows, CntB.h1)
set GY   56.6   ;# G's height: lna_core's G pad
set XL   1.0    ;# left edge of the caps' Metal5 (G's TopMetal2 alone reaches the cell's edge at 0)
set XR   35.0   ;# the cell's right edge (RFIN pad)
set YB   14.0   ;# bottom of the VSS strip

set ::cnt 0
proc g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc R {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

# Place a generated device with its outline centred at (xc, yc); returns the outline {x0 y0 x1 y1}.
proc place {gen params xc yc} {
    incr ::cnt
    set name "I$::cnt"
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    move to [g [expr {$xc - ($bx1-$bx0)/2.0}]] [g [expr {$yc - ($by1-$by0)/2.0}]]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# A port label over a whole pad
proc port_label {net layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $net c $layer
    port make
}

# A cap_cmim of side s with its outline (= its Metal5 bottom plate) at lower left (x0, y0). The generator's
# plates: MIM 0.6u inside the outline, the top plate's TopMetal1 0.8u inside.
proc mim {s x0 y0} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $s
    dict set p l $s
    set h [expr {$s/2.0 + 0.6}]
    place cap_cmim $p [expr {$x0 + $h}] [expr {$y0 + $h}]
}

# ---------------------------------------------------------------------------------------------------
cellname rename (UNNAMED) gate_feed

# C_C: centred on G's height
set cco [expr {$CCS + 1.2}]
set ccy0 [expr {$GY - $cco/2.0}]
set ccy1 [expr {$ccy0 + $cco}]
set ccx1 [expr {$XL + $cco}]
mim $CCS $XL $ccy0
# G: TopVia2 over the whole top plate, TopMetal2 plane from the left edge over the plate
set tp0 [expr {$ccy0 + 0.8}]; set tp1 [expr {$ccy1 - 0.8}]
R via6 [expr {$XL + 1.0}] [expr {$tp0 + 0.2}] [expr {$ccx1 - 1.0}] [expr {$tp1 - 0.2}]
R m7 0.0 $tp0 [expr {$ccx1 - 0.8}] $tp1
port_label G m7 0.0 [expr {$GY - 5.0}] 4.0 [expr {$GY + 5.0}]

# RFIN strip under C_C: C_C's Metal5 drawn 4.5u down, TopVia1 1.8u and more from the MIM, TopMetal1 1.64u
# below the top plate's (TM1.b), TopVia2, TopMetal2 2u below G's plane (TM2.b)
set sy0 [expr {$ccy0 - 4.5}]
set st1 [expr {$tp0 - 1.64}]
R m5 $XL $sy0 $ccx1 $ccy0
R via5 [expr {$XL + 0.4}] [expr {$sy0 + 0.4}] [expr {$ccx1 - 0.4}] [expr {$st1 - 0.4}]
R m6 $XL $sy0 $ccx1 $st1
set rt1 [expr {$tp0 - 2.0}]
R via6 [expr {$XL + 0.2}] [expr {$sy0 + 0.2}] [expr {$ccx1 - 0.2}] $rt1

# C_M under the strip, its outline 1u below the strip's Metal5
set cmo [expr {$CMS + 1.2}]
set cmy1 [expr {$sy0 - 1.0}]
set cmy0 [expr {$cmy1 - $cmo}]
set cmx1 [expr {$XL + $cmo}]
mim $CMS $XL $cmy0
# its top plate joins the strip's TopMetal1 across the gap; TopVia2 over the plate up to RFIN's TopMetal2
R m6 [expr {$XL + 0.8}] [expr {$cmy1 - 1.0}] [expr {$cmx1 - 0.8}] $sy0
R via6 [expr {$XL + 1.0}] [expr {$cmy0 + 1.0}] [expr {$cmx1 - 1.0}] [expr {$cmy1 - 1.0}]
# RFIN's TopMetal2: over C_M's plate and the strip, out to the right edge
R m7 $XL [expr {$cmy0 + 0.8}] $XR $rt1
set rp0 [expr {$rt1 - 10.0}]
port_label RFIN m7 [expr {$XR - 5.0}] $rp0 $XR $rt1

# VSS strip: substrate tie, Metal1 to Metal5 stacked
set vx0 0.5; set vx1 [expr {$XR - 0.5}]
set vy0 $YB; set vy1 [expr {$YB + 1.2}]
box values [g $vx0] [g $vy0] [g $vx1] [g $vy1]
paint psc
box grow c 0.07um
paint psd
R m1 [expr {$vx0 - 0.05}] $vy0 [expr {$vx1 + 0.05}] $vy1
foreach v {via1 via2 via3 via4} m {m2 m3 m4 m5} {
    R $v [expr {$vx0 + 0.1}] [expr {$vy0 + 0.1}] [expr {$vx1 - 0.1}] [expr {$vy1 - 0.1}]
    R $m $vx0 $vy0 $vx1 $vy1
}
# C_M's bottom plate down into the strip's Metal5
R m5 $XL $vy0 $cmx1 $cmy0
port_label VSS m5 $vx0 $vy0 [expr {$vx0 + 4.0}] $vy1

# R_G: one rhigh bar (bar 0), right of C_C, its lower head 0.6u under G's height. The generator's cell (read
# from it): heads' Metal2 pads 0.36u x 0.37u centred 6.03u from the bar's centre, the guard ring's Metal1
# 0.73u to 0.89u from the centre line and 6.66u to 6.82u from the centre.
set p [sg13g2::rhigh_defaults]
dict set p w $RGW
dict set p l $RGL
dict set p bar 0
set rx [expr {$ccx1 + 3.5}]
set ry [expr {$GY - 0.6 + 6.03}]
place rhigh $p $rx $ry
set hg [expr {$ry - 6.03}]
set hv [expr {$ry + 6.03}]
# Magic's GDS of an rhigh lacks EXTBlock (111/0) and nSD (7/0), without which the kit sees no rhigh (its LVS
# reads an rppd, or plain poly): EXTBlock as a mask hint on this cell, over the bar's poly (heads included,
# RGL/2 + 0.43u) grown by 0.18u as the kit's PCell; nSD on the same rectangle, added to the GDS after it is
# written (below), inside Magic's pSD there (Rhi.b)
set rb [list [expr {$rx - $RGW/2.0 - 0.18}] [expr {$ry - $RGL/2.0 - 0.61}] \
             [expr {$rx + $RGW/2.0 + 0.18}] [expr {$ry + $RGL/2.0 + 0.61}]]
set eb {}
foreach v $rb { lappend eb [g $v] }
property MASKHINTS_EXTBLOCK [join $eb " "]
# G: the lower head's Metal2 up through Metal3, 4 and 5 to a TopMetal1 landing, led from C_C's top plate
foreach m {m2 m3 m4} v {via2 via3 via4} {
    R $m [expr {$rx - 0.3}] [expr {$hg - 0.3}] [expr {$rx + 0.3}] [expr {$hg + 0.3}]
    R $v [expr {$rx - 0.1}] [expr {$hg - 0.1}] [expr {$rx + 0.1}] [expr {$hg + 0.1}]
}
R m5 [expr {$rx - 0.6}] [expr {$hg - 0.6}] [expr {$rx + 0.6}] [expr {$hg + 0.6}]
R via5 [expr {$rx - 0.31}] [expr {$hg - 0.31}] [expr {$rx + 0.31}] [expr {$hg + 0.31}]
R m6 [expr {$ccx1 - 1.0}] [expr {$hg - 0.82}] [expr {$rx + 0.82}] [expr {$hg + 0.82}]
# VG: the upper head's Metal2 up to Metal4, a Metal4 riser to the top edge and along it to the VG pad
set vgy [expr {$ccy1 + 1.4}]
R m2 [expr {$rx - 0.3}] [expr {$hv - 0.3}] [expr {$rx + 0.3}] [expr {$hv + 0.3}]
R via2 [expr {$rx - 0.1}] [expr {$hv - 0.1}] [expr {$rx + 0.1}] [expr {$hv + 0.1}]
R m3 [expr {$rx - 0.3}] [expr {$hv - 0.3}] [expr {$rx + 0.3}] [expr {$hv + 0.3}]
R via3 [expr {$rx - 0.1}] [expr {$hv - 0.1}] [expr {$rx + 0.1}] [expr {$hv + 0.1}]
R m4 [expr {$rx - 0.3}] [expr {$hv - 0.3}] [expr {$rx + 0.3}] [expr {$vgy + 0.5}]
R m4 0.0 [expr {$vgy - 0.5}] [expr {$rx + 0.3}] [expr {$vgy + 0.5}]
R m4 0.0 [expr {$vgy - 1.0}] 2.0 [expr {$vgy + 1.0}]
port_label VG m4 0.0 [expr {$vgy - 1.0}] 2.0 [expr {$vgy + 1.0}]
# the guard ring (R_G's body, VSS): Metal1 from its right side down to the VSS strip
set gx [expr {$rx + 1.4}]
R m1 [expr {$rx + 0.73}] [expr {$ry - 0.3}] [expr {$gx + 0.4}] [expr {$ry + 0.3}]
R m1 $gx $vy0 [expr {$gx + 0.4}] [expr {$ry + 0.3}]

select top cell
set bbox [box values]
writeall force
gds write gate_feed

# nSD (7/0) over R_G's bar, added to the GDS that Magic wrote (KLayout's Python module)
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set fh [open add_nsd.py w]
puts $fh "import sys, klayout.db as db
ly = db.Layout(); ly.read('gate_feed.gds')
top = ly.cell('gate_feed')
x0, y0, x1, y1 = (float(v) for v in sys.argv\[1:5\])
top.shapes(ly.layer(7, 0)).insert(db.DBox(x0, y0, x1, y1))
ly.write('gate_feed.gds')"
close $fh
if {[catch {exec $py add_nsd.py {*}$eb} msg]} {
    puts "gate_feed: adding nSD failed: $msg"
    quit -noprompt
}
puts "gate_feed nSD (7/0): $eb"
puts "gate_feed bbox (um): $bbox"
quit -noprompt
