# Kolvar layout: the core, cell kolvar_core (spice/kolvar_core.spice), from its four blocks.
#   make layout    (Magic in batch, run in build/layout: every cell and kolvar_core.gds land there)
# Each block is drawn by its own script from the kit's generators (layout/kolvar_pair.tcl,
# kolvar_dac.tcl, kolvar_band.tcl, kolvar_out.tcl); this script places them and draws the wires
# between their terminals, rectangle by rectangle, and the core's pins on its edges.
#
# Floorplan (x east, y north; um):
#   kolvar_pair (M1, M2, Mref, XMRC, Cex, Cblk, Rbig, clamps, and XCDECA, VC's decoupling beside
#     M2) at the origin: G on the west edge, S on the south edge, D, VC and the decoupling's VSS
#     leaving east on metal4, VC from the DAC on its north edge;
#   kolvar_out (C1, C2, R2, Rmu, Cmu, XCDECB, the rest of VC's decoupling) east of it: OUT on the
#     core's east edge, VC in on its west edge at XCDECB;
#   kolvar_band above kolvar_out, its D on the west, beside kolvar_out's D;
#   kolvar_dac above kolvar_pair, its IOUT (nr) and VC on its south edge, logic pins north; its VC
#     terminal lies over XCDECA's west unit and drops straight into its top plate.
#   Between kolvar_pair and kolvar_out a 15 um gap carries the risers, west to east: nr (metal3, up
#   to the DAC's IOUT), PD (metal3, to the north edge), VSS (metal2 + metal3, 2.7 um wide, from the
#   south bar to XCDECA's VSS plate, the band and the DAC), then the D bus (metal4, 7.5 um wide:
#   kolvar_pair's D run, kolvar_out's C1 and kolvar_band's D, and the D pin on the north edge).
#   VC crosses the gap on metal4 (9.1 um wide) below the D bus's south end, from kolvar_pair's
#   east VC terminal to XCDECB; XCDECA's VSS plate crosses it on metal4 above D's run. Every
#   crossing changes layer; VSS and VDD cross the logic pins on metal1 near the north edge.
# D keeps away from M1's gate bars: the pair takes it out on M2's north side, away from g1.

set here [file dirname [file normalize [info script]]]
drc off
units microns
source $here/common.tcl
foreach block {kolvar_pair kolvar_dac kolvar_band kolvar_out} { source $here/$block.tcl }

namespace eval kolvar_core {
    variable xo 122.0           ;# kolvar_out's origin x (kolvar_pair is 107 wide, then the gap)
    variable yb 136.31          ;# kolvar_band's origin y: 8 um over kolvar_out
    # kolvar_dac's origin y: 3.5 um over kolvar_pair (85.3 um tall), for nr's run under the DAC,
    # whose metal3 keeps 1.34 um from XCDECA's MIM (capm.11)
    variable yc 88.8
    variable ytop 173.0         ;# north edge: over the DAC (168.1) and the crossings over it
    # riser columns in the gap (x0 x1) and the D bus
    variable nrx  {108.0 108.6}
    variable pdx  {109.6 110.2}
    variable vssx {110.8 113.5}
    variable dbx  {114.0 121.5}
}

# Terminal rectangle {layer x0 y0 x1 y1} of a block's net, moved to the block's origin.
# NTH picks among several terminals of one net (0: the first listed).
proc kolvar_core::term {block net dx dy {nth 0}} {
    foreach t [${block}_terminals] {
        lassign $t n layer x0 y0 x1 y1
        if {$n eq $net && [incr nth -1] < 0} {
            return [list $layer [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]]
        }
    }
    error "$block has no terminal $net"
}

# Via stacks centred on a point: via1 (metal1-metal2) and via2 (metal2-metal3), metals 0.19 round.
proc kolvar_core::v1 {x y} {
    foreach m {metal1 metal2} { rect $m [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}] }
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc kolvar_core::v2 {x y} { kolvar_dac::v2 $x $y }
proc kolvar_core::v12 {x y} { v1 $x $y; v2 $x $y }

proc build_kolvar_core {} {
    namespace upvar kolvar_core xo xo yb yb yc yc ytop ytop nrx nrx pdx pdx vssx vssx dbx dbx
    foreach block {kolvar_pair kolvar_dac kolvar_band kolvar_out} { build_$block }
    if {[cellname list exists kolvar_core]} { cellname delete kolvar_core }
    cellname create kolvar_core
    load kolvar_core
    # --- the blocks, each with its origin at its lower-left corner
    foreach {block x y} [list kolvar_pair 0 0 kolvar_out $xo 0 kolvar_band $xo $yb kolvar_dac 0 $yc] {
        box $x $y $x $y; getcell $block child 0 0
    }
    lassign $nrx nr0 nr1; lassign $pdx pd0 pd1; lassign $vssx vs0 vs1
    lassign $dbx db0 db1
    set nrm [expr {($nr0+$nr1)/2}]; set pdm [expr {($pd0+$pd1)/2}]
    # the crossings over the DAC's logic pins, just over its north edge: VSS (metal1), PD
    # (metal3), VDD (metal1)
    lassign [kolvar_core::term kolvar_dac VDD 0 $yc] l x0 y0 x1 ydt   ;# the DAC's north edge
    set yvs [expr {$ydt + 1.0}]; set ypd [expr {$ydt + 2.5}]; set yvd [expr {$ydt + 4.0}]
    if {$yvd + 0.5 > $ytop - 0.1} { error "kolvar_core: the crossings over the DAC pass the north edge" }

    # --- nr: kolvar_pair's east terminal to the DAC's IOUT (south edge), metal2 then metal3
    lassign [kolvar_core::term kolvar_pair nr 0 0] l x0 y0 x1 y1
    rect metal2 $x0 $y0 $nr1 $y1
    set ynr [expr {($y0+$y1)/2}]
    kolvar_core::v2 $nrm $ynr
    set yh [expr {$yc - 2.0}]                     ;# the horizontal run under the DAC
    rect metal3 $nr0 [expr {$ynr-0.19}] $nr1 [expr {$yh+0.5}]
    lassign [kolvar_core::term kolvar_dac IOUT 0 $yc] l ix0 iy0 ix1 iy1
    rect metal3 $ix0 [expr {$yh-0.5}] $nr1 [expr {$yh+0.5}]
    rect metal3 $ix0 [expr {$yh-0.5}] $ix1 $iy1

    # --- VC (review R26): the DAC's generator drops into XCDECA's west top plate (kolvar_pair's
    #     north VC terminal): metal3 from the DAC's terminal down to 1.34 um over the MIM (capm.11),
    #     a via3 array, metal4 into the tab. kolvar_pair's east VC terminal crosses the gap on
    #     metal4, 9.1 um wide, under the D bus's south end, into kolvar_out's XCDECB.
    lassign [kolvar_core::term kolvar_pair VC 0 0 1] l px0 py0 px1 py1
    lassign [kolvar_core::term kolvar_dac VC 0 $yc] l x0 y0 x1 y1
    set yv3 [expr {$py1 + 1.0}]
    rect metal3 $x0 $yv3 $x1 $y1
    rect metal3 [expr {$x0-0.3}] $yv3 [expr {$x1+0.3}] [expr {$y0-0.1}]
    rect metal4 $px0 $py0 $px1 [expr {$yv3+1.2}]
    rect via3 [expr {$x0-0.2}] [expr {$yv3+0.1}] [expr {$x1+0.2}] [expr {$yv3+1.1}]
    lassign [kolvar_core::term kolvar_pair VC 0 0] l x0 y0 x1 y1
    lassign [kolvar_core::term kolvar_out VC $xo 0] l ox0 oy0 ox1 oy1
    rect metal4 $x0 $y0 $ox1 $y1

    # --- PD: kolvar_pair's clamps, up the gap to the north edge; the DAC's PD joins near the top
    lassign [kolvar_core::term kolvar_pair PD 0 0] l x0 y0 x1 y1
    rect metal2 $x0 $y0 $pd1 $y1
    set yp [expr {($y0+$y1)/2}]
    kolvar_core::v2 $pdm $yp
    rect metal3 $pd0 [expr {$yp-0.19}] $pd1 $ytop
    lassign [kolvar_core::term kolvar_dac PD 0 $yc] l x0 y0 x1 y1
    rect metal2 $x0 $y0 $x1 [expr {$ypd+0.19}]
    kolvar_core::v2 [expr {($x0+$x1)/2}] $ypd
    rect metal3 [expr {($x0+$x1)/2-0.19}] [expr {$ypd-0.5}] $pd1 [expr {$ypd+0.5}]

    # --- VSS: the south bar (kolvar_out's, carried west to the riser), the riser, kolvar_pair's
    #     east terminals (the pair's, metal2; XCDECA's bottom plates, metal4, over the nr and PD
    #     risers onto the riser's via3 array), kolvar_band's west terminal, the DAC's north
    #     terminal (over metal1). The riser is metal3 on metal2 (via2 array) up to XCDECA's plate:
    #     the local decoupling's return to the VSS pin.
    rect metal3 $vs0 0 $xo 1.0
    rect metal3 $vs0 0 $vs1 [expr {$yvs+0.5}]
    lassign [kolvar_core::term kolvar_pair VSS 0 0 1] l x0 y0 x1 y1
    rect metal2 $vs0 0 $vs1 $y1
    rect via2 [expr {$vs0+0.1}] 0.1 [expr {$vs1-0.1}] [expr {$y1-0.1}]
    rect metal4 $x0 $y0 [expr {$vs1-1.0}] $y1
    rect via3 [expr {$vs0+0.1}] [expr {$y0+0.1}] [expr {$vs1-1.1}] [expr {$y1-0.1}]
    lassign [kolvar_core::term kolvar_pair VSS 0 0] l x0 y0 x1 y1
    set ys0 [expr {$y0 + 0.45}]
    rect metal2 $x0 $ys0 $vs1 $y1
    lassign [kolvar_core::term kolvar_band VSS $xo $yb] l x0 y0 x1 y1
    if {$l ne "metal3"} { error "kolvar_band's first VSS terminal is not its west metal3 one" }
    rect metal3 $vs0 $y0 $x1 $y1
    lassign [kolvar_core::term kolvar_dac VSS 0 $yc] l x0 y0 x1 y1
    rect metal2 $x0 $y0 $x1 [expr {$yvs+0.19}]
    kolvar_core::v1 [expr {($x0+$x1)/2}] $yvs
    rect metal1 [expr {($x0+$x1)/2-0.19}] [expr {$yvs-0.5}] $vs1 [expr {$yvs+0.5}]
    kolvar_core::v12 [expr {($vs0+$vs1)/2}] $yvs

    # --- D: kolvar_pair's east run on to the bus, the bus up to the north edge, kolvar_out's
    #     and kolvar_band's D terminals joined to it (metal4 throughout)
    lassign [kolvar_core::term kolvar_pair D 0 0] l x0 y0 x1 y1
    rect metal4 $x0 $y0 $db1 $y1
    rect metal4 $db0 $y0 $db1 $ytop
    lassign [kolvar_core::term kolvar_out D $xo 0] l x0 y0 x1 y1
    rect metal4 $db0 $y0 $x1 $y1
    lassign [kolvar_core::term kolvar_band D $xo $yb] l x0 y0 x1 y1
    rect metal4 $db0 $y0 $x1 $y1

    # --- VDD: the DAC's north terminal up to the north edge; kolvar_band's (south-east corner) east,
    #     up, and west to it over metal1
    lassign [kolvar_core::term kolvar_dac VDD 0 $yc] l dx0 dy0 dx1 dy1
    rect metal3 $dx0 $dy0 $dx1 $ytop
    lassign [kolvar_core::term kolvar_band VDD $xo $yb] l x0 y0 x1 y1
    set xv [expr {$x1 + 2.0}]
    rect metal2 $x0 $y0 [expr {$xv+0.5}] $y1
    rect metal2 [expr {$xv-0.5}] $y0 [expr {$xv+0.5}] [expr {$yvd+0.19}]
    kolvar_core::v1 $xv $yvd
    set xw [expr {($dx0+$dx1)/2}]
    kolvar_core::v12 $xw $yvd
    rect metal1 [expr {$xw-0.19}] [expr {$yvd-0.5}] [expr {$xv+0.19}] [expr {$yvd+0.5}]

    # --- the DAC's and the band's logic pins, straight up to the north edge (metal2)
    foreach net {B3 B2 B1 B0 IREF} {
        lassign [kolvar_core::term kolvar_dac $net 0 $yc] l x0 y0 x1 y1
        rect metal2 $x0 $y0 $x1 $ytop
        set px($net) [list $x0 $x1]
    }
    foreach net {F2 F1 F0} {
        lassign [kolvar_core::term kolvar_band $net $xo $yb] l x0 y0 x1 y1
        rect metal2 $x0 $y0 $x1 $ytop
        set px($net) [list $x0 $x1]
    }

    # --- the core's pins, on its edges (labelled ports, the schematic's order)
    set yt [expr {$ytop - 1.0}]
    lassign [kolvar_core::term kolvar_pair G 0 0] l x0 y0 x1 y1
    pin G $l $x0 $y0 [expr {$x0+0.5}] $y1
    lassign [kolvar_core::term kolvar_pair S 0 0] l x0 y0 x1 y1
    pin S $l $x0 $y0 $x1 [expr {$y0+0.5}]
    pin D metal4 $db0 $yt $db1 $ytop
    lassign [kolvar_core::term kolvar_out OUT $xo 0] l x0 y0 x1 y1
    pin OUT $l [expr {$x1-0.5}] $y0 $x1 $y1
    pin VDD metal3 $dx0 $yt $dx1 $ytop
    pin VSS metal3 $vs0 0 $xo 1.0
    pin IREF metal2 [lindex $px(IREF) 0] $yt [lindex $px(IREF) 1] $ytop
    pin PD metal3 $pd0 $yt $pd1 $ytop
    foreach net {B3 B2 B1 B0 F2 F1 F0} {
        pin $net metal2 [lindex $px($net) 0] $yt [lindex $px($net) 1] $ytop
    }
    select top cell
    return [box values]
}

# Batch build: every cell into the current folder, then the GDS.
if {![info exists kolvar_core_no_run]} {
    puts "kolvar_core: [time {set bbox [build_kolvar_core]}]"
    writeall force
    cif ostyle gdsii
    gds write kolvar_core.gds
    puts "kolvar_core built: [lindex $bbox 2] x [lindex $bbox 3] um"
    quit -noprompt
}
