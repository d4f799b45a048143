# Kolvar layout: the hard macro, cell kolvar_macro (spice/kolvar_macro.spice): the core and the bias
# as one drawn cell, with the pins the receiver chip wires.
#   make layout    (Magic in batch, run in build/layout: every cell, kolvar_macro.gds and
#                   kolvar_macro.lef land there; then the antenna check, layout/antenna.tcl)
# The core (layout/kolvar_core.tcl) and the bias (layout/kolvar_bias.tcl) are built by their own
# scripts' procs; this script places them and draws the wires between them and to the macro's pins,
# rectangle by rectangle.
#
# Floorplan (x east, y north; um; the core at the origin, so the macro's lower-left corner, at the
# G pad's west edge and the south edge ys, lies west of and below the core):
#   kolvar_core at (0, 0), 222.3 x 173.0.
#   kolvar_bias north of it, its south edge at yb: its IREF pin straight over the core's IREF pin,
#     between the logic lines B3..B0 (west) and F2..F0 (east), which run straight north past it.
#   South strip (ys .. 0): the RF pads on metal5, 12 um deep: G (west of the core, straight down
#     from the core's G pin on its west edge), S (straight down from the core's S pin) and a VSS pad
#     beside S (Ls's ground return, over the core's south VSS bar).
#   East channel (east of the core), west to east (review R32): the RF_OUT lane (metal4 + metal5,
#     12 um, straight off the core's OUT pin down the core's east edge), a VSS lane (metal3 +
#     metal4 + metal5, 7 um; its own VSS pad on the south edge), the D lane (metal4 + metal5, 12 um)
#     and a VSS lane along the macro's east edge (4 um), 2 um apart; the two VSS lanes join on the
#     south edge (a metal3 bar under the RF_OUT and D pads, to the south VSS strip) and in the VSS
#     run. They are the band bank's return beside D's route, so that its current leaves little
#     flux through RF_OUT's lane; D and RF_OUT have no capacitance between them in the macro.
#   North channel (between the core and the bias), south to north: D's run (metal4 + metal5, from
#     the core's D pin east to the D lane, metal5 alone over the VSS lane), PD's run (metal2), the
#     VSS run (metal3 + metal4, 0.6 um over D's run, from the IREF planes east to both VSS lanes),
#     the VDD run (metal5). The tie: the core's VSS riser (between its PD riser and its D bus; the
#     band's VSS joins it) carried up into the VSS run. IREF rises straight between VSS shields:
#     metal2 line, metal2 VSS lines on both sides, a metal3 VSS plane over it that ends in the
#     bias's two VSS pins, a metal4 VSS plane over all.
#   North edge: VDD (over the core's VDD pin, metal3 + metal4, 8 um), B3..B0, PD (metal2 riser east
#     of the bias), F2..F0, VSS (a stub up from the VSS run, metal3 + metal4, 8 um).
#
# RF routes: series R from the layers' sheet resistance in Magic's sky130A deck (metal3 and metal4
# 0.047, metal5 0.029 ohm per square; metal3 + metal4 + metal5 stacked 0.013, metal4 + metal5 with
# via4 all along 0.018 ohm per square), over the length of the current's path from the pad's middle.
# L from the partial self-inductance of a straight flat bar, L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH
# (l, w, t in mm; t = 1.3 um), summed over the straight pieces (perpendicular pieces have no mutual
# inductance): 0.7 to 0.8 nH/mm at 12 um wide over these lengths, under the 1 nH/mm of a narrow
# line. The capacitance is the extraction's.
#   G:      metal3 + metal4 + metal5, 12 um wide, 21 um from the pad's middle to the middle of the
#           core's pin, then 2.2 um of metal3 across into the pin along its 28 um: R 0.03 ohm,
#           L 0.01 nH (Lg 7.8 nH: 0.1%).
#   S:      metal4 + metal5, 11 um wide, 6 um from the pad's middle to the core's pin: R 0.01 ohm,
#           L under 0.005 nH (Ls 1.1 nH: under 0.5%).
#   RF_OUT: metal4 + metal5, 8.25 um wide 8 um east off the core's OUT pin, then 12 um wide 130 um
#           south to the pad's middle: R 0.21 ohm, partial L 0.09 nH.
#   D:      metal4 + metal5, 12 um wide: 7 um up off the core's D pin, 135 um east (8 um of it
#           metal5 alone, over the VSS lane), 186 um south to the pad's middle: R 0.52 ohm, partial
#           L 0.23 nH, in series with Ld.
#   The D and RF_OUT lanes' mutual (0.05 nH) and the return beside them make the inductance the
#   circuit sees a matter of loops: the tank's (through D's route and the VSS return) and the
#   output's (through D's route, C1 and RF_OUT's route). Their figures, by partial inductances of
#   all the bars with the return's split, are beside LRD, LRO and KRDO in spice/kolvar.spice. None
#   is in the extraction (parasitics "c", no inductance): the top level carries every route's R
#   and L, their K, and the C the macro adds over the core's.

set here [file dirname [file normalize [info script]]]
drc off
units microns
source $here/common.tcl
set kolvar_core_no_run 1
source $here/kolvar_core.tcl
set kolvar_bias_no_run 1
source $here/kolvar_bias.tcl

namespace eval kolvar_macro {
    variable ys -12.0            ;# south edge: the RF pads' strip under the core
    variable gx {-13.5 -1.5}     ;# G's pad, west of the core (its west edge is the macro's): 1.34 um off
                                 ;# the core's corner MIM (capm.11)
    variable outl {224.0 236.0}  ;# RF_OUT lane (metal4 + metal5), along the core's east edge
    variable vl {238.0 245.0}    ;# VSS lane between RF_OUT and D (metal3 + metal4 + metal5): their return
    variable dl {247.0 259.0}    ;# D lane (metal4 + metal5)
    variable v3l {261.0 265.0}   ;# VSS lane east of D (metal3 + metal4 + metal5); its east edge is the macro's
    variable vnl {224.0 232.0}   ;# the VSS stub from the VSS run to the north edge (metal3 + metal4)
    variable ysb 3.0             ;# the south VSS bar under the RF_OUT and D pads (metal3): its height
    variable yd {174.0 186.0}    ;# D's run north of the core (metal4 + metal5)
    variable ypd {187.0 187.8}   ;# PD's run (metal2), under the VSS run
    variable yvs {186.6 193.5}   ;# VSS run (metal3 + metal4): D's run's return
    variable yvd {194.5 200.5}   ;# VDD run (metal5)
    variable yb 201.5            ;# the bias's south edge
    variable vddc {0.4 8.4}      ;# VDD column over the core's VDD pin (metal3 + metal4)
    variable ws 1.0              ;# IREF's metal2 shields: width, and their gap to the line
    variable gs 0.5
}

# A pin of the macro (layout/common.tcl's pin) with its port class and use, which the LEF writes
# as the pin's DIRECTION and USE.
proc kolvar_macro::mpin {name layer x0 y0 x1 y1 class use} {
    pin $name $layer $x0 $y0 $x1 $y1
    port class $class
    port use $use
}

# A pin of the core just built (the cell in the layout window): {layer x0 y0 x1 y1} of its label
# (core um = macro um).
proc kolvar_macro::cpin {net} {
    findlabel $net
    set b [box values]
    select clear; select area label
    set l [setlabel layer]
    select clear
    return [list $l {*}$b]
}

# A terminal of the bias moved to its origin (NTH among terminals of one net).
proc kolvar_macro::bpin {net bx by {nth 0}} {
    kolvar_core::term kolvar_bias $net $bx $by $nth
}

# Via arrays over the rectangle x0 y0 x1 y1 (the cut area): via2 from metal2 to metal3, via3 from
# metal3 to metal4, via4 from metal4 to metal5; every metal painted past it by its enclosure.
proc kolvar_macro::v2a {x0 y0 x1 y1} {
    rect metal2 [expr {$x0-0.1}] [expr {$y0-0.1}] [expr {$x1+0.1}] [expr {$y1+0.1}]
    rect metal3 [expr {$x0-0.1}] [expr {$y0-0.1}] [expr {$x1+0.1}] [expr {$y1+0.1}]
    rect via2 $x0 $y0 $x1 $y1
}
proc kolvar_macro::v3a {x0 y0 x1 y1} {
    rect metal3 [expr {$x0-0.1}] [expr {$y0-0.1}] [expr {$x1+0.1}] [expr {$y1+0.1}]
    rect metal4 [expr {$x0-0.1}] [expr {$y0-0.1}] [expr {$x1+0.1}] [expr {$y1+0.1}]
    rect via3 $x0 $y0 $x1 $y1
}
proc kolvar_macro::v4a {x0 y0 x1 y1} {
    rect metal4 $x0 $y0 $x1 $y1
    rect metal5 [expr {$x0-0.2}] [expr {$y0-0.2}] [expr {$x1+0.2}] [expr {$y1+0.2}]
    rect via4 $x0 $y0 $x1 $y1
}
# metal4 + metal5 strap with a via4 array all along (the RF routes)
proc kolvar_macro::m45 {x0 y0 x1 y1} {
    rect metal4 $x0 $y0 $x1 $y1
    rect metal5 $x0 $y0 $x1 $y1
    rect via4 [expr {$x0+0.2}] [expr {$y0+0.2}] [expr {$x1-0.2}] [expr {$y1-0.2}]
}

proc build_kolvar_macro {} {
    namespace upvar kolvar_macro ys ys gx gx vl vl v3l v3l vnl vnl ysb ysb outl outl dl dl yd yd ypd ypd yvs yvs \
        yvd yvd yb yb vddc vddc ws ws gs gs
    set cbox [build_kolvar_core]
    lassign $cbox cx0 cy0 cx1 cy1
    foreach net {G S D OUT VDD VSS IREF PD B3 B2 B1 B0 F2 F1 F0} {
        set cp($net) [kolvar_macro::cpin $net]
    }
    set bbox [build_kolvar_bias]
    lassign $bbox bx0 by0 bw bh                   ;# the bias's extent from its origin
    if {$bx0 < 0 || $by0 < 0} { error "kolvar_macro: the bias has geometry west or south of its origin" }
    # the bias: its IREF pin's middle over the core's IREF pin's middle
    lassign $cp(IREF) l ix0 iy0 ix1 iy1
    set xi [expr {($ix0 + $ix1) / 2.0}]
    lassign [kolvar_macro::bpin IREF 0 0] l a0 b0 a1 b1
    set bx [expr {round(($xi - ($a0 + $a1) / 2.0) * 200) / 200.0}]
    set yn [expr {$yb + $bh + 1.0}]                ;# north edge
    if {$bx < [lindex $cp(B0) 3] + 1.0} { error "kolvar_macro: the bias overlaps the B0 line" }
    set xpd [expr {$bx + $bw + 1.5}]              ;# PD's riser, east of the bias
    if {$xpd + 0.6 > [lindex $cp(F0) 1] - 1.0} { error "kolvar_macro: no room for PD east of the bias" }

    if {[cellname list exists kolvar_macro]} { cellname delete kolvar_macro }
    cellname create kolvar_macro
    load kolvar_macro
    box 0 0 0 0; getcell kolvar_core child 0 0
    box $bx $yb $bx $yb; getcell kolvar_bias child 0 0

    # --- G: the core's pin (metal3 on its west edge) joined along its length to a
    #     metal3 + metal4 + metal5 pad west of the core that ends on the south edge
    #     (12 um wide, 21 um to the pin's middle: 0.03 ohm, 0.01 nH)
    lassign [lrange $cp(G) 1 end] x0 y0 x1 y1
    lassign $gx g0 g1
    rect metal3 [expr {$g1-0.2}] $y0 $x1 $y1
    foreach m {metal3 metal4 metal5} { rect $m $g0 $ys $g1 $y1 }
    rect via3 [expr {$g0+0.2}] [expr {$ys+0.2}] [expr {$g1-0.2}] [expr {$y1-0.2}]
    rect via4 [expr {$g0+0.2}] [expr {$ys+0.2}] [expr {$g1-0.2}] [expr {$y1-0.2}]

    # --- S: the core's pin (metal4, south edge) straight down into a metal4 + metal5 pad
    #     (11 um wide, 6 um to the pin: 0.01 ohm, under 0.005 nH)
    lassign [lrange $cp(S) 1 end] s0 y0 s1 y1
    rect metal4 $s0 $ys $s1 $y1
    kolvar_macro::m45 $s0 $ys $s1 -0.3

    # --- VSS, south: the core's south bar (metal3) widened down to the south edge as far as the
    #     core's east edge; the pad beside S (metal3 + metal4 + metal5) under the bar's west end; a
    #     bar (metal3, ysb high) along the south edge under the RF_OUT and D pads to the two VSS lanes
    lassign [lrange $cp(VSS) 1 end] v0 y0 v1 y1
    lassign $vl va0 va1
    lassign $v3l vb0 vb1
    lassign $yvs h0 h1
    lassign $yd e0 e1
    rect metal3 $v0 $ys $cx1 [expr {($y0+$y1)/2}]
    rect metal3 $cx1 $ys $vb1 [expr {$ys+$ysb}]
    rect metal4 $v0 $ys $v1 -0.3
    rect via3 [expr {$v0+0.2}] [expr {$ys+0.2}] [expr {$v1-0.2}] -0.5
    kolvar_macro::m45 $v0 $ys $v1 -0.3
    # the VSS lane between RF_OUT and D: metal3 + metal4 + metal5 from the south edge (its pad) up
    # to 1.6 um under D's run, metal3 alone under D's run (D crosses on metal5), into the VSS run;
    # the VSS lane east of D: metal3 + metal4 + metal5 from the south edge into the VSS run
    set yv5 [expr {$e0-1.6}]
    rect metal3 $va0 $ys $va1 $h1
    kolvar_macro::m45 $va0 $ys $va1 $yv5
    rect via3 [expr {$va0+0.2}] [expr {$ys+0.2}] [expr {$va1-0.2}] [expr {$yv5-0.2}]
    rect metal3 $vb0 $ys $vb1 $h1
    kolvar_macro::m45 $vb0 $ys $vb1 $h1
    rect via3 [expr {$vb0+0.2}] [expr {$ys+0.2}] [expr {$vb1-0.2}] [expr {$h1-0.2}]

    # --- RF_OUT: the core's OUT pin (metal4, east edge) straight east into its lane, which runs
    #     down the core's east edge (metal4 + metal5, 12 um) to the south edge
    lassign [lrange $cp(OUT) 1 end] x0 o0 x1 o1
    lassign $outl r0 r1
    kolvar_macro::m45 $x0 $o0 $r1 $o1
    kolvar_macro::m45 $r0 $ys $r1 $o1

    # --- D: the core's D pin (metal4, north edge) up into D's run, east (metal5 alone over the VSS
    #     lane) and down its lane to the south edge (metal4 + metal5, 12 um)
    lassign [lrange $cp(D) 1 end] d0 y0 d1 y1
    lassign $dl q0 q1
    rect metal4 $d0 $y0 $d1 $e1
    kolvar_macro::m45 $d0 $e0 [expr {$va0-0.6}] $e1
    rect metal5 $d0 $e0 $q1 $e1
    kolvar_macro::m45 [expr {$va1+0.6}] $e0 $q1 $e1
    kolvar_macro::m45 $q0 $ys $q1 $e1

    # --- IREF: straight up on metal2 from the core's pin, via2 just under the bias, a metal3 stub
    #     into the bias's pin; metal2 VSS lines beside it, a metal3 VSS plane over it that runs
    #     into the bias's two VSS pins, a metal4 VSS plane over all
    set yj [expr {$yb - 1.0}]
    rect metal2 $ix0 $iy0 $ix1 [expr {$yj+0.19}]
    kolvar_core::v2 $xi $yj
    lassign [kolvar_macro::bpin IREF $bx $yb] l a0 b0 a1 b1
    rect metal3 $a0 [expr {$yj-0.19}] $a1 [expr {$b0+0.5}]
    set sw0 [expr {$ix0 - $gs - $ws}]; set sw1 [expr {$ix0 - $gs}]
    set se0 [expr {$ix1 + $gs}];       set se1 [expr {$ix1 + $gs + $ws}]
    set ysh [expr {$cy1 + 0.3}]
    foreach {x0 x1} [list $sw0 $sw1 $se0 $se1] {
        rect metal2 $x0 $ysh $x1 [expr {$yj-0.6}]
        kolvar_macro::v2a [expr {$x0+0.1}] [expr {$ysh+0.2}] [expr {$x1-0.1}] [expr {$yj-0.8}]
    }
    lassign [kolvar_macro::bpin VSS $bx $yb 0] l w0 b0 w1 b1
    lassign [kolvar_macro::bpin VSS $bx $yb 1] l u0 b0 u1 b1
    if {$w1 > $a0 - 1.0 || $u0 < $a1 + 1.0} { error "kolvar_macro: the bias's VSS pins do not flank IREF" }
    set p0 [expr {min($w0, $sw0)}]; set p1 [expr {max($u1, $se1)}]
    rect metal3 $p0 $ysh $p1 [expr {$yj-0.6}]
    rect metal3 $w0 $ysh $w1 [expr {$b0+0.5}]
    rect metal3 $u0 $ysh $u1 [expr {$b0+0.5}]
    rect metal4 $p0 $ysh $p1 [expr {$yb-0.3}]
    rect via3 [expr {$p0+0.2}] [expr {$ysh+0.2}] [expr {$p1-0.2}] [expr {$yj-0.8}]

    # --- VSS run (metal4) from the IREF planes east over D's run to the VSS lanes, with metal3
    #     under it east of the tie (but round the bias's PD drop); the tie: the core's VSS riser
    #     (metal3, between its PD riser and the D bus; the band's VSS joins it) carried up from its
    #     top into the run (metal3, metal4 over the core's edge), so that the band's return runs
    #     beside D's route all the way: the riser beside the D bus, the run over D's run, the lanes
    #     either side of D's lane. The stub from the run to the north edge (metal3 + metal4).
    rect metal4 $p0 $h0 $vb1 $h1
    lassign $kolvar_core::vssx t0 t1
    lassign [kolvar_core::term kolvar_dac VDD 0 $kolvar_core::yc] l x0 y0 x1 ydt
    set ytie [expr {$ydt + 1.0}]                  ;# the core's VSS crossing over the DAC: the riser's top
    rect metal3 $t0 $ytie $t1 $h1
    rect metal4 $t0 [expr {$cy1+0.5}] $t1 $h1
    rect via3 [expr {$t0+0.2}] [expr {$cy1+0.7}] [expr {$t1-0.2}] [expr {$h1-0.2}]
    lassign [kolvar_macro::bpin PD $bx $yb] l x0 y0 x1 y1
    foreach {a b} [list $t0 [expr {$x0-0.4}] [expr {$x1+0.4}] $vb1] {
        rect metal3 $a $h0 $b $h1
        rect via3 [expr {$a+0.2}] [expr {$h0+0.2}] [expr {$b-0.2}] [expr {$h1-0.2}]
    }
    lassign $vnl n0 n1
    rect metal3 $n0 $h0 $n1 $yn
    rect metal4 $n0 $h0 $n1 $yn
    rect via3 [expr {$n0+0.2}] [expr {$h1}] [expr {$n1-0.2}] [expr {$yn-0.2}]

    # --- PD: the core's pin up to PD's run (metal2), east past the bias to the riser up to the
    #     north edge; the bias's PD pin drops into the run
    lassign [lrange $cp(PD) 1 end] x0 y0 x1 y1
    lassign $ypd k0 k1
    set km [expr {($k0+$k1)/2}]
    rect metal3 $x0 $y0 $x1 [expr {$km+0.19}]
    kolvar_core::v2 [expr {($x0+$x1)/2}] $km
    rect metal2 $x0 $k0 [expr {$xpd+0.6}] $k1
    rect metal2 $xpd $k0 [expr {$xpd+0.6}] $yn
    lassign [kolvar_macro::bpin PD $bx $yb] l x0 y0 x1 y1
    rect metal3 $x0 [expr {$km-0.19}] $x1 [expr {$y0+0.5}]
    kolvar_core::v2 [expr {($x0+$x1)/2}] $km

    # --- VDD: the column over the core's pin up to the north edge (metal3 + metal4, via3 array),
    #     the run (metal5) east to the bias's VDD pin, which takes it down through via4 and via3
    lassign [lrange $cp(VDD) 1 end] x0 y0 x1 y1
    lassign $vddc c0 c1
    rect metal3 $x0 $y0 $x1 [expr {$y1+1.0}]
    rect metal3 $c0 [expr {$y1+0.5}] $c1 $yn
    rect metal4 $c0 [expr {$y1+0.5}] $c1 $yn
    rect via3 [expr {$c0+0.2}] [expr {$y1+0.7}] [expr {$c1-0.2}] [expr {$yn-0.2}]
    lassign $yvd t0 t1
    lassign [kolvar_macro::bpin VDD $bx $yb] l x0 y0 x1 y1
    rect metal5 $c0 $t0 $x1 $t1
    kolvar_macro::v4a [expr {$c0+0.2}] [expr {$t0+0.2}] [expr {$c1-0.2}] [expr {$t1-0.2}]
    kolvar_macro::v4a [expr {$x0+0.2}] [expr {$t0+0.2}] [expr {$x1-0.2}] [expr {$t1-0.2}]
    rect metal3 $x0 $t0 $x1 [expr {$y0+0.5}]
    rect metal4 $x0 $t0 $x1 $t1
    rect via3 [expr {$x0+0.2}] [expr {$t0+0.2}] [expr {$x1-0.2}] [expr {$t1-0.2}]

    # --- the logic lines straight up past the bias to the north edge (metal2)
    foreach net {B3 B2 B1 B0 F2 F1 F0} {
        lassign [lrange $cp($net) 1 end] x0 y0 x1 y1
        rect metal2 $x0 $y0 $x1 $yn
    }

    # --- the macro's pins, labelled in the schematic's order; VSS twice (south pad, north lane);
    #     each with the direction and use its LEF gives the receiver chip (LEF DIRECTION and USE:
    #     the RF pads analog, the supplies power and ground, the controls signal)
    set yt [expr {$yn - 1.0}]
    kolvar_macro::mpin G metal5 $g0 $ys $g1 0 input analog
    kolvar_macro::mpin S metal5 $s0 $ys $s1 -0.3 inout analog
    kolvar_macro::mpin D metal5 $q0 $ys $q1 0 inout analog
    kolvar_macro::mpin RF_OUT metal5 $r0 $ys $r1 0 output analog
    kolvar_macro::mpin VDD metal4 $c0 $yt $c1 $yn inout power
    kolvar_macro::mpin VSS metal5 $v0 $ys $v1 -0.3 inout ground
    kolvar_macro::mpin VSS metal5 $va0 $ys $va1 0 inout ground
    kolvar_macro::mpin PD metal2 $xpd $yt [expr {$xpd+0.6}] $yn input signal
    foreach net {B3 B2 B1 B0 F2 F1 F0} {
        lassign [lrange $cp($net) 1 end] x0 y0 x1 y1
        kolvar_macro::mpin $net metal2 $x0 $yt $x1 $yn input signal
    }
    kolvar_macro::mpin VSS metal4 $n0 $yt $n1 $yn inout ground
    select top cell
    return [box values]
}

# The LEF (review R33): each pin its labelled rectangle on its own metal (-pinonly keeps the rest of
# a pin's net out of the PIN), and li1 and metal1 to metal5 obstructed over the whole macro but for
# the pins and the spacing the writer leaves round them, so that no router runs over the RF core.
# Magic's -hide obstructs, on each layer, the extent of that layer's paint less the pins; the cell's
# OBS_BBOX property (internal units, set here after the .mag and the GDS are written, so neither
# keeps it) widens that to the whole macro on the layers that carry pins. li1 and metal1 carry none,
# and -hide leaves them at their paint's extent (the core's), so their OBS is rewritten as the
# macro's box. Every routing layer is then checked to be in the OBS.
proc kolvar_macro::write_lef {path} {
    select top cell
    units internal
    set ib [box values]
    units microns
    set b [box values]
    property OBS_BBOX $ib
    lef write $path -hide -pinonly
    set f [open $path]; set text [read $f]; close $f
    set full [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$b]
    set out {}; set inobs 0; set skip 0; set seen {}
    foreach line [split [string trimright $text "\n"] "\n"] {
        set t [string trim $line]
        if {$t eq "OBS"} { set inobs 1; lappend out $line; continue }
        if {$inobs && $t eq "END"} {
            foreach l {li1 met1} {
                if {$l ni $seen} { lappend out "      LAYER $l ;" $full; lappend seen $l }
            }
            set inobs 0; set skip 0; lappend out $line; continue
        }
        if {$inobs && [regexp {^LAYER (\S+) ;$} $t -> l]} {
            lappend seen $l
            set skip [expr {$l in {li1 met1}}]
            lappend out $line
            if {$skip} { lappend out $full }
            continue
        }
        if {$inobs && $skip} continue
        lappend out $line
    }
    foreach l {li1 met1 met2 met3 met4 met5} {
        if {$l ni $seen} { error "kolvar_macro: the LEF's OBS has no $l" }
    }
    set f [open $path w]; puts $f [join $out "\n"]; close $f
}

# Batch build: every cell into the current folder, the GDS, and the LEF.
if {![info exists kolvar_macro_no_run]} {
    puts "kolvar_macro: [time {set bbox [build_kolvar_macro]}]"
    writeall force
    cif ostyle gdsii
    gds write kolvar_macro.gds
    kolvar_macro::write_lef kolvar_macro.lef
    lassign $bbox x0 y0 x1 y1
    puts [format "kolvar_macro built: %.2f x %.2f um" [expr {$x1-$x0}] [expr {$y1-$y0}]]
    quit -noprompt
}
