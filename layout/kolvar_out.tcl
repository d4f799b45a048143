# Kolvar layout: the output tap, stability loss and decoupling of kolvar_core, cell kolvar_out
# (XC1, XC2, XR2, XRMU, XCMU, XCDEC of spice/kolvar_core.spice). Sourcing this file only defines
# procs; `build_kolvar_out` draws the cell (needs common.tcl, units microns). Origin lower-left.
# Floorplan: the two six-unit arrays side by side on the south edge (CMU west, CDEC east; their
# bottom plates are one VSS metal3 plane with the south bar); above them the tap row: C1 at the
# north-west with its bottom plate (D) on the west edge, C2 over R2 and Rmu beside it, and the OUT
# strap along the north edge to the east edge. The decoupling's top net rises to the north edge at
# the east end, crossing under the OUT strap on metal3 (the one crossing this floorplan needs).
# Numbers marked (gen) are the kit generator's own geometry, relative to a device's origin.

namespace eval kolvar_out {
    variable vcnet VC        ;# top-plate net of XCDEC (M2's cascode bias; VDD in the first cut)
    variable lmu   3.5       ;# XRMU length (1.09 kOhm)
    variable lr2   0.51      ;# XR2 length (the generator draws l = 0.5 0.01 um under poly.1a)
    # XCMU west, under Rmu (its top plate cmu meets Rmu's foot); XCDEC east, so that its top net
    # leaves at the east end of the north edge, away from C1 and the D terminal
    variable xa    31.68                          ;# XCMU centre (gen 2 x 3 array: +-31.18, +-45.48)
    variable xb    [expr {$xa + 62.36 + 1.0}]     ;# XCDEC centre, 1.0 um apart (plates merge)
    variable yA    48.68                          ;# arrays' centre: bottom plates on the VSS bar
    variable yB0   [expr {$yA + 45.88 + 3.5}]     ;# tap row base, over the top-plate bars
    variable W     [expr {$xb + 31.68}]           ;# east edge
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

    # --- XCMU (cmu / VSS) and XCDEC (VC / VSS): 6 x 1.667 pF each, the generator's 2 x 3 arrays
    dev XCMU  sky130_fd_pr__cap_mim_m3_1 $xa $yA {w 28.72 l 28.72 nx 2 ny 3}
    dev XCDEC sky130_fd_pr__cap_mim_m3_1 $xb $yA {w 28.72 l 28.72 nx 2 ny 3}
    # bottom plates: columns and the two arrays joined in metal3, down into the VSS bar (south edge)
    rect metal3 [expr {$xa-0.7}] [expr {$yA-44.88}] [expr {$xa+0.7}] [expr {$yA+44.88}]
    rect metal3 [expr {$xb-0.7}] [expr {$yA-44.88}] [expr {$xb+0.7}] [expr {$yA+44.88}]
    rect metal3 [expr {$xa+31.0}] [expr {$yA-44.88}] [expr {$xb-31.0}] [expr {$yA+44.88}]
    rect metal3 0 0 $W [expr {$yA-44.7}]
    # top plates: cmu bar on to Rmu's foot; VC bar on to the VC riser at the east end, which goes
    # up on metal3 (starting 1.4 um above the MIM, capm.11) under the OUT strap to the north edge
    set xmu 49.0
    kolvar_out::topbar $xa $yA [expr {$xmu+0.8}] 2.0
    kolvar_out::topbar $xb $yA [expr {$W-6.0}] 3.0
    set xr [expr {$W-11.0}]
    rect metal3 $xr [expr {$yA+46.1}] [expr {$xr+4.0}] $yTop
    rect via3 [expr {$xr+0.1}] [expr {$yA+46.2}] [expr {$xr+3.9}] [expr {$yA+48.7}]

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
        [list $vcnet metal3 [expr {$W-11.0}] [expr {$yTop-1.0}] [expr {$W-7.0}] $yTop]]
}
