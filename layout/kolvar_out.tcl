# Kolvar layout: the output tap, stability loss and decoupling of kolvar_core, cell kolvar_out
# (XC1, XC2, XR2, XRMU, XCMU, XCDECB of spice/kolvar_core.spice). Sourcing this file only defines
# procs; `build_kolvar_out` draws the cell (needs common.tcl, units microns). Origin lower-left.
# Floorplan: on the south edge XCDECB (VC's decoupling, the part outside kolvar_pair: one column
# of three units) at the west, next to the gap that brings VC from kolvar_pair, and XCMU (2 x 3)
# east of it; their bottom plates are one VSS metal3 plane with the south bar. Above them the tap
# row: C1 at the north-west with its bottom plate (D) on the west edge, C2 over R2 and Rmu beside
# it, and the OUT strap along the north edge to the east edge. VC enters on metal4 at the west
# edge, below the D bus of the core's gap, and reaches the top plates through a metal4 bar along
# the column's west side (2 um from the D bus where the bus runs beside it).
# Numbers marked (gen) are the kit generator's own geometry, relative to a device's origin.

namespace eval kolvar_out {
    variable vcnet VC        ;# top-plate net of XCDECB (M2's cascode bias; VDD in the first cut)
    variable lmu   3.5       ;# XRMU length (1.09 kOhm)
    variable lr2   0.51      ;# XR2 length (the generator draws l = 0.5 0.01 um under poly.1a)
    # XCDECB west (its top plates on a metal4 bar west of it, VC's way in); XCMU east of it, its
    # top-plate bar carried west to Rmu's foot
    variable xb    19.59                          ;# XCDECB centre (gen 1 x 3 column: +-15.29 in x)
    variable xa    [expr {$xb + 15.29 + 1.0 + 31.18}]   ;# XCMU centre (gen 2 x 3: +-31.18, +-45.48)
    variable yA    48.68                          ;# arrays' centre: bottom plates on the VSS bar
    variable yB0   [expr {$yA + 45.88 + 3.5}]     ;# tap row base, over the top-plate bars
    # east edge: XCMU's plates, and 3 um past kolvar_band's width (97.3), so that the core's VDD
    # riser east of the band stays inside the core's outline and OUT on its east edge
    variable W     [expr {max($xa + 31.68, 100.3)}]
    variable yTop  [expr {$yB0 + 30.25}]          ;# north edge: top of C1 (gen +-15.125)
}

# Via stack over a rectangle from layer index lo to hi (1 metal1 ... 4 metal4); metals 0.06 past.
proc kolvar_out::stack {x0 y0 x1 y1 lo hi} {
    set met {li metal1 metal2 metal3 metal4}
    set via {mcon via1 via2 via3}
    for {set k $lo} {$k <= $hi} {incr k} {
        rect [lindex $met $k] [expr {$x0-0.06}] [expr {$y0-0.06}] \
            [expr {$x1+0.06}] [expr {$y1+0.06}]
    }
    for {set k $lo} {$k < $hi} {incr k} { rect [lindex $via $k] $x0 $y0 $x1 $y1 }
}

# The top plates of a 2 x 3 array at (x, y) joined by a metal4 bar over its north edge, from the
# left column's stub to x1 (gen stubs at -16.88 .. -16.36 and 14.9 .. 15.42, ending at 45.48; the
# bottom-plate strips end there too, so the bar keeps 0.4 above them, met4.5b).
proc kolvar_out::topbar {x y x1 h} {
    foreach s {-16.88 14.9} {
        rect metal4 [expr {$x+$s}] [expr {$y+45.4}] [expr {$x+$s+0.52}] [expr {$y+45.9}]
    }
    rect metal4 [expr {$x-16.88}] [expr {$y+45.88}] $x1 [expr {$y+45.88+$h}]
}

proc build_kolvar_out {} {
    namespace upvar kolvar_out vcnet vcnet lmu lmu lr2 lr2 xa xa xb xb yA yA yB0 yB0 W W yTop yTop
    if {[cellname list exists kolvar_out]} { cellname delete kolvar_out }
    cellname create kolvar_out
    load kolvar_out
    box 0 0 0 0
    set ld [expr {$lmu - 0.16}]        ;# drawn poly length (gen: l less the 0.16 head overlap)

    # --- XCMU (cmu / VSS): 6 x 1.667 pF, the generator's 2 x 3 array; XCDECB (VC / VSS): 3 x
    #     1.667 pF, one column of the same units (the rest of VC's decoupling is XCDECA, beside M2)
    dev XCMU   sky130_fd_pr__cap_mim_m3_1 $xa $yA {w 28.72 l 28.72 nx 2 ny 3}
    dev XCDECB sky130_fd_pr__cap_mim_m3_1 $xb $yA {w 28.72 l 28.72 nx 1 ny 3}
    # bottom plates: XCDECB's units, XCMU's columns and the two arrays joined in metal3, down into
    # the VSS bar (south edge)
    rect metal3 [expr {$xb-15.29}] [expr {$yA-44.88}] [expr {$xb+15.29}] [expr {$yA+44.88}]
    rect metal3 [expr {$xa-0.7}] [expr {$yA-44.88}] [expr {$xa+0.7}] [expr {$yA+44.88}]
    rect metal3 [expr {$xb+15.0}] [expr {$yA-44.88}] [expr {$xa-31.0}] [expr {$yA+44.88}]
    rect metal3 0 0 $W [expr {$yA-44.7}]
    # top plates: cmu bar on to Rmu's foot (west of the array's left stub)
    set xmu 49.0
    kolvar_out::topbar $xa $yA [expr {$xa+16.0}] 2.0
    rect metal4 [expr {$xmu-0.6}] [expr {$yA+45.88}] [expr {$xa-16.5}] [expr {$yA+47.88}]
    # VC: a metal4 bar along XCDECB's west side (1.5 um in from the west edge: 2.0 um from the
    # core's D bus, which runs beside the cell) with a tab into each unit's top plate (gen: capm 0.73 west of
    # the unit's centre, units 30.98 apart in y), and the way in at the west edge below the D bus
    rect metal4 1.5 [expr {$yA-44.5}] 4.0 [expr {$yA+44.5}]
    foreach r {-1 0 1} {
        set yu [expr {$yA + $r * 30.98}]
        rect metal4 1.5 [expr {$yu-13.0}] [expr {$xb-15.09+0.5}] [expr {$yu+13.0}]
    }
    rect metal4 0 44.5 4.0 53.6

    # --- XC1 (OUT top, D bottom, 1.8 pF) at the north-west, mirrored so that its bottom-plate strip
    #     (gen: metal4 on the east side) lies on the west edge: the D strap is the strip itself
    set c1x 16.355; set c1y [expr {$yB0+15.125}]
    dev XC1 sky130_fd_pr__cap_mim_m3_1 $c1x $c1y {w 29.85 l 29.85}
    select cell XC1; sideways; select clear
    # --- OUT strap: metal4 along the north edge from C1's top plate (gen east edge 15.46 after the
    #     mirror) to the east edge, 8.25 um wide (about 0.5 ohm)
    set yO [expr {$yB0+22.0}]
    rect metal4 [expr {$c1x+15.1}] $yO $W $yTop

    # --- XC2 (OUT top, c2 bottom) under the strap, 1.43 um from C1's MIM (capm.11); its top plate
    #     (gen -5.46 .. 4.0, +-4.73) rises into the strap, its strip (gen 5.355 .. 5.835, +-5.065)
    #     stays 0.43 below it
    set c2x 39.3; set c2y [expr {$yB0+16.5}]
    dev XC2 sky130_fd_pr__cap_mim_m3_1 $c2x $c2y {w 9.85 l 9.85}
    rect metal4 [expr {$c2x-5.46}] [expr {$c2y+4.6}] [expr {$c2x+4.0}] $yO
    # --- XR2 (101 ohm, c2 to VSS) right under C2: top head up into C2's bottom plate, bottom head
    #     down into XCMU's bottom plate (VSS); gen heads +-(0.225 .. 2.27), ring at +-(2.81 .. 2.98)
    set r2y [expr {$yB0+8.3}]
    dev XR2 sky130_fd_pr__res_high_po_5p73 $c2x $r2y [list l $lr2]
    kolvar_out::stack [expr {$c2x-2.6}] [expr {$r2y+0.45}] [expr {$c2x+2.6}] [expr {$r2y+2.05}] 1 3
    rect metal3 [expr {$c2x-2.8}] [expr {$r2y+0.4}] [expr {$c2x+2.8}] [expr {$c2y-5.0}]
    kolvar_out::stack [expr {$c2x-2.6}] [expr {$r2y-2.05}] [expr {$c2x+2.6}] [expr {$r2y-0.45}] 1 3
    rect metal3 [expr {$c2x-2.8}] [expr {$yA+44.5}] [expr {$c2x+2.8}] [expr {$r2y-0.4}]
    # R2's ring (its body): south side tied to its own VSS head
    rect mcon [expr {$c2x-2.8}] [expr {$r2y-2.98}] [expr {$c2x+2.8}] [expr {$r2y-2.81}]
    rect metal1 [expr {$c2x-2.86}] [expr {$r2y-3.04}] [expr {$c2x+2.86}] [expr {$r2y-2.2}]
    # --- XRMU (OUT to cmu) east of C2, standing between the strap and the cmu bar; its heads
    #     (gen +-(ld/2+0.025 .. ld/2+2.13)) go up to metal4, so its length can change freely
    set rmy [expr {$yB0+10.0}]
    dev XRMU sky130_fd_pr__res_high_po_1p41 $xmu $rmy [list l $lmu]
    set h0 [expr {$ld/2+0.2}]; set h1 [expr {$ld/2+1.95}]
    kolvar_out::stack [expr {$xmu-0.5}] [expr {$rmy+$h0}] [expr {$xmu+0.5}] [expr {$rmy+$h1}] 1 4
    rect metal4 [expr {$xmu-0.6}] [expr {$rmy+$h0}] [expr {$xmu+0.6}] $yO
    kolvar_out::stack [expr {$xmu-0.5}] [expr {$rmy-$h1}] [expr {$xmu+0.5}] [expr {$rmy-$h0}] 1 4
    rect metal4 [expr {$xmu-0.6}] [expr {$yA+46.0}] [expr {$xmu+0.6}] [expr {$rmy-$h0}]
    # Rmu's ring (gen west side at -1.355 .. -1.185) tied by metal1 to R2's VSS head
    set yt [expr {$yB0+7.1}]
    rect mcon [expr {$xmu-1.355}] [expr {$yt-0.085}] [expr {$xmu-1.185}] [expr {$yt+0.085}]
    rect metal1 [expr {$c2x+2.5}] [expr {$yt-0.115}] [expr {$xmu-1.125}] [expr {$yt+0.115}]

    # --- terminals (labelled ports at the edges)
    foreach t [kolvar_out_terminals] { pin {*}$t }
}

# Terminals {net layer x0 y0 x1 y1} in the cell's coordinates (ports are the same rectangles).
proc kolvar_out_terminals {} {
    namespace upvar kolvar_out vcnet vcnet yB0 yB0 W W yTop yTop
    set c1y [expr {$yB0+15.125}]
    return [list \
        [list D metal4 0 [expr {$c1y-15.065}] 1.0 [expr {$c1y+15.065}]] \
        [list OUT metal4 [expr {$W-1.0}] [expr {$yB0+22.0}] $W $yTop] \
        [list VSS metal3 0 0 $W 1.0] \
        [list $vcnet metal4 0 44.5 1.0 53.6]]
}
