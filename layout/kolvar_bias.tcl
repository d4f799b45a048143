# Kolvar layout: the constant-gm bias, cell kolvar_bias (spice/kolvar_bias.spice, with its start-up
# branch kolvar_bias_start drawn flat in it).
#   make layout    (Magic in batch, run in build/layout: kolvar_bias.mag and kolvar_bias.gds land there)
# Sourcing this file with kolvar_bias_no_run set only defines procs: `build_kolvar_bias` draws the
# cell, `kolvar_bias_terminals` lists its pins. Origin at the lower-left corner; x east, y north, um.
#
# Floorplan, south to north:
#   south edge: the pins on metal3, west to east VSS, IREF, VSS (the two VSS pins flank IREF: a
#     shield for the line to the core), then PD and VDD at the east end; a VSS bus (metal2) along
#     the edge joins the VSS pins, the NMOS block's returns and the east risers.
#   the NMOS block, three rows in one orientation (gates north-south, L = 4 along x), all on the
#     vertical line through XMN1's centre:
#       XMNO, south half (9 fingers): drains (IREF) west to the IREF pin, sources down onto the bus;
#       the loop's pair, one row of separate unit instances (w=16 l=4 nf=4 each), common-centroid:
#           dummy  XMN2A  XMN2B  XMN1  XMN2C  XMN2D  dummy
#         so that XMN2's four units have XMN1's centre as their centroid; neighbours share their
#         guard-ring strips; the dummies (one finger, every terminal on VSS) stand at both ends;
#       XMNO, north half (8 fingers). Both halves face the pair row with their gate contacts; the
#         gate line kick (XMN1's diode) is one metal1 plate from each half to the pair's gate bars.
#     No riser crosses an active unit but the two VSS risers, mirrored about XMN1 (over 2B and
#     2C): ns and pg leave their tracks over the west dummy, kick leaves from the plate north of
#     the row, IREF runs west past the row's end to its pin.
#   the channel: kick and pg (metal2) from the NMOS block east under the mirror to the logic.
#   the PMOS mirror (north, centre x 63.5): one generated device of 10 fingers (w=8 l=4 each), its
#     drain stripes A B B A (A: XMP1, kick; B: XMP2, pg, the diode), one dummy finger at each end
#     (gate, source and drain on VDD), gates on a pg bar along its south contacts.
#   RS (res_high_po_1p41, l = 28.65) at the north-west in its own guard ring, 4 um or more from
#     every MOS device: VSS head west onto the west VSS pin's column, ns head east, fed from the
#     ns riser by a metal2 run under RS.
#   the logic at the north-east: the PD inverter (XMIP, XMIN), the clamps XMPD and XMND and the
#     start-up branch's XMSP1, XMSN1..3 in two rows (NMOS on a VSS rail, PMOS under a VDD rail)
#     with five gate lines between them (PD, kick, sx, pdb, pg); above them the start-up pull-up
#     XMSP2..4 (w=0.42 l=20 each) stacked in series (sa -> sb -> sc -> sx), its gates kick.
# Numbers marked (gen) are the kit generator's own geometry, relative to a device's origin.

set here [file dirname [file normalize [info script]]]
drc off
units microns
source $here/common.tcl

namespace eval kolvar_bias {
    # --- the schematic's numbers (spice/kolvar_bias.spice): one edit each when it changes
    variable nunit {4 4 4}      ;# NMOS unit (XMN1, XMN2A..D): finger w, l, nf (w=16 l=4 nf=4)
    variable nout  {9 8}        ;# XMNO's 17 fingers of the unit's 4 um: south half, north half
    variable punit {8 4 4}      ;# PMOS mirror device (XMP1, XMP2): finger w, l, nf (w=32 l=4 nf=4)
    variable rsl   28.65        ;# XRS length (res_high_po_1p41)
    # --- placement
    variable xr0 8.0            ;# west ring line of the pair row
    variable yS  6.9            ;# XMNO south half's centre (ring 4.27 .. 9.53)
    variable yP  13.315         ;# pair row's centre: rings 1 um apart
    variable yN  19.73          ;# XMNO north half's centre
    variable xM  63.5           ;# mirror's centre: nwell 4.3 um east of RS's guard ring
    variable yM  30.92          ;# mirror's centre
    variable xR  19.7           ;# RS's centre (turned east-west)
    variable yR  30.0
    variable ynb 20.2           ;# logic: NMOS row's bottom ring line, on the VSS rail
    variable ypt 27.6           ;# logic: PMOS row's top ring line, under the VDD rail
    variable cols {89.6 92.6 95.8 99.4 103.0}   ;# logic columns c0 .. c4
    variable xgs  {91.1 94.05 97.6 101.2 104.8} ;# metal1 drain risers east of each column
    variable xs  99.3           ;# the start-up stack's centre x
    # pins on the south edge (x0 x1)
    variable pins {VSSW {0.0 3.0} IREF {4.5 6.5} VSSE {8.0 11.0} PD {112.0 113.5} VDD {114.5 117.5}}
}

# --- small drawing helpers: v1, v2, hline, vline from layout/common.tcl (kolvar_draw), as the DAC
namespace eval kolvar_bias { namespace import ::kolvar_draw::* }
# a via array over a rectangle (cuts made by Magic), its two metals 0.06 past it
proc kolvar_bias::varr {via x0 y0 x1 y1} {
    set m [dict get {via1 {metal1 metal2} via2 {metal2 metal3} mcon {locali metal1}} $via]
    foreach l $m { rect $l [expr {$x0-0.06}] [expr {$y0-0.06}] [expr {$x1+0.06}] [expr {$y1+0.06}] }
    rect $via $x0 $y0 $x1 $y1
}

# --- a generated MOS device's geometry from its parameters (gen): finger pitch l + 0.29; ring
#     line nf p / 2 + 0.57 east and west of the centre; north and south w / 2 + 0.785 (nfet) or
#     0.83 (pfet) with contacts at both ends, w / 2 + 0.63 or 0.655 with one end's contacts only,
#     the diffusion then moved 0.155 (nfet) or 0.18 (pfet) away from the contacts. Stripes' metal1
#     span the diffusion; a gate pad's metal1 lies 0.16 .. 0.39 (n) or 0.205 .. 0.435 (p) past it.
#     side: both, top, bottom (where the gate contacts are). Returns a dict: p hx hy (ring lines),
#     sy0 sy1 (stripes' metal1), tq0 tq1 / bq0 bq1 (pads' metal1), relative to the origin.
proc kolvar_bias::geo {type w l nf side} {
    set p [expr {$l + 0.29}]
    set n [expr {$type eq "n"}]
    set a [expr {$n ? 0.16 : 0.205}]
    set b [expr {$n ? 0.39 : 0.435}]
    if {$side eq "both"} {
        set hy [expr {$w/2.0 + ($n ? 0.785 : 0.83)}]
        set dc 0.0
    } else {
        set hy [expr {$w/2.0 + ($n ? 0.63 : 0.655)}]
        set dc [expr {($n ? 0.155 : 0.18) * ($side eq "top" ? -1 : 1)}]
    }
    set d [dict create p $p hx [expr {$nf*$p/2.0 + 0.57}] hy $hy \
        sy0 [expr {$dc - $w/2.0}] sy1 [expr {$dc + $w/2.0}]]
    dict set d tq0 [expr {$dc + $w/2.0 + $a}]
    dict set d tq1 [expr {$dc + $w/2.0 + $b}]
    dict set d bq0 [expr {$dc - $w/2.0 - $b}]
    dict set d bq1 [expr {$dc - $w/2.0 - $a}]
    return $d
}
# stripe i of an nf-finger device centred at cx
proc kolvar_bias::sx {cx p nf i} { expr {$cx + ($i - $nf/2.0)*$p} }
# one instance of an already generated cell, its origin at (x, y)
proc kolvar_bias::place {cd inst x y} { box $x $y $x $y; getcell $cd child 0 0; identify $inst }

# --- a logic device in the row whose ring line is yr: PMOS (gate contacts at the bottom) with its
#     top ring line on yr, NMOS (gate contacts at the top) with its bottom ring line on yr.
#     Returns {s y0 y1 q0 q1}: stripe offset, stripes' metal1, the gate pad's metal1 (cell y).
proc kolvar_bias::ldev {inst type w l x yr} {
    set g [geo $type $w $l 1 [expr {$type eq "p" ? "bottom" : "top"}]]
    dict with g {}
    if {$type eq "p"} {
        set y [expr {$yr - $hy}]
        dev $inst sky130_fd_pr__pfet_01v8 $x $y [list w $w l $l topc 0]
        set q [list [expr {$y+$bq0}] [expr {$y+$bq1}]]
    } else {
        set y [expr {$yr + $hy}]
        dev $inst sky130_fd_pr__nfet_01v8 $x $y [list w $w l $l botc 0]
        set q [list [expr {$y+$tq0}] [expr {$y+$tq1}]]
    }
    # ring tie under the rail
    rect mcon [expr {$x-0.3}] [expr {$yr-0.085}] [expr {$x+0.3}] [expr {$yr+0.085}]
    return [list [expr {$p/2.0}] [expr {$y+$sy0}] [expr {$y+$sy1}] {*}$q]
}
# a stripe into its rail (metal1 from the stripe to the ring line)
proc kolvar_bias::torail {x geo yr} {
    lassign $geo s y0 y1
    rect metal1 [expr {$x-0.115}] [expr {min($yr,$y0)}] [expr {$x+0.115}] [expr {max($yr,$y1)}]
}
# a stripe's stub out over the ring to the riser at xg; returns the stub's y
proc kolvar_bias::stub {x geo xg} {
    lassign $geo s y0 y1
    set y [expr {($y0+$y1)/2.0}]
    rect metal1 [expr {min($x,$xg)-0.13}] [expr {$y-0.13}] [expr {max($x,$xg)+0.13}] [expr {$y+0.13}]
    return $y
}

proc build_kolvar_bias {} {
    namespace upvar kolvar_bias nunit nunit nout nout punit punit rsl rsl xr0 xr0 yS yS yP yP \
        yN yN xM xM yM yM xR xR yR yR ynb ynb ypt ypt cols cols xgs xgs xs xs pins pins
    if {[cellname list exists kolvar_bias]} { cellname delete kolvar_bias }
    cellname create kolvar_bias
    load kolvar_bias
    box 0 0 0 0
    lassign $nunit nw nl nnf
    lassign [dict get $pins VSSE] vse0 vse1
    lassign [dict get $pins IREF] ir0 ir1
    lassign [dict get $pins VSSW] vsw0 vsw1
    lassign [dict get $pins PD] pd0 pd1
    lassign [dict get $pins VDD] vd0 vd1

    # ================= the NMOS block =================
    set gu [kolvar_bias::geo n $nw $nl $nnf both]
    set p [dict get $gu p]; set hxu [dict get $gu hx]; set hyu [dict get $gu hy]
    set gd [kolvar_bias::geo n $nw $nl 1 both]
    set hxd [dict get $gd hx]
    # unit centres west to east: dummy, 2A, 2B, N1, 2C, 2D, dummy
    set xd0 [expr {$xr0 + $hxd}]
    set xu {}
    for {set k 0} {$k < 5} {incr k} { lappend xu [expr {$xr0 + 2*$hxd + $hxu + 2*$k*$hxu}] }
    set xd1 [expr {$xr0 + 2*$hxd + 10*$hxu + $hxd}]
    set xre [expr {$xd1 + $hxd}]                       ;# east ring line of the row
    set xN1 [lindex $xu 2]
    set cdu [dev XMN1 sky130_fd_pr__nfet_01v8 0 0 [list w $nw l $nl nf $nnf]]
    select cell XMN1; delete
    foreach inst {XMN2A XMN2B XMN1 XMN2C XMN2D} x $xu { kolvar_bias::place $cdu $inst $x $yP }
    set cdd [dev XDUMW sky130_fd_pr__nfet_01v8 0 0 [list w $nw l $nl nf 1]]
    select cell XDUMW; delete
    kolvar_bias::place $cdd XDUMW $xd0 $yP
    kolvar_bias::place $cdd XDUME $xd1 $yP
    # XMNO's halves centred on XMN1, gate contacts towards the pair row only
    lassign $nout nfs nfn
    dev XMNOS sky130_fd_pr__nfet_01v8 $xN1 $yS [list w $nw l $nl nf $nfs botc 0]
    dev XMNON sky130_fd_pr__nfet_01v8 $xN1 $yN [list w $nw l $nl nf $nfn topc 0]
    set gs [kolvar_bias::geo n $nw $nl $nfs top]
    set gn [kolvar_bias::geo n $nw $nl $nfn bottom]

    # pair row tracks (metal2): pg over the drains of XMN2, ns over their sources, VSS over XMN1's
    # sources and the dummies, from the row's west ring to its east ring
    set tpg [expr {$yP + 1.3}]; set tns $yP; set tvs [expr {$yP - 1.3}]
    set sy0 [expr {$yP + [dict get $gu sy0]}]; set sy1 [expr {$yP + [dict get $gu sy1]}]
    foreach inst {XMN2A XMN2B XMN1 XMN2C XMN2D} x $xu {
        for {set i 0} {$i <= $nnf} {incr i} {
            set xi [kolvar_bias::sx $x $p $nnf $i]
            if {$inst eq "XMN1"} {
                if {$i % 2} {
                    # diode: drain stripes up into the gate bar
                    rect metal1 [expr {$xi-0.115}] [expr {$sy1-0.1}] [expr {$xi+0.115}] \
                        [expr {$yP+[dict get $gu tq0]+0.05}]
                } else {
                    kolvar_bias::v1 $xi $tvs
                }
            } else {
                kolvar_bias::v1 $xi [expr {$i % 2 ? $tpg : $tns}]
            }
        }
    }
    set x2a [lindex $xu 0]; set x2d [lindex $xu 4]
    # pg and ns leave the row over the west dummy (xpg, xns), so that no riser crosses a unit
    set xns 9.5; set xpg 12.4
    kolvar_bias::hline metal2 [expr {$xpg - 0.19}] [expr {$x2d + ($nnf/2.0-1)*$p + 0.16}] $tpg 0.6
    kolvar_bias::hline metal2 [expr {$xns - 0.19}] [expr {$x2d + $nnf*$p/2.0 + 0.16}] $tns 0.6
    kolvar_bias::hline metal2 $xr0 $xre $tvs 0.6
    # gate bars along the pair's pads, north and south (every unit fed from both ends), from
    # 2A's first finger to 2D's last
    set gx0 [expr {$x2a - $nnf*$p/2.0 + 0.165}]; set gx1 [expr {$x2d + $nnf*$p/2.0 - 0.165}]
    foreach {a b} {tq0 tq1 bq0 bq1} {
        rect metal1 $gx0 [expr {$yP+[dict get $gu $a]}] $gx1 [expr {$yP+[dict get $gu $b]}]
    }
    # dummies: a metal1 plate over the stripes and pads (D = G = S), the outer ring strip tied by
    # mcon, a via onto the VSS track
    foreach {x xo} [list $xd0 $xr0 $xd1 $xre] {
        set pa [expr {$p/2.0 + 0.115}]
        set xa [expr {min($x - $pa, $xo - 0.13)}]; set xb [expr {max($x + $pa, $xo + 0.13)}]
        rect metal1 $xa [expr {$yP+[dict get $gu bq0]}] $xb [expr {$yP+[dict get $gu tq1]}]
        rect mcon [expr {$xo-0.085}] [expr {$yP-0.6}] [expr {$xo+0.085}] [expr {$yP+0.6}]
        kolvar_bias::v1 [expr {$x - $p/2.0}] $tvs
        kolvar_bias::v1 [expr {$x + $p/2.0}] $tvs
    }

    # XMNO south half: drains (odd stripes) on the IREF track, sources (even) on the VSS track and
    # down over the ring onto a metal1 plate on the VSS bus (south edge)
    set tsi [expr {$yS + 0.6}]; set tsv [expr {$yS - 1.1}]
    set ssy0 [expr {$yS + [dict get $gs sy0]}]
    set yring [expr {$yS - [dict get $gs hy]}]
    for {set i 0} {$i <= $nfs} {incr i} {
        set xi [kolvar_bias::sx $xN1 $p $nfs $i]
        if {$i % 2} {
            kolvar_bias::v1 $xi $tsi
        } else {
            kolvar_bias::v1 $xi $tsv
            rect metal1 [expr {$xi-0.115}] [expr {$yring-0.1}] [expr {$xi+0.115}] [expr {$ssy0+0.1}]
        }
    }
    set sw [expr {$xN1 - $nfs*$p/2.0}]; set se [expr {$xN1 + $nfs*$p/2.0}]
    set rw [expr {$xN1 - [dict get $gs hx]}]; set re [expr {$xN1 + [dict get $gs hx]}]
    kolvar_bias::hline metal2 $ir0 [expr {$se + 0.16}] $tsi 0.8
    # VSS risers (metal3) west and east of XMNO, mirrored about XMN1's centre line
    set vrw [list [expr {$xN1-22.52}] [expr {$xN1-21.02}]]
    set vre [list [expr {$xN1+21.02}] [expr {$xN1+22.52}]]
    kolvar_bias::hline metal2 [lindex $vrw 0] [lindex $vre 1] $tsv 1.0
    rect metal1 [expr {$rw-0.2}] 1.45 [expr {$re+0.2}] [expr {$yring+0.145}]
    rect mcon [expr {$rw+0.6}] [expr {$yring-0.085}] [expr {$re-0.6}] [expr {$yring+0.085}]
    kolvar_bias::varr via1 [expr {$rw+0.1}] 1.7 [expr {$re-0.1}] 3.1

    # XMNO north half: drains on the IREF track (west to the IREF riser), sources on the VSS track
    # and up over the ring onto a metal1 strap, both east to the VSS riser
    set tni [expr {$yN - 0.83}]; set tnv [expr {$yN + 1.07}]
    set nsy1 [expr {$yN + [dict get $gn sy1]}]
    set yrn [expr {$yN + [dict get $gn hy]}]
    for {set i 0} {$i <= $nfn} {incr i} {
        set xi [kolvar_bias::sx $xN1 $p $nfn $i]
        if {$i % 2} {
            kolvar_bias::v1 $xi $tni
        } else {
            kolvar_bias::v1 $xi $tnv
            rect metal1 [expr {$xi-0.115}] [expr {$nsy1-0.1}] [expr {$xi+0.115}] [expr {$yrn+0.1}]
        }
    }
    set nw0 [expr {$xN1 - $nfn*$p/2.0}]; set ne0 [expr {$xN1 + $nfn*$p/2.0}]
    set rnw [expr {$xN1 - [dict get $gn hx]}]; set rne [expr {$xN1 + [dict get $gn hx]}]
    kolvar_bias::hline metal2 $ir0 [expr {$ne0 + 0.16}] $tni 0.8
    kolvar_bias::hline metal2 [lindex $vrw 0] [lindex $vre 1] $tnv 1.0
    rect metal1 [lindex $vrw 0] [expr {$yrn-0.145}] [lindex $vre 1] [expr {$yrn+0.145}]
    rect mcon [expr {$rnw+0.6}] [expr {$yrn-0.085}] [expr {$rne-0.6}] [expr {$yrn+0.085}]

    # kick: metal1 plates from each XMNO half's pads to the pair's gate bar facing it
    rect metal1 [expr {$sw + 0.165}] [expr {$yS+[dict get $gs tq0]}] [expr {$se - 0.165}] \
        [expr {$yP+[dict get $gu bq1]}]
    rect metal1 [expr {$nw0 + 0.165}] [expr {$yP+[dict get $gu tq0]}] [expr {$ne0 - 0.165}] \
        [expr {$yN+[dict get $gn bq1]}]
    # the kick line leaves from this plate's west end, north of the pair row's diffusion
    set xkick [expr {$nw0 - 1.8}]
    set ykick [expr {($yP+[dict get $gu tq1] + $yN+[dict get $gn bq0])/2.0}]
    rect metal1 [expr {$xkick-0.6}] [expr {$yP+[dict get $gu tq0]}] [expr {$nw0 + 0.2}] \
        [expr {$yN+[dict get $gn bq1]}]
    kolvar_bias::v1 $xkick $ykick
    kolvar_bias::v2 $xkick $ykick

    # IREF: both halves' tracks run west, past the pair row's west end, to the IREF pin column
    rect metal3 $ir0 0 $ir1 [expr {$tni+0.4}]
    foreach y [list $tsi $tni] {
        kolvar_bias::varr via2 [expr {$ir0+0.1}] [expr {$y-0.3}] [expr {$ir1-0.1}] [expr {$y+0.3}]
    }

    # VSS: the bus along the south edge; the VSS-E pin column up to the pair's VSS track; the two
    # risers beside XMNO (its halves' tracks and straps, the pair's VSS track; the east one also
    # the logic's rail) and a column at the row's east end
    lassign $vrw w0 w1; lassign $vre e0 e1
    rect metal2 $vsw0 1.4 110.6 3.4
    foreach {x0 x1 ytop} [list $vsw0 $vsw1 [expr {$yR+0.6}] $vse0 $vse1 [expr {$tvs+0.3}] \
                              $w0 $w1 [expr {$yrn+0.24}] $e0 $e1 [expr {$yrn+0.24}] \
                              106.5 108.5 [expr {$tvs+0.3}]] {
        rect metal3 $x0 [expr {$x0 < 30 ? 0 : 1.4}] $x1 $ytop
        kolvar_bias::varr via2 [expr {$x0+0.1}] 1.5 [expr {$x1-0.1}] 3.3
        if {$x0 > 5} {
            kolvar_bias::varr via2 [expr {$x0+0.1}] [expr {$tvs-0.2}] [expr {$x1-0.1}] [expr {$tvs+0.2}]
        }
    }
    foreach {x0 x1 yb} [list $w0 $w1 [expr {$tnv-0.5}] $e0 $e1 [expr {$ynb-0.35}]] {
        kolvar_bias::varr via2 [expr {$x0+0.1}] [expr {$tsv-0.4}] [expr {$x1-0.1}] [expr {$tsv+0.4}]
        rect metal2 $x0 $yb $x1 [expr {$yrn+0.24}]
        rect metal1 $x0 $yb $x1 [expr {$yrn+0.24}]
        kolvar_bias::varr via2 [expr {$x0+0.1}] [expr {$yb+0.1}] [expr {$x1-0.1}] [expr {$yrn+0.14}]
        kolvar_bias::varr via1 [expr {$x0+0.1}] [expr {$yb+0.1}] [expr {$x1-0.1}] [expr {$yrn+0.14}]
    }

    # ================= RS, turned east-west, in its own ring =================
    set cd [dev XRS sky130_fd_pr__res_high_po_1p41 $xR $yR [list l $rsl]]
    select cell XRS; delete
    box $xR $yR $xR $yR; getcell $cd 90 child 0 0; identify XRS
    # heads (gen: metal1 (l-0.16)/2 + 0.03 .. + 2.13 from the centre, 1.31 wide)
    set h0 [expr {($rsl-0.16)/2.0 + 0.03}]; set h1 [expr {($rsl-0.16)/2.0 + 2.13}]
    set xvh0 [expr {$xR - $h1}]; set xvh1 [expr {$xR - $h0}]      ;# VSS head (west)
    set xnh0 [expr {$xR + $h0}]; set xnh1 [expr {$xR + $h1}]      ;# ns head (east)
    foreach {a b} [list $xvh0 $xvh1 $xnh0 $xnh1] {
        kolvar_bias::varr via1 [expr {$a+0.15}] [expr {$yR-0.5}] [expr {$b-0.15}] [expr {$yR+0.5}]
        kolvar_bias::varr via2 [expr {$a+0.15}] [expr {$yR-0.5}] [expr {$b-0.15}] [expr {$yR+0.5}]
    }
    rect metal3 $vsw0 [expr {$yR-0.6}] [expr {$xvh1-0.1}] [expr {$yR+0.6}]
    # RS's ring (its body) tied at the west end to its VSS head (gen ring 17.055 from the centre)
    set xk [expr {$xR - ($rsl-0.16)/2.0 - 2.81}]
    rect mcon [expr {$xk-0.085}] [expr {$yR-0.5}] [expr {$xk+0.085}] [expr {$yR+0.5}]
    rect metal1 [expr {$xk-0.13}] [expr {$yR-0.56}] [expr {$xvh0+0.2}] [expr {$yR+0.56}]

    # ns: from the pair's ns track (over the west dummy) north, east under RS (metal2) and up into
    # RS's east head
    set xnr [expr {($xnh0+$xnh1)/2.0}]
    set yns [expr {$yR - 3.2}]
    kolvar_bias::v2 $xns $tns
    kolvar_bias::vline metal3 $xns [expr {$tns-0.19}] [expr {$yns+0.19}] 0.5
    kolvar_bias::v2 $xns $yns
    kolvar_bias::hline metal2 [expr {$xns-0.19}] [expr {$xnr+0.19}] $yns 0.4
    kolvar_bias::v2 $xnr $yns
    kolvar_bias::vline metal3 $xnr [expr {$yns-0.19}] $yR 0.5

    # ================= the channel: pg and kick risers, lines east =================
    set lpd [expr {$ynb+2.4}]; set lkick [expr {$ynb+3.0}]; set lsx [expr {$ynb+3.6}]
    set lpdb [expr {$ynb+4.2}]; set lpg [expr {$ynb+4.8}]
    kolvar_bias::v2 $xpg $tpg
    kolvar_bias::vline metal3 $xpg [expr {$tpg-0.19}] [expr {$lpg+0.19}] 0.5
    kolvar_bias::v2 $xpg $lpg
    # kick from the plate north of the pair row (west of XMNO's north half)
    set xk1 $xkick
    kolvar_bias::vline metal3 $xk1 [expr {$ykick-0.19}] [expr {$lkick+0.19}] 0.5
    kolvar_bias::v2 $xk1 $lkick
    set xkr 106.5                                       ;# kick riser to the start-up stack
    kolvar_bias::hline metal2 [expr {$xk1-0.19}] [expr {$xkr+0.19}] $lkick 0.3
    kolvar_bias::hline metal2 [expr {$xpg-0.19}] [expr {[lindex $xgs 4]+0.16}] $lpg 0.3

    # ================= the PMOS mirror =================
    lassign $punit pw pl pnf
    set pnt [expr {2*$pnf + 2}]                          ;# 8 fingers and the two dummies
    dev XMP sky130_fd_pr__pfet_01v8 $xM $yM [list w $pw l $pl nf $pnt topc 0]
    set gm [kolvar_bias::geo p $pw $pl $pnt bottom]
    set pp [dict get $gm p]
    set msy0 [expr {$yM+[dict get $gm sy0]}]; set msy1 [expr {$yM+[dict get $gm sy1]}]
    set mq0 [expr {$yM+[dict get $gm bq0]}]; set mq1 [expr {$yM+[dict get $gm bq1]}]
    set mrt [expr {$yM+[dict get $gm hy]}]               ;# north ring line
    set tmk [expr {$msy0 + 1.2}]; set tmv [expr {$msy1 - 1.4}]
    # stripes: 0, 1 and 9, 10 VDD (the dummies), odd VDD, drains A B B A: 2 and 8 kick, 4 and 6 pg
    for {set i 0} {$i <= $pnt} {incr i} {
        set xi [kolvar_bias::sx $xM $pp $pnt $i]
        if {$i in {2 8}} {
            kolvar_bias::v1 $xi $tmk
        } elseif {$i in {4 6}} {
            rect metal1 [expr {$xi-0.115}] [expr {$mq0+0.05}] [expr {$xi+0.115}] [expr {$msy0+0.1}]
        } else {
            kolvar_bias::v1 $xi $tmv
            rect metal1 [expr {$xi-0.115}] [expr {$msy1-0.1}] [expr {$xi+0.115}] [expr {$mrt+0.1}]
        }
    }
    # gate bar (pg) over the pads of fingers 1..8; each dummy's pad joined to its outer stripe
    set x0m [kolvar_bias::sx $xM $pp $pnt 0]; set x1m [kolvar_bias::sx $xM $pp $pnt 1]
    set x9m [kolvar_bias::sx $xM $pp $pnt 9]; set x10m [kolvar_bias::sx $xM $pp $pnt 10]
    rect metal1 [expr {$x1m+0.165}] $mq0 [expr {$x9m-0.165}] $mq1
    rect metal1 [expr {$x0m-0.115}] $mq0 [expr {$x1m-0.165}] $mq1
    rect metal1 [expr {$x0m-0.115}] $mq0 [expr {$x0m+0.115}] [expr {$msy0+0.1}]
    rect metal1 [expr {$x9m+0.165}] $mq0 [expr {$x10m+0.115}] $mq1
    rect metal1 [expr {$x10m-0.115}] $mq0 [expr {$x10m+0.115}] [expr {$msy0+0.1}]
    # VDD: north ring strap with mcon; the sources' track, east on metal3 to the VDD column
    rect metal1 [expr {$x0m-0.2}] [expr {$mrt-0.145}] [expr {$x10m+0.2}] [expr {$mrt+0.145}]
    rect mcon [expr {$x0m+0.1}] [expr {$mrt-0.085}] [expr {$x10m-0.1}] [expr {$mrt+0.085}]
    kolvar_bias::hline metal2 [expr {$x0m-0.16}] [expr {$x10m+1.4}] $tmv 1.4
    rect metal3 [expr {$x10m+0.8}] [expr {$tmv-0.7}] $vd1 [expr {$tmv+0.7}]
    kolvar_bias::varr via2 [expr {$x10m+0.9}] [expr {$tmv-0.6}] [expr {$x10m+1.3}] [expr {$tmv+0.6}]
    # kick: XMP1's drains' track, fed from the kick line by a metal3 stub west of stripe 2
    set xkm [expr {($x1m + [kolvar_bias::sx $xM $pp $pnt 2])/2.0}]
    kolvar_bias::hline metal2 [expr {$xkm-0.19}] [expr {[kolvar_bias::sx $xM $pp $pnt 8]+0.16}] $tmk 0.6
    kolvar_bias::v2 $xkm $lkick
    kolvar_bias::vline metal3 $xkm [expr {$lkick-0.19}] [expr {$tmk+0.19}] 0.5
    kolvar_bias::v2 $xkm $tmk
    # pg: a metal2 stub from the pg line up to the gate bar (under finger 4's pad)
    set xpm [expr {([kolvar_bias::sx $xM $pp $pnt 3] + [kolvar_bias::sx $xM $pp $pnt 4])/2.0}]
    kolvar_bias::vline metal2 $xpm [expr {$lpg-0.15}] [expr {($mq0+$mq1)/2.0}] 0.32
    kolvar_bias::v1 $xpm [expr {($mq0+$mq1)/2.0}]

    # ================= the logic (PD inverter, clamps, start-up branch) =================
    lassign $cols c0 c1 c2 c3 c4
    lassign $xgs g0 g1 g2 g3 g4
    # rails: VSS (metal1) from the VSS riser; VDD (metal1) up to the stack's ring, to the VDD column
    rect metal1 80.2 [expr {$ynb-0.35}] [expr {$g4+0.7}] [expr {$ynb+0.2}]
    set yst [expr {$ypt + 0.8}]                          ;# the stack's south ring line
    rect metal1 [expr {$c0-1.6}] [expr {$ypt-0.2}] $vd1 [expr {$yst+0.145}]
    kolvar_bias::varr via1 [expr {$vd0+0.2}] [expr {$ypt-0.1}] [expr {$vd1-0.2}] [expr {$yst+0.05}]
    kolvar_bias::varr via2 [expr {$vd0+0.2}] [expr {$ypt-0.1}] [expr {$vd1-0.2}] [expr {$yst+0.05}]
    rect metal3 $vd0 0 $vd1 [expr {$tmv+0.7}]

    # column 0: the PD inverter XMIP over XMIN, gates on PD, drains pdb (riser g0)
    set pi [kolvar_bias::ldev XMIP p 0.84 0.5 $c0 $ypt]
    set ni [kolvar_bias::ldev XMIN n 0.42 0.5 $c0 $ynb]
    kolvar_bias::torail [expr {$c0-[lindex $pi 0]}] $pi $ypt
    kolvar_bias::torail [expr {$c0-[lindex $ni 0]}] $ni $ynb
    rect metal1 [expr {$c0-0.23}] [lindex $ni 3] [expr {$c0+0.23}] [lindex $pi 4]
    kolvar_bias::v1 $c0 $lpd
    set ya [kolvar_bias::stub [expr {$c0+[lindex $pi 0]}] $pi $g0]
    set yb [kolvar_bias::stub [expr {$c0+[lindex $ni 0]}] $ni $g0]
    kolvar_bias::vline metal1 $g0 [expr {$yb-0.13}] [expr {$ya+0.13}] 0.26
    kolvar_bias::v1 $g0 $lpdb
    kolvar_bias::hline metal2 [expr {$g0-0.16}] [expr {$c1+0.16}] $lpdb 0.3
    # column 1: XMPD (pg to VDD, gate pdb) over XMND (kick to VSS, gate PD); drains on riser g1
    set pc [kolvar_bias::ldev XMPD p 0.42 0.5 $c1 $ypt]
    set nc [kolvar_bias::ldev XMND n 0.42 0.5 $c1 $ynb]
    kolvar_bias::torail [expr {$c1-[lindex $pc 0]}] $pc $ypt
    kolvar_bias::torail [expr {$c1-[lindex $nc 0]}] $nc $ynb
    rect metal1 [expr {$c1-0.23}] [lindex $nc 3] [expr {$c1+0.23}] [expr {$lpd+0.16}]
    kolvar_bias::v1 $c1 $lpd
    rect metal1 [expr {$c1-0.23}] [expr {$lpdb-0.16}] [expr {$c1+0.23}] [lindex $pc 4]
    kolvar_bias::v1 $c1 $lpdb
    set ya [kolvar_bias::stub [expr {$c1+[lindex $pc 0]}] $pc $g1]
    set yb [kolvar_bias::stub [expr {$c1+[lindex $nc 0]}] $nc $g1]
    kolvar_bias::vline metal1 $g1 [expr {$lpg-0.16}] [expr {$ya+0.13}] 0.26
    kolvar_bias::v1 $g1 $lpg
    kolvar_bias::vline metal1 $g1 [expr {$yb-0.13}] [expr {$lkick+0.16}] 0.26
    kolvar_bias::v1 $g1 $lkick
    # column 2: XMSP1 (VDD to sa, gate PD) over XMSN2 (sx to VSS, gate PD)
    set ps [kolvar_bias::ldev XMSP1 p 0.42 1 $c2 $ypt]
    set ns [kolvar_bias::ldev XMSN2 n 0.42 0.5 $c2 $ynb]
    kolvar_bias::torail [expr {$c2-[lindex $ps 0]}] $ps $ypt
    kolvar_bias::torail [expr {$c2-[lindex $ns 0]}] $ns $ynb
    rect metal1 [expr {$c2-0.23}] [lindex $ns 3] [expr {$c2+0.23}] [lindex $ps 4]
    kolvar_bias::v1 $c2 $lpd
    set ya [kolvar_bias::stub [expr {$c2+[lindex $ps 0]}] $ps $g2]
    set yb [kolvar_bias::stub [expr {$c2+[lindex $ns 0]}] $ns $g2]
    kolvar_bias::vline metal1 $g2 [expr {$yb-0.13}] [expr {$lsx+0.16}] 0.26
    kolvar_bias::v1 $g2 $lsx
    kolvar_bias::v1 $g2 $ya                               ;# sa leaves on metal2
    set ysa $ya
    # column 3: XMSN1 (sx to VSS, gate kick); column 4: XMSN3 (pg to VSS, gate sx)
    set n3 [kolvar_bias::ldev XMSN1 n 1 1 $c3 $ynb]
    kolvar_bias::torail [expr {$c3-[lindex $n3 0]}] $n3 $ynb
    rect metal1 [expr {$c3-0.23}] [lindex $n3 3] [expr {$c3+0.23}] [expr {$lkick+0.16}]
    kolvar_bias::v1 $c3 $lkick
    set yb [kolvar_bias::stub [expr {$c3+[lindex $n3 0]}] $n3 $g3]
    kolvar_bias::vline metal1 $g3 [expr {$yb-0.13}] [expr {$lsx+0.16}] 0.26
    kolvar_bias::v1 $g3 $lsx
    set n4 [kolvar_bias::ldev XMSN3 n 1 1 $c4 $ynb]
    kolvar_bias::torail [expr {$c4-[lindex $n4 0]}] $n4 $ynb
    rect metal1 [expr {$c4-0.23}] [lindex $n4 3] [expr {$c4+0.23}] [expr {$lsx+0.16}]
    kolvar_bias::v1 $c4 $lsx
    set yb [kolvar_bias::stub [expr {$c4+[lindex $n4 0]}] $n4 $g4]
    kolvar_bias::vline metal1 $g4 [expr {$yb-0.13}] [expr {$lpg+0.16}] 0.26
    kolvar_bias::v1 $g4 $lpg
    # gate lines PD (to the PD column) and sx (to the stack's riser)
    set xsx 110.6
    kolvar_bias::hline metal2 [expr {$c0-0.16}] [expr {($pd0+$pd1)/2.0+0.19}] $lpd 0.3
    kolvar_bias::v2 [expr {($pd0+$pd1)/2.0}] $lpd
    rect metal3 $pd0 0 $pd1 [expr {$lpd+0.19}]
    kolvar_bias::hline metal2 [expr {$g2-0.16}] [expr {$xsx+0.16}] $lsx 0.3
    # one n-well over the PMOS row and the stack
    rect nwell [expr {$c0-1.5}] [expr {$ypt-2.6}] [expr {$xs+11.0}] [expr {$ypt+7.3}]

    # the start-up stack XMSP2..4 (w=0.42 l=20 each) on the VDD side, rings shared north-south
    set gl [kolvar_bias::geo p 0.42 20 1 both]
    set hyl [dict get $gl hy]; set hxl [dict get $gl hx]
    set cdl [dev XMSP2 sky130_fd_pr__pfet_01v8 0 0 {w 0.42 l 20}]
    select cell XMSP2; delete
    set ysl {}
    foreach k {0 1 2} inst {XMSP2 XMSP3 XMSP4} {
        set y [expr {$yst + $hyl + 2*$k*$hyl}]
        lappend ysl $y
        kolvar_bias::place $cdl $inst $xs $y
    }
    lassign $ysl ys1 ys2 ys3
    rect mcon [expr {$xs-$hxl+0.6}] [expr {$yst-0.085}] [expr {$xs+$hxl-0.6}] [expr {$yst+0.085}]
    set xsw [expr {$xs - 10.145}]; set xse [expr {$xs + 10.145}]   ;# stripes (gen l/2 + 0.145)
    set pq0 [dict get $gl tq0]; set pq1 [dict get $gl tq1]
    # gates (kick): plates from each device's north pads to the next one's south pads
    foreach {a b} [list $ys1 $ys2 $ys2 $ys3] {
        rect metal1 [expr {$xs-9.98}] [expr {$a+$pq0}] [expr {$xs+9.98}] [expr {$b-$pq0}]
    }
    kolvar_bias::v1 $xkr [expr {($ys1+$ys2)/2.0}]
    kolvar_bias::v2 $xkr [expr {($ys1+$ys2)/2.0}]
    kolvar_bias::v2 $xkr $lkick
    kolvar_bias::vline metal3 $xkr [expr {$lkick-0.19}] [expr {($ys1+$ys2)/2.0+0.19}] 0.5
    # series: XMSP2 west (sa) .. east (sb) = XMSP3 east .. west (sc) = XMSP4 west .. east (sx)
    rect metal1 [expr {$xse+0.005}] [expr {$ys1-0.21}] [expr {$xse+0.305}] [expr {$ys2+0.21}]
    rect metal1 [expr {$xsw-0.305}] [expr {$ys2-0.21}] [expr {$xsw-0.005}] [expr {$ys3+0.21}]
    # sa: XMSP1's drain (metal2 from its riser) to XMSP2's west stripe
    set xa [expr {$xsw - 0.3}]
    rect metal1 [expr {$xa-0.16}] [expr {$ys1-0.21}] [expr {$xsw+0.115}] [expr {$ys1+0.21}]
    kolvar_bias::v1 $xa $ys1
    kolvar_bias::hline metal2 [expr {$xa-0.16}] [expr {$g2+0.16}] $ysa 0.32
    kolvar_bias::vline metal2 $xa [expr {$ysa-0.16}] $ys1 0.32
    # sx: XMSP4's east stripe to the riser down to the sx line
    set xb [expr {$xse + 0.37}]
    rect metal1 [expr {$xse-0.115}] [expr {$ys3-0.21}] [expr {$xb+0.16}] [expr {$ys3+0.21}]
    kolvar_bias::v1 $xb $ys3
    kolvar_bias::hline metal2 [expr {$xb-0.16}] [expr {$xsx+0.16}] $ys3 0.32
    kolvar_bias::vline metal2 $xsx [expr {$lsx-0.15}] [expr {$ys3+0.16}] 0.32

    # names of the inner nets (labels, not ports)
    foreach {net layer x y} [list kick metal1 $xN1 [expr {$yP+[dict get $gu tq1]-0.05}] \
                                 pg metal2 [expr {$x2a}] $tpg ns metal2 [expr {$x2a + $p/2.0}] $tns \
                                 pdb metal2 [expr {$g0+0.5}] $lpdb] {
        box $x $y $x $y; label $net c $layer
    }

    # --- terminals (labelled ports on the south edge, the schematic's order IREF VDD VSS PD)
    foreach t [kolvar_bias_terminals] { pin {*}$t }
    select top cell
    return [box values]
}

# Terminals {net layer x0 y0 x1 y1} in the cell's coordinates (the ports are the same rectangles),
# all on metal3 at the south edge: VSS, IREF, VSS (the shield pair round IREF), then PD, VDD.
proc kolvar_bias_terminals {} {
    set p $::kolvar_bias::pins
    set t {}
    foreach {key net} {IREF IREF VDD VDD VSSW VSS VSSE VSS PD PD} {
        lassign [dict get $p $key] x0 x1
        lappend t [list $net metal3 $x0 0.0 $x1 1.0]
    }
    return $t
}

# Batch build: the cell (and its generated devices) into the current folder, then the GDS.
if {![info exists kolvar_bias_no_run]} {
    puts "kolvar_bias: [time {set bbox [build_kolvar_bias]}]"
    writeall force
    cif ostyle gdsii
    gds write kolvar_bias.gds
    puts "kolvar_bias built: [lindex $bbox 2] x [lindex $bbox 3] um"
    quit -noprompt
}
