# Kolvar layout: the band bank, cell kolvar_band (subcircuit kolvar_band, spice/kolvar_band.spice).
# Sourcing this file only defines procs; `build_kolvar_band` draws the cell (needs common.tcl, units
# microns). Origin at the lower-left corner. Floorplan, south to north:
#   VSS bus (metal2 + metal3, the south edge; its west end is the switches' VSS terminal)
#   switch row: XS2, XS1, XS0 under their units (sources down into the VSS bus, drains up to dK)
#   unit row: 4 + 2 + 1 MIM units, bit 2 at the west next to the D terminal (it carries 4/7 of the
#     bank current); the three hold resistors run under the units, in poly, below the bottom plates
#   D bus (metal4) over the top plates, along the north edge, D terminal at its west end
# East of the units: the three bit inverters, the F inputs (north edge) and VDD (south edge).
# Numbers marked (gen) are the kit generator's own geometry, relative to a device's origin.

namespace eval kolvar_band {
    variable yBus 4.2        ;# top of the VSS bus
    variable yS   6.5        ;# switch row centre: source plane reaches down to the bus
    variable yU   13.2       ;# unit row centre: drain via2 stays 0.1 clear of the MIM (capm.8)
    variable yD0  18.25      ;# D bus bottom: 0.4 over the bottom-plate metal4 strips (met4.5b)
    variable yTop 23.2       ;# D bus top = north edge (D bus 4.95 wide: about 0.5 ohm to bit 1)
    variable pu   10.8       ;# unit pitch within a bit (plates of one bit merge)
    variable pg   12.0       ;# pitch across bits: a MIM 1.34 um from another bit's metal3 (capm.11)
    # unit centres: bit 2 at the west (next to the D and VSS terminals), then bit 1, then bit 0
    variable xu2 [list 7.4 [expr {7.4+$pu}] [expr {7.4+2*$pu}] [expr {7.4+3*$pu}]]
    variable xu1 [list [expr {[lindex $xu2 end]+$pg}] [expr {[lindex $xu2 end]+$pg+$pu}]]
    variable xu0 [list [expr {[lindex $xu1 end]+$pg}]]
    variable xU1 [expr {[lindex $xu0 0]+5.395}]   ;# east edge of the unit row (gen plate 5.395)
    # hold-resistor rows: name, row y, bar centre x. A 56 um bar spans 4 or 5 units, so each bar's
    # dK end is placed under a gap of its own bit's plates where via2 may land (unit centre + 3.9
    # .. 4.8, clear of both MIMs): R2 at unit 2B, R1 at unit 1B, R0 at unit 0A
    variable rows {R2 10.8 48.5 R1 13.2 41.0 R0 15.6 53.0}
    # the fKb route of each bar: fKb tap height on its inverter, inverter, x of the metal2 jog
    # (bars lowest to highest go to taps lowest to highest, jogs west to east: no crossings)
    variable taps {R2 {9.2 2 81.0} R1 {9.9 1 81.7} R0 {10.6 0 82.4}}
    # inverters: x of each and the row base y; per bit the F feed line under the VSS bus (y), its
    # metal1 riser (x) and the branch from the F pin (y), ordered so that no two of them cross
    variable xinv {0 85.3 1 88.9 2 92.5}
    variable yInv 8.0
    variable fline {0 {2.9 81.0 18.4} 1 {2.1 81.7 17.4} 2 {1.3 82.4 16.4}}
    variable xEnd 97.3       ;# east edge
}

# Via stack over a rectangle from layer index lo to hi (0 li, 1 metal1 ... 5 metal5); the metals are
# painted 0.06 past the cut area so that every enclosure rule holds.
proc kolvar_band::stack {x0 y0 x1 y1 lo hi} {
    set met {li metal1 metal2 metal3 metal4 metal5}
    set via {mcon via1 via2 via3 via4}
    for {set k $lo} {$k <= $hi} {incr k} {
        set g [expr {$k == 0 ? 0 : 0.06}]
        rect [lindex $met $k] [expr {$x0-$g}] [expr {$y0-$g}] [expr {$x1+$g}] [expr {$y1+$g}]
    }
    for {set k $lo} {$k < $hi} {incr k} { rect [lindex $via $k] $x0 $y0 $x1 $y1 }
}

# One nfet switch, nf fingers of 2 um at (xc, yS): every finger fed from both ends (poly bars,
# R15-style), drains (odd stripes) up into a metal2 plane with via2 to the dK metal3 strap, sources
# (even stripes) down into a metal2 plane that is the VSS bus; gate bars joined at the east end and
# taken down to the F feed line at yF. Returns the x of the joiner.
proc kolvar_band::switch {name nf xc yF} {
    variable yS; variable yBus
    set h [expr {$nf * 0.24}]
    dev $name sky130_fd_pr__nfet_01v8 $xc $yS [list w 2 l 0.15 nf $nf]
    # poly bars along both contact rows (gen: 2 um fingers, rows at +-1.11 .. 1.44)
    rect poly [expr {$xc-$h+0.165}] [expr {$yS+1.11}] [expr {$xc+$h-0.165}] [expr {$yS+1.44}]
    rect poly [expr {$xc-$h+0.165}] [expr {$yS-1.44}] [expr {$xc+$h-0.165}] [expr {$yS-1.11}]
    # source / drain stripes widened to the via1 width; drains via1 on the upper half, sources lower
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc - $h + 0.48*$i}]
        rect metal1 [expr {$x-0.13}] [expr {$yS-1.0}] [expr {$x+0.13}] [expr {$yS+1.0}]
        if {$i % 2} {
            rect via1 [expr {$x-0.13}] [expr {$yS+0.26}] [expr {$x+0.13}] [expr {$yS+0.9}]
        } else {
            rect via1 [expr {$x-0.13}] [expr {$yS-0.9}] [expr {$x+0.13}] [expr {$yS-0.26}]
        }
    }
    # drain plane (metal2) and its via2 array to the dK strap (metal3)
    set xd [expr {$h - 0.28}]
    rect metal2 [expr {$xc-$xd}] [expr {$yS+0.14}] [expr {$xc+$xd}] [expr {$yS+2.3}]
    rect via2 [expr {$xc-$xd+0.06}] [expr {$yS+0.3}] [expr {$xc+$xd-0.06}] [expr {$yS+2.1}]
    # source plane (metal2), continuous with the VSS bus below it
    rect metal2 [expr {$xc-$h-0.2}] $yBus [expr {$xc+$h+0.2}] [expr {$yS-0.14}]
    # guard ring (the body): its lower side to the source plane by mcon, metal1 and via1
    rect mcon [expr {$xc-$h}] [expr {$yS-1.87}] [expr {$xc+$h}] [expr {$yS-1.70}]
    rect metal1 [expr {$xc-$h-0.06}] [expr {$yS-1.92}] [expr {$xc+$h+0.06}] [expr {$yS-1.66}]
    rect via1 [expr {$xc-$h+0.1}] [expr {$yS-1.92}] [expr {$xc+$h-0.1}] [expr {$yS-1.66}]
    # gate bars over both rows of gate pads, joined at the east end, down to the F feed line
    set xj [expr {$xc + $h + 0.75}]
    rect metal1 [expr {$xc-$h+0.09}] [expr {$yS+1.16}] [expr {$xj+0.3}] [expr {$yS+1.39}]
    rect metal1 [expr {$xc-$h+0.09}] [expr {$yS-1.39}] [expr {$xj+0.3}] [expr {$yS-1.16}]
    rect metal1 $xj [expr {$yF-0.15}] [expr {$xj+0.3}] [expr {$yS+1.39}]
    return $xj
}

# One bit inverter at x (row base yInv): nfet at yInv+1.9, pfet at yInv+5.3; gates joined between
# them (F tap at yInv+3.6), drains joined on the west side (fKb tap at yTap), sources to the VSS and
# VDD rails with the guard rings tied where the source straps cross them.
proc kolvar_band::inverter {k x yTap} {
    variable yInv
    set yn [expr {$yInv+1.9}]; set yp [expr {$yInv+5.3}]
    dev XNI$k sky130_fd_pr__nfet_01v8 $x $yn {w 0.42 l 0.5}
    dev XPI$k sky130_fd_pr__pfet_01v8 $x $yp {w 0.84 l 0.5}
    # gate join (gen pads: nfet top 0.37 .. 0.6, pfet bottom -0.855 .. -0.625)
    rect metal1 [expr {$x-0.23}] [expr {$yn+0.37}] [expr {$x+0.23}] [expr {$yp-0.625}]
    # sources: east over the ring (mcon ties the ring there), then down to the VSS rail (nfet) or
    # up to the VDD rail (pfet), clear of the gate pads
    foreach {yc yr} [list $yn [expr {$yInv+0.25}] $yp [expr {$yInv+7.55}]] {
        rect metal1 [expr {$x+0.28}] [expr {$yc-0.12}] [expr {$x+1.3}] [expr {$yc+0.12}]
        rect mcon [expr {$x+0.88}] [expr {$yc-0.085}] [expr {$x+1.05}] [expr {$yc+0.085}]
        rect metal1 [expr {$x+1.0}] [expr {min($yc,$yr)}] [expr {$x+1.3}] [expr {max($yc,$yr)}]
    }
    # drains: stubs west to the join at x-1.6 .. -1.3
    rect metal1 [expr {$x-1.6}] [expr {$yn-0.1}] [expr {$x-0.28}] [expr {$yn+0.1}]
    rect metal1 [expr {$x-1.6}] [expr {$yp-0.1}] [expr {$x-0.28}] [expr {$yp+0.1}]
    rect metal1 [expr {$x-1.6}] [expr {min($yTap,$yn)-0.2}] [expr {$x-1.3}] [expr {$yp+0.1}]
    rect via1 [expr {$x-1.58}] [expr {$yTap-0.13}] [expr {$x-1.32}] [expr {$yTap+0.13}]
}

proc build_kolvar_band {} {
    namespace upvar kolvar_band yBus yBus yS yS yU yU yD0 yD0 yTop yTop xu2 xu2 xu1 xu1 xu0 xu0 \
        xU1 xU1 rows rows taps taps xinv xinv yInv yInv fline fline xEnd xEnd
    # a fresh cell, never one read from disk
    if {[cellname list exists kolvar_band]} { cellname delete kolvar_band }
    cellname create kolvar_band
    load kolvar_band
    box 0 0 0 0

    # --- MIM units (0.165 pF, 8.93 um): top plate D, bottom plate dK. Each unit is its own instance
    #     (its own mismatch draw); the plates of one bit merge in metal3 along the row.
    foreach {bit xs} [list 2 $xu2 1 $xu1 0 $xu0] {
        set n 0
        foreach x $xs {
            dev XC${bit}[string index ABCD $n] sky130_fd_pr__cap_mim_m3_1 $x $yU {w 8.93 l 8.93}
            # top-plate stub (gen plate -5.0 .. 3.54) up to the D bus
            rect metal4 [expr {$x-5.0}] [expr {$yU+4.2}] [expr {$x+3.54}] $yD0
            incr n
        }
        # one metal3 bottom plate per bit (gen plate -5.395 .. 5.395, +-4.665)
        rect metal3 [expr {[lindex $xs 0]-5.395}] [expr {$yU-4.665}] \
            [expr {[lindex $xs end]+5.395}] [expr {$yU+4.665}]
    }
    # D bus: metal4 over the top-plate stubs; the D terminal is its west end
    rect metal4 0 $yD0 [expr {[lindex $xu0 0]+3.54}] $yTop

    # --- VSS bus along the south edge: metal2 and metal3 joined by a via2 array (about 0.5 ohm
    #     from XS1 to the west terminal), metal2 on to the inverters' VSS riser at the east
    rect metal2 0 0 [expr {$xEnd-2.0}] $yBus
    rect metal3 0 0 $xU1 $yBus
    rect via2 0.3 0.3 [expr {$xU1-0.3}] [expr {$yBus-0.3}]

    # --- switches under their units (drain up to the bit's plates, source down to the bus); F feed
    #     lines run west on metal1 under the bus, F0's nearest to the switches so that none cross
    foreach {name nf bit xs} [list XS2 48 2 $xu2 XS1 24 1 $xu1 XS0 12 0 $xu0] {
        set xc [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        lassign [dict get $fline $bit] yF xv
        set xj [kolvar_band::switch $name $nf $xc $yF]
        rect metal1 $xj [expr {$yF-0.15}] [expr {$xv+0.3}] [expr {$yF+0.15}]
        # dK strap: metal3 from the drain via2 array straight up into the plates (short, wide)
        set xd [expr {$nf*0.24 - 0.28}]
        rect metal3 [expr {$xc-$xd}] [expr {$yS+0.25}] [expr {$xc+$xd}] [expr {$yU-4.6}]
    }

    # --- hold resistors (51 kOhm) under the unit row, in poly below the bottom plates (they carry
    #     no RF current; the plates shield them from D). The generator draws the bar north-south;
    #     it is turned to run east-west. West end of R2 and east ends of R1 and R0 are dK (via stack
    #     up to their own plates); the other ends are fKb, taken east on metal2 over the lower side
    #     of each guard ring to the inverters. Rings tie to VSS at their west ends by metal1 to a
    #     metal2 strap on the west edge, up from the VSS bus.
    rect metal2 0 0 1.5 [expr {[lindex $rows 7]+0.5}]
    foreach {name y c} $rows {
        dev X$name sky130_fd_pr__res_high_po_0p35 0 0 {l 50}
        select cell X$name; clockwise 90
        select cell X$name; set b [box values]
        move e [expr {$c - ([lindex $b 0]+[lindex $b 2])/2.0}]
        move n [expr {$y - ([lindex $b 1]+[lindex $b 3])/2.0}]
        select clear
        # end pads (gen: 24.945 .. 27.05 from the centre), widened for via1
        set pw [list [expr {$c-27.05}] [expr {$c-24.945}]]
        set pe [list [expr {$c+24.945}] [expr {$c+27.05}]]
        foreach p [list $pw $pe] {
            rect metal1 [lindex $p 0] [expr {$y-0.2}] [lindex $p 1] [expr {$y+0.2}]
        }
        if {$name eq "R2"} { set pd $pw; set pf $pe } else { set pd $pe; set pf $pw }
        # dK end: metal1 -> metal3 (the bit's bottom plate), via2 under the plates' gap
        set xm [expr {([lindex $pd 0]+[lindex $pd 1])/2.0}]
        kolvar_band::stack [expr {$xm-0.5}] [expr {$y-0.13}] [expr {$xm+0.5}] [expr {$y+0.13}] 1 2
        rect via2 [expr {$xm-0.45}] [expr {$y-0.14}] [expr {$xm+0.45}] [expr {$y+0.14}]
        rect metal3 [expr {$xm-0.6}] [expr {$y-0.3}] [expr {$xm+0.6}] [expr {$y+0.3}]
        # fKb end: metal1 -> metal2, then east along the ring's lower side to the inverter
        lassign [dict get $taps $name] yTap k xjog
        set xm [expr {([lindex $pf 0]+[lindex $pf 1])/2.0}]
        kolvar_band::stack [expr {$xm-0.5}] [expr {$y-0.13}] [expr {$xm+0.5}] [expr {$y+0.13}] 1 2
        set yt [expr {$y - 0.74}]
        rect metal2 [expr {$xm-0.15}] [expr {$yt-0.15}] [expr {$xm+0.15}] [expr {$y+0.19}]
        rect metal2 [expr {$xm-0.15}] [expr {$yt-0.15}] [expr {$xjog+0.15}] [expr {$yt+0.15}]
        rect metal2 [expr {$xjog-0.15}] [expr {$yTap-0.15}] [expr {$xjog+0.15}] [expr {$yt+0.15}]
        rect metal2 [expr {$xjog-0.15}] [expr {$yTap-0.15}] \
            [expr {[dict get $xinv $k]-1.2}] [expr {$yTap+0.15}]
        # ring tie (gen: ring end at 27.56 .. 27.73 from the centre) to the west VSS strap
        set xr [expr {$c-27.73}]
        rect mcon $xr [expr {$y-0.085}] [expr {$xr+0.17}] [expr {$y+0.085}]
        rect metal1 0.3 [expr {$y-0.115}] [expr {$xr+0.23}] [expr {$y+0.115}]
        kolvar_band::stack 0.5 [expr {$y-0.13}] 1.0 [expr {$y+0.13}] 1 2
    }

    # --- bit inverters (static logic) in a row east of the units, away from the D bus; VSS rail
    #     (metal1) at yInv, VDD rail at yInv+7.3, one n-well over the three pfets
    set x0 [expr {[dict get $xinv 0]-1.8}]
    rect metal1 $x0 $yInv [expr {$xEnd-2.0}] [expr {$yInv+0.5}]
    rect metal1 $x0 [expr {$yInv+7.3}] $xEnd [expr {$yInv+7.8}]
    rect nwell [expr {[dict get $xinv 0]-1.23}] [expr {$yInv+3.785}] \
        [expr {[dict get $xinv 2]+1.23}] [expr {$yInv+6.815}]
    foreach {k yTap} {0 10.6 1 9.9 2 9.2} {
        set x [dict get $xinv $k]
        kolvar_band::inverter $k $x $yTap
        # F: from the north-edge pin (metal2) down to the gate join; a metal1 branch west to the
        # riser that feeds the switch's F line under the VSS bus
        lassign [dict get $fline $k] yF xv yBr
        rect metal2 [expr {$x-0.2}] [expr {$yInv+3.4}] [expr {$x+0.2}] $yTop
        rect via1 [expr {$x-0.13}] [expr {$yInv+3.47}] [expr {$x+0.13}] [expr {$yInv+3.73}]
        rect metal1 $xv [expr {$yBr-0.15}] [expr {$x+0.2}] [expr {$yBr+0.15}]
        rect via1 [expr {$x-0.13}] [expr {$yBr-0.13}] [expr {$x+0.13}] [expr {$yBr+0.13}]
        rect metal1 $xv [expr {$yF-0.15}] [expr {$xv+0.3}] [expr {$yBr+0.15}]
    }
    # VSS riser (bus to the VSS rail) and VDD riser (VDD rail to the south edge)
    set xs [expr {$xEnd-3.0}]
    rect metal2 $xs 0 [expr {$xs+1.0}] [expr {$yInv+0.5}]
    rect via1 [expr {$xs+0.1}] [expr {$yInv+0.12}] [expr {$xs+0.9}] [expr {$yInv+0.38}]
    rect metal2 [expr {$xEnd-1.4}] 0 $xEnd [expr {$yInv+7.8}]
    rect via1 [expr {$xEnd-1.3}] [expr {$yInv+7.42}] [expr {$xEnd-0.1}] [expr {$yInv+7.68}]

    # --- terminals (labelled ports at the edges)
    foreach t [kolvar_band_terminals] { pin {*}$t }
}

# Terminals {net layer x0 y0 x1 y1} in the cell's coordinates (ports are the same rectangles).
proc kolvar_band_terminals {} {
    namespace upvar kolvar_band yBus yBus yD0 yD0 yTop yTop xinv xinv xEnd xEnd
    set t [list \
        [list D metal4 0 $yD0 2.0 $yTop] \
        [list VSS metal3 0 0 1.5 $yBus] \
        [list VSS metal2 0 0 [expr {$xEnd-2.0}] 1.0] \
        [list VDD metal2 [expr {$xEnd-1.4}] 0 $xEnd 1.0]]
    foreach k {2 1 0} {
        set x [dict get $xinv $k]
        lappend t [list F$k metal2 [expr {$x-0.2}] [expr {$yTop-0.5}] [expr {$x+0.2}] $yTop]
    }
    return $t
}
