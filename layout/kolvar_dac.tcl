# Kolvar layout: the bias DAC, cell kolvar_dac (subcircuit kolvar_dac, spice/kolvar_dac.spice).
# Sourcing this file only defines procs; `build_kolvar_dac` draws the cell (needs common.tcl, units
# microns). Origin at the lower-left corner. Floorplan, south to north:
#   the unit array: XMD and every leg unit, separate instances of one generated PMOS unit, all in
#     the same orientation, common-centroid about the diode, inside a ring of dummy units (all
#     terminals VDD). Neighbouring units share their guard-ring strips (the n-well tap, VDD). In
#     every row the gate lines IREF, g3..g0 and VDD run on metal2 across the units; the legs'
#     drains go up to a metal3 IOUT strap per row, and the straps meet a metal3 IOUT spine down the
#     array's centre line to the south edge. The VDD spine (metal3) stands on the west dummy column,
#     and beside it the VC riser (XLVC's drain line, to the south-edge pin and up to XMVC); the gate
#     lines end on a metal3 comb over the east dummy column, which rises to the logic.
#   the north channel: metal3 from each bit's gate line g<k> in the logic east to its comb column.
#   the logic row (L = 0.5 devices): VSS rail, NMOS row, gate channel, PMOS row, VDD rail; from west
#     to east the VC diode XMVC and clamp XMCV (when drawn), the PD inverter, bits 3..0 (NAND2,
#     inverter, pass nfet, pull-up pfet), XMPU. XMVC's source resistor XRVC (when drawn) lies in
#     the north channel. Pins on the north edge; IOUT and VC on the south edge, away from the logic.
#
# The array as drawn (review R28), north up; unit pitch 12.59 um east-west, 9.66 um north-south.
# D the diode XMD, V the VC leg XLVC, B a base leg, 0..3 a leg of bit 0..3, d a dummy:
#
#       d  d  d  d  d  d  d        d: the dummy ring, and six inner dummies in the three slot
#       d  d  3  B  1  d  d           pairs farthest from the centre
#       d  d  3  V  2  3  d        D: the centre slot; every other unit's slot has its point
#       d  2  3  D  3  2  d           mirror about D holding a unit of the same group, or (for
#       d  3  2  0  3  d  d           the two single units, bit 0 and V) each other
#       d  d  1  B  3  d  d        B, 1, 2, 3: each group's centroid on D's centre (pairs nearest
#       d  d  d  d  d  d  d           the centre first, shared between the groups in proportion)
#
#   Why: a leg's current follows the difference of its threshold from the diode's, so a linear
#   gradient cancels only when each group's legs have their centroid on the diode: 5 x 5 is the
#   smallest odd array (with a centre slot) that holds the 19 units. Bit 0's single leg takes the
#   slot next to D (9.66 um south, the nearer pitch), and V the mirror slot north of D: the two
#   single units balance each other, and IOUT's centroid is off D only by bit 0's one leg. A
#   5 x 5 array keeps the 5 columns of the logic row's width and the south-edge terminals; the
#   cell is one unit row (9.66 um) taller than the 5 x 4 array it replaces, whose diode sat 4.8 um
#   off the legs' centroid and whose VC leg sat in a corner.
# Numbers marked (gen) are the kit generator's own geometry, relative to a device's origin.

namespace eval kolvar_dac {
    # --- the schematic's numbers: each is one edit when spice/kolvar_dac.spice changes
    variable unit  {40 2 5}     ;# the matched PMOS unit: total w, l, nf, as in the netlist
    variable nbase 2            ;# base units on the IREF line (always on)
    variable mult  1            ;# units per LSB: bit k has mult * 2^k units
    variable vc    1            ;# 1: the VC leg XLVC (a unit on the IREF line) and its diode XMVC
    # --- the VC generator, one edit each with its netlist line. Both scale with the unit current
    #     IREF (set in kolvar_bias): XMVC's w with IREF (the same current density), XRVC's l as
    #     1 / IREF (the same drop). Drawn DRC and LVS clean with w from 1.05 to 1.40 and l from
    #     10.0 to 14.4.
    variable vcw 1.40           ;# XMVC w: diode: M2's L, 30 uA/um at 42.5 uA (M2: about 19 uA/um at the tt trim)
    variable vcl 0.15           ;# XMVC l: M2's length
    variable vcres 8.5         ;# XRVC l: 8.6 kOhm: 0.36 V at 42.5 uA sets x's level (res_high_po_0p35, XMVC's source to VSS); 0: none
    variable vcclamp 1          ;# 1: XMCV, VC to VSS in power-down (nfet_01v8 w 0.42 l 0.5)
    # --- the array: inner columns and rows (the dummy ring adds one all round), both odd so that
    #     the diode has the centre slot. 5 x 5 holds the 19 units (diode, VC leg, 2 base legs, 15
    #     bit legs) and six inner dummies, and is as wide as the logic row above it.
    variable ci 5
    variable ri 5
    # --- the logic's devices: w of each (l = 0.5 for all), as in the netlist
    variable ldw {XMIP 0.84 XMIN 0.42 XMPU 0.42 NP 0.84 NN 0.84 IP 0.84 IN 0.42 S 0.42 U 0.42}
    variable bitpitch 12.8      ;# one bit: four columns 3.0 apart and the gaps for its verticals
}

# --- small drawing helpers: v1, v2, hline, vline from layout/common.tcl (kolvar_draw)
namespace eval kolvar_dac { namespace import ::kolvar_draw::* }

# --- the unit's geometry from its parameters (gen: finger pitch l + 0.29, ring strip centre 0.57
#     past the outer stripes and 0.83 past the diffusion); neighbours sit one ring pitch apart
proc kolvar_dac::ugeo {} {
    variable unit
    lassign $unit w l nf
    set fw [expr {double($w)/$nf}]
    # eight tracks of vias 0.5 apart must fit on the stripes
    if {$fw < 4.5} { error "kolvar_dac: finger width $fw under 4.5 um: no room for the tracks" }
    set pf [expr {$l + 0.29}]
    set hx [expr {$nf*$pf/2.0 + 0.57}]
    set hy [expr {$fw/2.0 + 0.83}]
    # metal2 tracks across a unit row, top (next to the gate bar) to bottom, inside the stripes
    set tp [expr {min(1.0, ($fw - 1.0)/7.0)}]
    set t {}
    set i 0
    foreach net {IREF g3 g2 g1 g0 VC IOUT VDD} {
        dict set t $net [expr {$fw/2.0 - 0.5 - $i*$tp}]
        incr i
    }
    return [dict create fw $fw l $l nf $nf pf $pf hx $hx hy $hy px [expr {2*$hx}] \
        py [expr {2*$hy}] t $t mw [expr {min(0.4, $tp - 0.28)}]]
}

# --- common-centroid placement of the inner array. Slots pair by point symmetry about the centre;
#     pairs are taken nearest the centre first. The diode takes the centre slot (an array without
#     one is refused: review R28); each other group with an odd count puts one unit into a pair of
#     singles; the remaining pairs go to the groups in proportion, so that every group spreads
#     from the centre outwards. Unused slots (outermost) hold dummies.
#     Returns a dict "col,row" -> {instance gate drain} in inner-array indices.
proc kolvar_dac::placement {} {
    variable ci; variable ri; variable nbase; variable mult; variable vc
    set g [ugeo]
    set px [dict get $g px]; set py [dict get $g py]
    set pairs {}; set centre {}
    for {set i 0} {$i < $ci} {incr i} {
        for {set j 0} {$j < $ri} {incr j} {
            set pi [expr {$ci-1-$i}]; set pj [expr {$ri-1-$j}]
            set d [expr {hypot(($i-($ci-1)/2.0)*$px, ($j-($ri-1)/2.0)*$py)}]
            if {$i == $pi && $j == $pj} {
                set centre "$i,$j"
            } elseif {$i*$ri+$j < $pi*$ri+$pj} {
                lappend pairs [list $d "$i,$j" "$pi,$pj"]
            }
        }
    }
    if {$centre eq ""} {
        error "kolvar_dac: a $ci x $ri array has no centre slot for the diode: use odd sizes"
    }
    set pairs [lsort -real -index 0 $pairs]
    # groups: name, instances, gate net, drain net (singles are taken in this order)
    set groups [list [list D XMD IREF IREF]]
    set u {}
    for {set n 0} {$n < $mult} {incr n} { lappend u XL0_$n }
    lappend groups [list b0 $u g0 IOUT]
    if {$vc} { lappend groups [list V XLVC IREF VC] }
    set b {}
    for {set n 0} {$n < $nbase} {incr n} { lappend b XLB$n }
    lappend groups [list B $b IREF IOUT]
    foreach k {1 2 3} {
        set u {}
        for {set n 0} {$n < $mult*(1<<$k)} {incr n} { lappend u XL${k}_$n }
        lappend groups [list b$k $u g$k IOUT]
    }
    set place {}
    set singles {}
    set full {}
    foreach grp $groups {
        lassign $grp name insts gate drain
        if {$name eq "D"} {
            dict set place $centre [list XMD IREF IREF]
            continue
        }
        if {[llength $insts] % 2} {
            lappend singles [list [lindex $insts 0] $gate $drain]
            set insts [lrange $insts 1 end]
        }
        set pl {}
        foreach {a c} $insts { lappend pl [list [list $a $gate $drain] [list $c $gate $drain]] }
        if {[llength $pl]} { lappend full $pl }
    }
    if {[llength $singles] % 2} { lappend singles {} }
    set need [expr {[llength $singles]/2}]
    foreach pl $full { incr need [llength $pl] }
    if {$need > [llength $pairs]} {
        error "kolvar_dac: $need slot pairs needed, [llength $pairs] in a $ci x $ri array"
    }
    # pairs of two singles take the innermost slot pairs; a single left over (its partner slot
    # a dummy) takes the outermost pair in use, so that no dummy sits near the centre
    set k 0
    set last [expr {$need - 1}]
    foreach {a c} $singles {
        if {$c eq ""} {
            dict set place [lindex $pairs $last 1] $a
            set last [expr {$last - 1}]
            continue
        }
        dict set place [lindex $pairs $k 1] $a
        dict set place [lindex $pairs $k 2] $c
        incr k
    }
    # the full pairs, each group in proportion to its count (largest shortfall first)
    set tot [expr {$last + 1 - $k}]
    set got [lrepeat [llength $full] 0]
    for {set t 0} {$t < $tot} {incr t} {
        set best -1; set bs -1e9
        for {set q 0} {$q < [llength $full]} {incr q} {
            set n [llength [lindex $full $q]]
            if {[lindex $got $q] >= $n} continue
            set s [expr {$n*($t+1.0)/$tot - [lindex $got $q]}]
            if {$s > $bs + 1e-9} { set bs $s; set best $q }
        }
        lassign [lindex $pairs $k] d s1 s2
        lassign [lindex $full $best [lindex $got $best]] u1 u2
        dict set place $s1 $u1
        dict set place $s2 $u2
        lset got $best [expr {[lindex $got $best]+1}]
        incr k
    }
    return $place
}

# --- one unit at (cx, cy) wired for its role: gate bar over the top gate pads, a metal1 jumper
#     down to the gate net's track (gen pads fw/2+0.205 .. +0.435); sources (even stripes) to the
#     VDD track, drains (odd stripes) to the drain net's track; the west ring strip tied to VDD.
#     IOUT drains meet on a metal2 strip and go up to the row's metal3 strap.
proc kolvar_dac::unit {inst cd cx cy gate drain} {
    set g [ugeo]
    dict with g {}
    box $cx $cy $cx $cy; getcell $cd child 0 0; identify $inst
    set x0 [expr {$cx - $nf*$pf/2.0}]
    rect metal1 [expr {$x0+0.165}] [expr {$cy+$fw/2.0+0.205}] \
        [expr {$cx+$nf*$pf/2.0-0.165}] [expr {$cy+$fw/2.0+0.435}]
    set jx [expr {$x0 + $pf/2.0}]
    set yg [expr {$cy + [dict get $t $gate]}]
    rect metal1 [expr {$jx-0.15}] [expr {$yg-0.16}] [expr {$jx+0.15}] [expr {$cy+$fw/2.0+0.435}]
    v1 $jx $yg
    set ys [expr {$cy + [dict get $t VDD]}]
    set yd [expr {$cy + [dict get $t $drain]}]
    for {set i 0} {$i <= $nf} {incr i} {
        v1 [expr {$x0 + $i*$pf}] [expr {$i % 2 ? $yd : $ys}]
    }
    if {$drain eq "IOUT"} {
        set xa [expr {$x0 + $pf}]
        set xb [expr {$x0 + (($nf % 2) ? $nf : $nf-1)*$pf}]
        hline metal2 [expr {$xa-0.16}] [expr {$xb+0.16}] $yd $mw
        v2 [expr {($xa+$xb)/2.0}] $yd
    }
    # ring tie (gen ring strip at the unit's edge, li, 0.17 wide)
    set xr [expr {$cx - $hx}]
    rect mcon [expr {$xr-0.085}] [expr {$ys+0.4}] [expr {$xr+0.085}] [expr {$ys+0.75}]
    rect metal1 [expr {$xr-0.13}] [expr {$ys-0.16}] [expr {$xr+0.13}] [expr {$ys+0.81}]
    v1 $xr $ys
}

# --- a logic device: PMOS with its gate contact at the bottom only (topc 0), its top ring strip on
#     the line yr; NMOS with its gate contact at the top only (botc 0), its bottom ring strip on yr.
#     Returns {stripe-offset stripe-y0 stripe-y1 pad-y0 pad-y1} in cell coordinates.
#     (gen, l = 0.5 family: half height w/2 + 0.655 (p) or w/2 + 0.63 (n); stripes at
#     +-(l/2 + 0.145), 0.475 from the ring line; the pad 0.16 (n) or 0.205 (p) past the stripes)
proc kolvar_dac::ldev {inst type w l x yr} {
    if {$type eq "p"} {
        set h [expr {$w/2.0 + 0.655}]
        dev $inst sky130_fd_pr__pfet_01v8 $x [expr {$yr-$h}] [list w $w l $l topc 0]
        set r [list [expr {$l/2.0+0.145}] [expr {$yr-0.475-$w}] [expr {$yr-0.475}] \
            [expr {$yr-$w-0.91}] [expr {$yr-$w-0.68}]]
        # ring tie under the VDD rail
        rect mcon [expr {$x-0.3}] [expr {$yr-0.085}] [expr {$x+0.3}] [expr {$yr+0.085}]
    } else {
        set h [expr {$w/2.0 + 0.63}]
        dev $inst sky130_fd_pr__nfet_01v8 $x [expr {$yr+$h}] [list w $w l $l botc 0]
        set r [list [expr {$l/2.0+0.145}] [expr {$yr+0.475}] [expr {$yr+0.475+$w}] \
            [expr {$yr+$w+0.635}] [expr {$yr+$w+0.865}]]
        rect mcon [expr {$x-0.3}] [expr {$yr-0.085}] [expr {$x+0.3}] [expr {$yr+0.085}]
    }
    return $r
}

# A stripe of a logic device into its rail (sources): metal1 from the stripe's end to the ring line.
proc kolvar_dac::torail {x geo yr} {
    lassign $geo s y0 y1
    rect metal1 [expr {$x-0.115}] [expr {min($yr,$y0)}] [expr {$x+0.115}] [expr {max($yr,$y1)}]
}
# A stripe's stub out over the ring to a gap at xg (drains); returns the stub's y.
proc kolvar_dac::stub {x geo xg} {
    lassign $geo s y0 y1
    set y [expr {($y0+$y1)/2.0}]
    rect metal1 [expr {min($x,$xg)-0.13}] [expr {$y-0.13}] \
        [expr {max($x,$xg)+0.13}] [expr {$y+0.13}]
    return $y
}

# --- the frame: every coordinate the build and the terminals share, from the variables above
proc kolvar_dac::frame {} {
    variable ci; variable ri; variable bitpitch
    set g [ugeo]
    set f [dict create ax 0.4 ay 0.4]
    dict set f W [expr {0.8 + ($ci+2)*[dict get $g px]}]
    dict set f yaTop [expr {0.4 + ($ri+2)*[dict get $g py]}]
    # metal3: VDD spine on the west dummy column, VC riser beside it, the comb on the east dummy
    # column (g3, g2, g1, g0, IREF from west to east), IOUT spine on the array's centre line
    dict set f xv0 0.4
    dict set f xv1 3.4
    dict set f xvc 4.7
    set xe [expr {[xc [expr {$ci+1}]] - 2.0}]
    dict set f xcomb [list $xe [expr {$xe+0.8}] [expr {$xe+1.6}] [expr {$xe+2.4}] [expr {$xe+3.2}]]
    dict set f xIREF [expr {$xe+3.2}]
    dict set f xio [expr {[dict get $f W]/2.0}]
    # north channel tracks (g3 lowest: the L-shaped runs nest without crossing), logic rows
    set y [dict get $f yaTop]
    dict set f yn [list [expr {$y+0.7}] [expr {$y+1.5}] [expr {$y+2.3}] [expr {$y+3.1}]]
    dict set f yir [expr {$y + 3.9}]        ;# IREF metal2 line under the logic
    set ynb [expr {$y + 4.65}]
    dict set f ynb $ynb                     ;# NMOS row: bottom ring line, on the VSS rail
    dict set f yc3 [expr {$ynb + 2.45}]     ;# gate channel (metal2): enb, pdb, B<k>/PD landings
    dict set f yc2 [expr {$ynb + 3.05}]
    dict set f yc1 [expr {$ynb + 3.65}]
    dict set f ypt [expr {$ynb + 5.6}]      ;# PMOS row: top ring line, under the VDD rail
    dict set f yTop [expr {$ynb + 6.6}]
    # logic columns: XMPU west of the IREF riser, bits 0..3 westwards, the PD inverter, XMVC
    set xm [expr {$xe + 1.7}]
    dict set f xm $xm
    dict set f X0 [expr {$xm - $bitpitch}]
    dict set f xpd [expr {$xm - 4*$bitpitch - 3.5}]
    dict set f xcv [expr {$xm - 4*$bitpitch - 6.1}]    ;# XMCV
    dict set f xvd [expr {$xm - 4*$bitpitch - 8.7}]    ;# XMVC
    dict set f xss [expr {$xm - 4*$bitpitch - 11.7}]   ;# VSS riser to the north-edge pin
    if {[dict get $f xss] < 6.5} { error "kolvar_dac: the logic row is wider than the array" }
    return $f
}
proc kolvar_dac::xc {c} { set g [ugeo]; expr {0.4 + [dict get $g hx] + $c*[dict get $g px]} }
proc kolvar_dac::yc {r} { set g [ugeo]; expr {0.4 + [dict get $g hy] + $r*[dict get $g py]} }

proc build_kolvar_dac {} {
    namespace upvar kolvar_dac unit unit vc vc vcw vw vcl vl vcres vcres vcclamp vcclamp \
        ci ci ri ri ldw ldw bitpitch bp
    if {[cellname list exists kolvar_dac]} { cellname delete kolvar_dac }
    cellname create kolvar_dac
    load kolvar_dac
    box 0 0 0 0
    set g [kolvar_dac::ugeo]
    dict with g {}
    lassign $unit uw ul unf
    set f [kolvar_dac::frame]
    dict with f {}
    # --- the unit array. One generated unit; every unit and dummy is an instance of it.
    set place [kolvar_dac::placement]
    set cd [dev XMD sky130_fd_pr__pfet_01v8 0 0 [list w $fw l $ul nf $unf]]
    select cell XMD; delete
    set rows {}
    for {set r 0} {$r < $ri+2} {incr r} {
        for {set c 0} {$c < $ci+2} {incr c} {
            set key "[expr {$c-1}],[expr {$r-1}]"
            if {[dict exists $place $key]} {
                lassign [dict get $place $key] inst gate drain
            } else {
                lassign [list XDUM${r}_$c VDD VDD] inst gate drain
            }
            kolvar_dac::unit $inst $cd [kolvar_dac::xc $c] [kolvar_dac::yc $r] $gate $drain
            dict lappend rows $r [list $c $gate $drain]
        }
    }
    # row lines: VDD from the spine to the east edge; each gate net from its westmost unit to its
    # comb column; VC from XLVC to its riser; the IOUT strap over the inner columns
    set lowest {}
    dict for {r us} $rows {
        set y [kolvar_dac::yc $r]
        set yv [expr {$y + [dict get $t VDD]}]
        kolvar_dac::hline metal2 [expr {$ax-0.16}] [expr {$W-$ax}] $yv $mw
        rect via2 [expr {$xv0+0.3}] [expr {$yv-0.14}] [expr {$xv1-0.3}] [expr {$yv+0.14}]
        set k 0
        foreach net {g3 g2 g1 g0 IREF} {
            set xs {}
            foreach u $us {
                lassign $u c gate drain
                if {$gate eq $net || $drain eq $net} { lappend xs [kolvar_dac::xc $c] }
            }
            if {[llength $xs]} {
                set yl [expr {$y + [dict get $t $net]}]
                set xe [lindex $xcomb $k]
                kolvar_dac::hline metal2 [expr {[tcl::mathfunc::min {*}$xs]-$hx+0.3}] \
                    [expr {$xe+0.19}] $yl $mw
                kolvar_dac::v2 $xe $yl
                if {![dict exists $lowest $net]} { dict set lowest $net [expr {$yl-0.19}] }
            }
            incr k
        }
        set legs 0
        foreach u $us {
            lassign $u c gate drain
            if {$drain eq "IOUT"} { incr legs }
            if {$drain eq "VC"} {
                set yl [expr {$y + [dict get $t VC]}]
                kolvar_dac::hline metal2 [expr {$xvc-0.19}] \
                    [expr {[kolvar_dac::xc $c]+$unf*$pf/2.0}] $yl $mw
                kolvar_dac::v2 $xvc $yl
            }
        }
        if {$legs} {
            set yl [expr {$y + [dict get $t IOUT]}]
            rect metal3 [expr {[kolvar_dac::xc 1]-$hx}] [expr {$yl-0.6}] \
                [expr {[kolvar_dac::xc $ci]+$hx}] [expr {$yl+0.6}]
            set ytopio [expr {$yl+0.6}]
        }
    }
    # spines and comb: VDD up the west edge to its north-edge pin; IOUT down the array's centre
    # line (each strap feeds it from both sides) to the south edge; each comb column from its
    # lowest row up to its channel track (IREF straight up to its pin)
    rect metal3 $xv0 $ay $xv1 $yTop
    rect metal3 [expr {$xio-1.0}] 0 [expr {$xio+1.0}] $ytopio
    set k 0
    foreach net {g3 g2 g1 g0} {
        kolvar_dac::vline metal3 [lindex $xcomb $k] [dict get $lowest $net] \
            [expr {[lindex $yn $k]+0.2}] 0.4
        incr k
    }
    kolvar_dac::vline metal3 $xIREF [dict get $lowest IREF] $yTop 0.4

    # --- the logic row: rails (VDD west to the spine) and one well over the PMOS row
    rect metal1 [expr {$xss-0.3}] [expr {$ynb-0.35}] [expr {$X0+10.1}] [expr {$ynb+0.2}]  ;# VSS
    rect metal1 $xv0 [expr {$ypt-0.2}] [expr {$xm+1.1}] [expr {$ypt+0.35}]                ;# VDD
    kolvar_dac::v1 [expr {$xv0+1.5}] [expr {$ypt+0.075}]
    kolvar_dac::v2 [expr {$xv0+1.5}] [expr {$ypt+0.075}]
    rect nwell [expr {$xpd-1.3}] [expr {$ypt-2.6}] [expr {$xm+1.3}] [expr {$ypt+0.35}]
    # VSS riser to its pin
    kolvar_dac::vline metal2 $xss [expr {$ynb-0.3}] $yTop 0.4
    kolvar_dac::v1 $xss [expr {$ynb-0.075}]
    # IREF line under the logic (the pass devices' sources), into the IREF riser
    kolvar_dac::hline metal2 [expr {$X0-3*$bp+8.4}] [expr {$xIREF+0.19}] $yir 0.3
    kolvar_dac::v2 $xIREF $yir

    # PD inverter: XMIP over XMIN, gates joined (PD pin above), drains east to the pdb riser,
    # which lands on the pdb line (metal2, y c2) that runs east through every bit to XMPU
    set p [kolvar_dac::ldev XMIP p [dict get $ldw XMIP] 0.5 $xpd $ypt]
    set n [kolvar_dac::ldev XMIN n [dict get $ldw XMIN] 0.5 $xpd $ynb]
    kolvar_dac::inv_col $xpd $p $n $ypt $ynb
    set yp [kolvar_dac::stub [expr {$xpd+[lindex $p 0]}] $p [expr {$xpd+1.5}]]
    set yq [kolvar_dac::stub [expr {$xpd+[lindex $n 0]}] $n [expr {$xpd+1.5}]]
    kolvar_dac::vline metal1 [expr {$xpd+1.5}] [expr {$yq-0.13}] [expr {$yp+0.13}] 0.26
    kolvar_dac::v1 [expr {$xpd+1.5}] $yc2
    kolvar_dac::hline metal2 [expr {$xpd+1.34}] [expr {$xm+0.16}] $yc2 0.3
    kolvar_dac::v1 $xpd $yc1
    kolvar_dac::vline metal2 $xpd $yc1 $yTop 0.3

    # bits 3..0, west to east (bit 0 nearest the comb, so that the g<k> runs nest)
    foreach k {3 2 1 0} {
        set X [expr {$X0 - $k*$bp}]
        kolvar_dac::bit $k $X $ypt $ynb $yc1 $yc2 $yc3 $yir $yTop
        # g<k>: from the bit's east gap down to its north-channel track, east to its comb column
        set xg [expr {$X+10.5}]
        set yk [lindex $yn [expr {3-$k}]]
        kolvar_dac::vline metal3 $xg [expr {$yk-0.2}] [expr {$ynb+0.9}] 0.4
        kolvar_dac::hline metal3 [expr {$xg-0.2}] [expr {[lindex $xcomb [expr {3-$k}]]+0.2}] $yk 0.4
    }

    # XMPU: IREF line to VDD in power-down; gate on the pdb line, drain on the IREF riser
    set p [kolvar_dac::ldev XMPU p [dict get $ldw XMPU] 0.5 $xm $ypt]
    lassign $p s y0 y1 q0 q1
    kolvar_dac::torail [expr {$xm-$s}] $p $ypt
    set yp [kolvar_dac::stub [expr {$xm+$s}] $p $xIREF]
    kolvar_dac::v1 $xIREF $yp
    kolvar_dac::v2 $xIREF $yp
    rect metal1 [expr {$xm-0.23}] [expr {$yc2-0.16}] [expr {$xm+0.23}] $q1
    kolvar_dac::v1 $xm $yc2

    # --- VC: XLVC's drain line (in its row) to the VC riser, south to the pin, north along the
    #     lowest channel track to XMVC (and XMCV) west of the PD inverter
    if {$vc} {
        set y [lindex $yn 0]
        rect metal3 [expr {$xvc-0.3}] 0 [expr {$xvc+0.3}] [expr {$y+0.2}]
        set xe [expr {$vcclamp ? $xcv+1.5 : $xvd-1.3}]
        kolvar_dac::hline metal3 [expr {$xvc-0.3}] $xe $y 0.4
        set n [kolvar_dac::ldev XMVC n $vw $vl $xvd $ynb]
        lassign $n s y0 y1 q0 q1
        set yq [kolvar_dac::stub [expr {$xvd-$s}] $n [expr {$xvd-1.5}]]
        # diode: the drain's riser up to the gate pad's height and across onto the pad
        rect metal1 [expr {$xvd-1.63}] [expr {$yq-0.13}] [expr {$xvd-1.37}] $q1
        rect metal1 [expr {$xvd-1.63}] $q0 [expr {$xvd+0.15}] $q1
        kolvar_dac::v1 [expr {$xvd-1.5}] $yq
        kolvar_dac::v2 [expr {$xvd-1.5}] $yq
        kolvar_dac::vline metal3 [expr {$xvd-1.5}] [expr {$y-0.2}] [expr {$yq+0.19}] 0.4
        if {$vcres > 0} {
            # XRVC in the channel between the array and the logic, turned to run east-west: west
            # head (vcs) straight under XMVC's source, east head up to the VSS rail on metal1
            # (gen heads half+0.025 .. half+2.13 from the centre, half = (l - 0.16)/2)
            set half [expr {($vcres-0.16)/2.0}]
            set xr [expr {$xvd + $s + 1.08 + $half}]
            set yr [expr {$yaTop + 1.35}]
            dev XRVC sky130_fd_pr__res_high_po_0p35 0 0 [list l $vcres]
            select cell XRVC; clockwise 90
            select cell XRVC; set b [box values]
            move e [expr {$xr - ([lindex $b 0]+[lindex $b 2])/2.0}]
            move n [expr {$yr - ([lindex $b 1]+[lindex $b 3])/2.0}]
            select clear
            set xw [expr {$xr-$half-1.08}]; set xe [expr {$xr+$half+1.08}]
            kolvar_dac::v1 $xw $yr
            kolvar_dac::v1 [expr {$xvd+$s}] [expr {($y0+$y1)/2.0}]
            kolvar_dac::vline metal2 $xw $yr [expr {($y0+$y1)/2.0}] 0.32
            kolvar_dac::vline metal1 $xe [expr {$yr-0.15}] $ynb 0.3
            # its ring (the body) tied at the east end to the VSS head (gen ring 2.64 .. 2.81 out)
            set xk [expr {$xr+$half+2.725}]
            rect mcon [expr {$xk-0.085}] [expr {$yr-0.3}] [expr {$xk+0.085}] [expr {$yr+0.3}]
            rect metal1 $xe [expr {$yr-0.36}] [expr {$xk+0.145}] [expr {$yr+0.36}]
        } else {
            kolvar_dac::torail [expr {$xvd+$s}] $n $ynb
        }
        if {$vcclamp} {
            # XMCV: source west to VSS, drain east to a riser down to the VC track, gate onto the
            # PD inverter's gates along the gate channel
            set n [kolvar_dac::ldev XMCV n 0.42 0.5 $xcv $ynb]
            lassign $n s y0 y1 q0 q1
            kolvar_dac::torail [expr {$xcv-$s}] $n $ynb
            set yq [kolvar_dac::stub [expr {$xcv+$s}] $n [expr {$xcv+1.3}]]
            kolvar_dac::v1 [expr {$xcv+1.3}] $yq
            kolvar_dac::v2 [expr {$xcv+1.3}] $yq
            kolvar_dac::vline metal3 [expr {$xcv+1.3}] [expr {$y-0.2}] [expr {$yq+0.19}] 0.4
            rect metal1 [expr {$xcv-0.23}] $q0 [expr {$xcv+0.23}] [expr {$yc2+0.13}]
            kolvar_dac::hline metal1 [expr {$xcv-0.23}] $xpd $yc2 0.26
        }
    }

    # --- terminals (labelled ports at the edges)
    foreach term [kolvar_dac_terminals] { pin {*}$term }
    kolvar_dac::v2 $xIREF [expr {$yTop-0.25}]
}

# One column of a logic pair: PMOS over NMOS with their gate pads joined by metal1 (the caller
# draws the gate net's landing in the channel).
proc kolvar_dac::inv_col {x p n ypt ynb} {
    lassign $p s py0 py1 pq0 pq1
    lassign $n s ny0 ny1 nq0 nq1
    rect metal1 [expr {$x-0.23}] $nq0 [expr {$x+0.23}] $pq1
    # sources: PMOS west stripe to VDD, NMOS west stripe to VSS
    torail [expr {$x-[lindex $p 0]}] $p $ypt
    torail [expr {$x-[lindex $n 0]}] $n $ynb
}

# One bit at X: columns X (NAND input B<k>), X+3 (NAND input pdb), X+6 (inverter), X+9 (pass nfet
# XS under pull-up XU). Nets: enb (NAND out), x<k> (NAND stack), en (inverter out), g<k>.
proc kolvar_dac::bit {k X ypt ynb yc1 yc2 yc3 yir yTop} {
    variable ldw
    set pw [dict get $ldw NP]; set nw [dict get $ldw NN]
    set pa [ldev XNP${k}A p $pw 0.5 $X $ypt]
    set na [ldev XNN${k}A n $nw 0.5 $X $ynb]
    set pb [ldev XNP${k}B p $pw 0.5 [expr {$X+3}] $ypt]
    set nb [ldev XNN${k}B n $nw 0.5 [expr {$X+3}] $ynb]
    set pi [ldev XIP$k p [dict get $ldw IP] 0.5 [expr {$X+6}] $ypt]
    set ni [ldev XIN$k n [dict get $ldw IN] 0.5 [expr {$X+6}] $ynb]
    set pu [ldev XU$k p [dict get $ldw U] 0.5 [expr {$X+9}] $ypt]
    set ns [ldev XS$k n [dict get $ldw S] 0.5 [expr {$X+9}] $ynb]
    set s [lindex $pa 0]
    # gate junctions (metal1, each PMOS pad down to its NMOS pad)
    foreach {dx p n} [list 0 $pa $na 3 $pb $nb 6 $pi $ni 9 $pu $ns] {
        rect metal1 [expr {$X+$dx-0.23}] [lindex $n 3] [expr {$X+$dx+0.23}] [lindex $p 4]
    }
    # NAND2: XNP<k>A (east stripe VDD) and XNP<k>B (west stripe VDD) in parallel; XNN<k>A over
    # XNN<k>B in series through x<k> (a metal1 bar across the gap); enb on the west gap riser of
    # column 0 and the east gap riser of column 1, joined by the enb line (metal2, y c3) to the
    # inverter's gate
    torail [expr {$X+$s}] $pa $ypt
    torail [expr {$X+3-$s}] $pb $ypt
    torail [expr {$X+3+$s}] $nb $ynb
    set y1 [stub [expr {$X-$s}] $pa [expr {$X-1.3}]]
    set y2 [stub [expr {$X-$s}] $na [expr {$X-1.3}]]
    vline metal1 [expr {$X-1.3}] [expr {$y2-0.13}] [expr {$y1+0.13}] 0.26
    lassign $na _ a0 a1
    rect metal1 [expr {$X+$s-0.115}] [expr {($a0+$a1)/2.0-0.13}] [expr {$X+3-$s+0.115}] \
        [expr {($a0+$a1)/2.0+0.13}]
    set y3 [stub [expr {$X+3+$s}] $pb [expr {$X+4.5}]]
    vline metal1 [expr {$X+4.5}] [expr {$yc3-0.16}] [expr {$y3+0.13}] 0.26
    v1 [expr {$X-1.3}] $yc3
    v1 [expr {$X+4.5}] $yc3
    v1 [expr {$X+6}] $yc3
    hline metal2 [expr {$X-1.46}] [expr {$X+6.16}] $yc3 0.3
    # B<k> from its north-edge pin onto column 0's gates; pdb line onto column 1's gates
    v1 $X $yc1
    vline metal2 $X $yc1 $yTop 0.3
    v1 [expr {$X+3}] $yc2
    # inverter: sources west (VDD, VSS), drains east to the en riser, en across to column 3
    torail [expr {$X+6-$s}] $pi $ypt
    torail [expr {$X+6-$s}] $ni $ynb
    set y4 [stub [expr {$X+6+$s}] $pi [expr {$X+7.5}]]
    set y5 [stub [expr {$X+6+$s}] $ni [expr {$X+7.5}]]
    vline metal1 [expr {$X+7.5}] [expr {$y5-0.13}] [expr {$y4+0.13}] 0.26
    hline metal1 [expr {$X+7.37}] [expr {$X+9.15}] $yc2 0.26
    # pull-up XU<k>: source west to VDD; pass XS<k>: source west down to the IREF line (metal2);
    # both drains east to the g<k> riser, which the caller takes down on metal3
    torail [expr {$X+9-$s}] $pu $ypt
    lassign $ns _ q0 q1
    set yq [expr {($q0+$q1)/2.0}]
    v1 [expr {$X+9-$s}] $yq
    vline metal2 [expr {$X+9-$s}] [expr {$yir-0.15}] [expr {$yq+0.16}] 0.32
    set y6 [stub [expr {$X+9+$s}] $pu [expr {$X+10.5}]]
    set y7 [stub [expr {$X+9+$s}] $ns [expr {$X+10.5}]]
    vline metal1 [expr {$X+10.5}] [expr {$y7-0.13}] [expr {$y6+0.13}] 0.26
    v1 [expr {$X+10.5}] $y7
    v2 [expr {$X+10.5}] $y7
}

# Terminals {net layer x0 y0 x1 y1} in the cell's coordinates (ports are the same rectangles).
proc kolvar_dac_terminals {} {
    set f [kolvar_dac::frame]
    dict with f {}
    set t [list \
        [list VDD metal3 $xv0 [expr {$yTop-1.0}] $xv1 $yTop] \
        [list VSS metal2 [expr {$xss-0.2}] [expr {$yTop-0.5}] [expr {$xss+0.2}] $yTop] \
        [list PD metal2 [expr {$xpd-0.15}] [expr {$yTop-0.5}] [expr {$xpd+0.15}] $yTop] \
        [list IREF metal2 [expr {$xIREF-0.2}] [expr {$yTop-0.5}] [expr {$xIREF+0.2}] $yTop] \
        [list IOUT metal3 [expr {$xio-1.0}] 0 [expr {$xio+1.0}] 1.0]]
    foreach k {3 2 1 0} {
        set x [expr {$X0 - $k*$::kolvar_dac::bitpitch}]
        lappend t [list B$k metal2 [expr {$x-0.15}] [expr {$yTop-0.5}] [expr {$x+0.15}] $yTop]
    }
    if {$::kolvar_dac::vc} {
        lappend t [list VC metal3 [expr {$xvc-0.3}] 0 [expr {$xvc+0.3}] 1.0]
    }
    # coordinates on the 0.005 um grid
    return [lmap r $t {
        lassign $r net layer x0 y0 x1 y1
        list $net $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v*200)/200.0}}]
    }]
}
