# Kolvar layout: cell kolvar_pair, the input half of kolvar_core (Magic, sky130A).
# Devices (kolvar_core, with the cascode bias VC and the mirror's replica cascode XMRC):
#   XM1 x g1 S VSS, XM2 D VC x VSS: nfet_01v8 132 x 2.0 / 0.15 each, one pair in one guard ring
#   XMREF nm nr VSS VSS, XMRC nr VC nm VSS: nfet_01v8 nref, nrc x 2.0 / 0.15, beside M1 and M2,
#     each row with two dummy fingers (nfet_01v8 2 x 2.0 / 0.15, every terminal on VSS) at both
#     ends (review R28), so that Mref's and XMRC's end fingers do not face the guard ring
#   XCEX g1 S (15.18 um), XCBLK g1 G (3 x 28.72 um): cap_mim_m3_1, top plate first
#   XCDECA VC VSS (3 x 25.24 x 30 um): cap_mim_m3_1, the local part of VC's decoupling (review R26)
#   XRBIG nr g1 VSS: res_high_po_0p35 l = 100;  XMCG g1 PD VSS VSS, XMCR nr PD VSS VSS: 1 / 0.15
# Terminals: G west (metal3), S south (metal4); east: D (metal4), VC (metal4), nr, PD, VSS
# (metal2), VSS (metal4, the decoupling's bottom plates); north: VC (metal4, from the DAC).
# Sourcing this file defines procs and the two finger counts only. The caller sets `units
# microns` and sources layout/common.tcl (dev, rect, pin) first.
#
# Floor plan, south to north: Cblk along the south edge (G is its bottom plate at the west edge),
# S's channel beside it at the south-east; Rbig as one 106 um bar across the cell (nr end east,
# g1 end west); Cex at the west with the S plate east of it; the pair with the mirror; then VC's
# band over M2's outer gate strap and XCDECA, a row of three MIM units along M2, so that M2's gate
# is fed from its decoupling along the whole row (review R26). S leaves south from under M1; D is
# a band over M2's drains that rises at M2's east end and leaves east between the VC band and the
# decoupling's VSS plate, away from every g1 shape; it crosses VC once, over the 0.74 um metal2
# strap at M2's east end.
# Layers: g1 is metal4 (MIM top plates, its links) and metal1/metal2 (gate straps); S is metal3 +
# metal4, D metal3 over M2 and metal3 + metal4 from its riser on; VC is metal1/metal2 (straps),
# metal3 + metal4 (band) and XCDECA's top plates; x and nm are metal2 stubs between the two rows
# (x: 66 straight stubs, 4 um long); nr rises from its clamp to XMRC's drains on metal3; bias and
# logic nets are metal1/metal2.

namespace eval kolvar_pair {
    variable nref 7   ;# XMREF fingers of 2.0 um (chosen in the bias branch, 3 to 32)
    variable nrc 7    ;# XMRC fingers of 2.0 um (chosen in the bias branch, 3 to 32)
    variable nd 2     ;# dummy fingers at each end of Mref's and XMRC's rows (review R28)
    variable wdec 25.24  ;# XCDECA unit width (x): three units fill M2's length west of D's riser
    variable ldec 30.0   ;# XCDECA unit length (y): the kit's largest side
}

# Coordinates shared by the build and the terminal list (microns, cell origin lower-left).
proc kolvar_pair::geom {} {
    variable nref; variable nrc; variable nd; variable wdec; variable ldec
    set p 0.48                         ;# finger pitch of the generator at L = 0.15
    set X1 54.6                        ;# M1 origin x
    set X2 [expr {$X1 + $p}]           ;# M2 one pitch east: its sources sit over M1's drains
    set y1 46.5                        ;# M1 row (and MREF); M2 row (and MRC) 4.02 above it
    set y2 [expr {$y1 + 4.02}]
    # east of the pair, in both rows: VC's east link (metal1, X1 + 32.43 .. 32.70), the west
    # dummies, the mirror, the east dummies. Diffusions 0.27 apart (difftap.3); a dummy spans
    # nd p + 0.29 (gen), its metal1 0.03 inside that
    set hd [expr {$nd * $p / 2 + 0.145}]          ;# dummy half-span (diffusion)
    set xdw [expr {$X1 + 33.45}]                  ;# west dummies: metal1 0.155 past VC's link
    set mw [expr {$xdw + $hd + 0.27}]             ;# mirror's west diffusion edge
    set XR [expr {$mw + $nref * $p / 2 + 0.145}]
    set XC [expr {$mw + $nrc * $p / 2 + 0.145}]
    set me [expr {$mw + max($nref, $nrc) * $p + 0.29}]   ;# mirror's east diffusion edge
    set xde [expr {$me + 0.27 + $hd}]             ;# east dummies
    set e0 [expr {$xde + $hd}]                    ;# east diffusion edge of the rows
    set W 107.0                        ;# cell width: Rbig's bar (105.8 um) and the east pins
    set yc [expr {$y1 - 3.4}]          ;# clamp row, just south of the pair's ring
    set xn [expr {max($e0 + 1.6, 103.5)}]   ;# nr's riser to Rbig's east end
    # D's riser over M2's last drains, east end of the VC band west of it and start east of it
    set xd0 [expr {$X1 + 30.0}]; set xd1 [expr {$X2 + 31.81}]
    set yv0 [expr {$y2 + 1.9}]         ;# VC band (metal3 + metal4): 0.9 over D's band, over
                                       ;# the strap's ring half (less D-to-VC sidewall)
    set yv1 [expr {$y2 + 3.08}]
    set yD0 [expr {$yv1 + 1.4}]; set yD1 [expr {$yD0 + 5.0}]   ;# D's run to the east edge
    # XCDECA: 3 units in a row, bottom-plate metal3 from x 0.3 to 0.6 short of D's riser (gen:
    # metal3 3 w + 7.98 wide, capm 0.73 west of each unit's centre); capm 1.34 over the VC band's
    # metal3 (capm.11)
    set cxa [expr {0.3 + (3 * $wdec + 7.98) / 2}]
    set ya0 [expr {$yv1 + 1.34}]                  ;# capm south edge
    set cya [expr {$ya0 + $ldec / 2}]
    set ya1 [expr {$ya0 + $ldec}]                 ;# capm north edge
    set top [expr {$ya1 + 0.36}]                  ;# north edge: the bottom plates' metal3 + 0.16
    return [dict create p $p X1 $X1 X2 $X2 y1 $y1 y2 $y2 XR $XR XC $XC e0 $e0 W $W top $top \
        yc $yc xn $xn nref $nref nrc $nrc nd $nd hd $hd xdw $xdw mw $mw me $me xde $xde \
        xd0 $xd0 xd1 $xd1 yv0 $yv0 yv1 $yv1 yD0 $yD0 yD1 $yD1 wdec $wdec ldec $ldec \
        cxa $cxa cya $cya ya0 $ya0 ya1 $ya1]
}

# build_kolvar_pair: create the cell kolvar_pair and draw it.
proc build_kolvar_pair {} {
    set g [kolvar_pair::geom]; dict with g {}
    load kolvar_pair
    box -10 -10 [expr {$W + 10}] [expr {$top + 10}]; select area; delete
    set vias {}                        ;# contacts are painted last, over finished metal

    # ---- Cblk (G to g1): three 28.72 um units in one row along the south edge. Its bottom
    # plate (metal3) is G: it reaches the west edge and takes Lg's wire there (R17: the bottom
    # plate's substrate capacitance lands on G, absorbed by Lg).
    dev XCBLK sky130_fd_pr__cap_mim_m3_1 47.07 14.56 {w 28.72 l 28.72 nx 3 ny 1}
    rect metal3 30.58 0 31.78 29.12    ;# join the units' bottom plates (G)
    rect metal3 62.36 0 63.56 29.12
    foreach k {0 1 2} {                ;# top plates up to one g1 bar, clear of the G strips
        set u [expr {31.78 * $k}]
        rect metal4 [expr {0.4 + $u}] 28.0 [expr {28.72 + $u}] 29.6
    }
    rect metal4 0.4 29.4 92.28 30.4    ;# g1 bar along Cblk's north edge

    # ---- Rbig (nr to g1): one straight 106 um bar across the cell, above Cblk; its g1 end
    # (west) meets the g1 column, its nr end (east) the bias wiring.
    set cd [dev XRBIG sky130_fd_pr__res_high_po_0p35 53.41 31.455 {l 100}]
    select cell XRBIG; delete
    box 53.41 31.455 53.41 31.455; getcell $cd 90 child 0 0; identify XRBIG

    # ---- Cex (g1 to S), west, turned so that its bottom-plate strip (S) faces south and its
    # top plate (g1) faces both the g1 column (west) and M1's gate hub (east).
    # centre placed so that its east and south edges stay where the wiring meets them (drawn
    # first at 17.17 um: the centre moves by half the change in side)
    set cex 15.18
    set cx [expr {11.6 + (17.17 - $cex) / 2}]; set cy [expr {42.6 - (17.17 - $cex) / 2}]
    set cd [dev XCEX sky130_fd_pr__cap_mim_m3_1 $cx $cy [list w $cex l $cex]]
    select cell XCEX; delete
    box $cx $cy $cx $cy; getcell $cd 90 child 0 0; identify XCEX
    # ($cex from 11.0 to 17.2 um keeps the block DRC and LVS clean: both ends were built and
    # signed off, `make layout && signoff run signoff/kolvar_core.toml`)

    # ---- g1 column: Cblk's bar -> Rbig's west end -> Cex's top plate (metal4, west edge)
    rect metal4 0.4 29.4 2.4 40.0
    # onto Cex's top plate, 2 um past its west edge (gen: top plate 0.195 inside the MIM's side),
    # whatever the side
    rect metal4 0.4 37.0 [expr {max(5.5, $cx - $cex / 2 + 2.2)}] 40.0
    rect metal1 1.36 31.15 3.465 31.76 ;# Rbig's west pad up to metal4
    rect metal2 1.36 31.15 3.465 31.76
    rect metal3 1.36 31.15 2.4 31.76
    lappend vias {via1 2.5 31.32 3.3 31.59} {via2 1.45 31.25 2.3 31.66} {via3 1.42 31.25 2.34 31.66}

    # ---- the pair: M1 (south row) and M2 (north row), no generator ring: one ring for both
    # and for the mirror, drawn below. M2 is one finger pitch east of M1, so that each of M2's
    # sources sits over one of M1's drains: x is 66 straight metal2 stubs 4 um long.
    set pars {w 2.0 l 0.15 nf 132 guard 0}
    dev XM1 sky130_fd_pr__nfet_01v8 $X1 $y1 $pars
    dev XM2 sky130_fd_pr__nfet_01v8 $X2 $y2 $pars
    # the mirror next to M1's and M2's east end fingers, same rows and orientation, so that
    # Mref's threshold tracks M1's (and MRC's M2's)
    dev XMREF sky130_fd_pr__nfet_01v8 $XR $y1 [list w 2.0 l 0.15 nf $nref guard 0]
    dev XMRC sky130_fd_pr__nfet_01v8 $XC $y2 [list w 2.0 l 0.15 nf $nrc guard 0]
    # dummies (review R28): nd fingers at both ends of both mirror rows, 0.27 um of field from
    # the mirror's end diffusions, every terminal on VSS (a metal1 plate over each, down or up to
    # the guard ring), so that the mirror's end fingers see a gate and not the ring; LVS drops
    # them (shorted devices)
    set dpars [list w 2.0 l 0.15 nf $nd guard 0]
    foreach {inst xd yd} [list XDUM1 $xdw $y1 XDUM2 $xdw $y2 XDUM3 $xde $y1 XDUM4 $xde $y2] {
        dev $inst sky130_fd_pr__nfet_01v8 $xd $yd $dpars
    }

    set l1 [expr {$X1 - 31.605}]; set r1 [expr {$X1 + 31.605}]      ;# M1's gate span
    set lr [expr {$XR - $nref * $p / 2 + 0.075}]; set rr [expr {$XR + $nref * $p / 2 - 0.075}]
    set lc [expr {$XC - $nrc * $p / 2 + 0.075}]; set rc [expr {$XC + $nrc * $p / 2 - 0.075}]
    # poly bars along both contact rows: every finger is fed from both ends (R15)
    foreach s {1 -1} {
        rect poly $l1 [expr {$y1 + $s * 1.11}] $r1 [expr {$y1 + $s * 1.44}]    ;# g1
        rect poly $lr [expr {$y1 + $s * 1.11}] $rr [expr {$y1 + $s * 1.44}]    ;# nr
        rect poly [expr {$X2 - 31.605}] [expr {$y2 + $s * 1.11}] [expr {$X2 + 31.605}] \
            [expr {$y2 + $s * 1.44}]                                          ;# VC, M2
        rect poly $lc [expr {$y2 + $s * 1.11}] $rc [expr {$y2 + $s * 1.44}]    ;# VC, MRC
    }
    # g1 straps: inner bar metal1 only (x's stubs cross it on metal2), outer bar metal1 +
    # metal2 (1.24 um); joined at the west (hub, where Cex arrives) and at M1's east end
    set hw [expr {$X1 - 33.0}]; set he [expr {$X1 - 32.0}]
    rect metal1 $hw [expr {$y1 + 1.16}] [expr {$X1 + 32.45}] [expr {$y1 + 1.76}]
    rect metal1 $hw [expr {$y1 - 1.45}] [expr {$X1 + 32.45}] [expr {$y1 - 1.16}]
    rect metal2 $hw [expr {$y1 - 2.4}] [expr {$X1 + 32.45}] [expr {$y1 - 1.16}]
    rect metal1 [expr {$X1 + 31.95}] [expr {$y1 - 1.45}] [expr {$X1 + 32.45}] [expr {$y1 + 1.76}]
    lappend vias [list via1 [expr {$hw + 0.1}] [expr {$y1 - 1.435}] [expr {$X1 + 32.35}] [expr {$y1 - 1.175}]]
    # g1 hub west of M1: metal2 link of the two straps, up to metal4 and Cex's top plate
    rect metal2 $hw [expr {$y1 - 2.4}] $he [expr {$y1 + 1.76}]
    rect metal3 $hw [expr {$y1 - 2.3}] $he [expr {$y1 + 1.76}]
    rect metal4 19.5 [expr {$y1 - 2.3}] $he [expr {$y1 + 1.5}]   ;# 0.4 over S's plate; meets
                                       ;# Cex's top plate over 1.3 um or more for any side >= 11 um
    lappend vias [list via1 [expr {$hw + 0.1}] [expr {$y1 + 1.19}] [expr {$he - 0.1}] [expr {$y1 + 1.73}]] \
        [list via2 [expr {$hw + 0.045}] [expr {$y1 - 2.25}] [expr {$he - 0.045}] [expr {$y1 - 0.6}]] \
        [list via3 [expr {$hw + 0.03}] [expr {$y1 - 0.3}] [expr {$he - 0.03}] [expr {$y1 + 1.4}]]
    # nr straps of MREF (metal1), over Mref only (the dummies' gate pads lie beside them); nr
    # reaches them from XMRC's drains through the clamp's drain column (below)
    rect metal1 [expr {$lr - 0.02}] [expr {$y1 + 1.16}] [expr {$rr + 0.02}] [expr {$y1 + 1.76}]
    rect metal1 [expr {$lr - 0.02}] [expr {$y1 - 1.45}] [expr {$rr + 0.02}] [expr {$y1 - 1.16}]
    # VC straps of M2: inner metal1 (x's stubs cross it on metal2), outer metal1 under the metal2
    # strap; joined at the west (link on metal2) and at the east (link on metal1, 0.14 um past
    # M2's last stripe), so that the inner strap is fed from both ends (review R26)
    set xl0 [expr {$X1 + 32.43}]; set xl1 [expr {$X1 + 32.70}]
    rect metal1 $hw [expr {$y2 - 1.76}] $xl1 [expr {$y2 - 1.16}]
    rect metal1 $hw [expr {$y2 + 1.16}] $xl1 [expr {$y2 + 1.45}]
    rect metal1 $xl0 [expr {$y2 - 1.76}] $xl1 [expr {$y2 + 1.45}]
    # VC straps of MRC (over MRC only: the west dummies sit between it and M2)
    rect metal1 [expr {$lc - 0.02}] [expr {$y2 - 1.76}] [expr {$rc + 0.02}] [expr {$y2 - 1.16}]
    rect metal1 [expr {$lc - 0.02}] [expr {$y2 + 1.16}] [expr {$rc + 0.02}] [expr {$y2 + 1.45}]
    # VC's metal2 strap along the whole row to the east edge, 1.92 um wide where the VC band
    # lies over it (0.74 um under D's riser)
    rect metal2 $hw [expr {$y2 + 1.16}] $W [expr {$y2 + 1.9}]
    rect metal2 $hw [expr {$y2 + 1.16}] [expr {$xd0 - 0.3}] $yv1
    rect metal2 [expr {$xd1 + 0.3}] [expr {$y2 + 1.16}] $W $yv1
    rect metal2 $hw [expr {$y2 - 1.76}] $he [expr {$y2 + 1.9}]
    lappend vias [list via1 [expr {$hw + 0.1}] [expr {$y2 + 1.175}] [expr {$xl1 - 0.1}] [expr {$y2 + 1.435}]] \
        [list via1 [expr {$lc + 0.02}] [expr {$y2 + 1.175}] [expr {$rc - 0.02}] [expr {$y2 + 1.435}]] \
        [list via1 [expr {$hw + 0.1}] [expr {$y2 - 1.73}] [expr {$he - 0.1}] [expr {$y2 - 1.19}]]

    # source/drain columns: via1 on one half of each stripe (metal1 widened to 0.26 um there):
    # sources (even columns) on the south half, drains (odd) on the north half in the south row,
    # the reverse in the north row, so that x and nm meet between the rows and S and D face away.
    # {origin-x origin-y nf even band odd band even stub odd stub}: bands are relative to the
    # row; a stub is a metal2 column {y0 y1} from that half to the other row
    set xs [list [expr {$y1 + 0.02}] [expr {$y2 - 0.02}]]         ;# x: M1 drain to M2 source
    set nmr [list [expr {$y1 + 0.02}] [expr {$y1 + 1.2}]]         ;# nm: MREF drain to the bar
    set nmc [list [expr {$y2 - 1.2}] [expr {$y2 - 0.02}]]         ;# nm: bar to MRC source
    foreach {X Y n ev od se so} [list $X1 $y1 132 {-0.95 -0.25} {0.05 0.95} {} $xs \
                                     $X2 $y2 132 {-0.95 -0.05} {0.25 0.95} {} {} \
                                     $XR $y1 $nref {-0.95 -0.25} {0.05 0.95} {} $nmr \
                                     $XC $y2 $nrc {-0.95 -0.05} {0.25 0.95} $nmc {}] {
        for {set i 0} {$i <= $n} {incr i} {
            set xc [expr {$X + ($i - $n / 2.0) * $p}]
            if {$i % 2} { lassign $od b0 b1; set st $so } else { lassign $ev b0 b1; set st $se }
            rect metal1 [expr {$xc - 0.13}] [expr {$Y + $b0 - 0.03}] [expr {$xc + 0.13}] [expr {$Y + $b1 + 0.03}]
            lappend vias [list via1 [expr {$xc - 0.13}] [expr {$Y + $b0}] [expr {$xc + 0.13}] [expr {$Y + $b1}]]
            if {$st ne {}} { rect metal2 [expr {$xc - 0.13}] [lindex $st 0] [expr {$xc + 0.13}] [lindex $st 1] }
        }
    }
    # x's stubs joined by a thin bar in the 0.5 um gap between the g1 and VC straps (so that
    # it does not lie over them), out to M2's last source, which has no M1 drain below it
    rect metal2 [expr {$X2 - 31.81}] [expr {$y1 + 1.86}] [expr {$X1 + 32.29}] [expr {$y1 + 2.16}]
    rect metal2 [expr {$X1 + 32.03}] [expr {$y1 + 1.86}] [expr {$X1 + 32.29}] [expr {$y2 - 0.02}]
    set m1w [expr {$X1 - 31.81}]; set m1e [expr {$X1 + 31.81}]
    set m2w [expr {$X2 - 31.81}]; set m2e [expr {$X2 + 31.81}]
    set mrw [expr {$mw + 0.015}]; set mre [expr {$me - 0.015}]
    rect metal2 $mrw [expr {$y1 + 1.2}] $mre [expr {$y2 - 1.2}]     ;# nm: MREF drain to MRC source
    rect metal2 $m1w [expr {$y1 - 0.98}] $m1e [expr {$y1 - 0.22}]   ;# S: M1 sources
    rect metal2 $m2w [expr {$y2 + 0.22}] $m2e [expr {$y2 + 0.98}]   ;# D: M2 drains
    rect metal2 $mrw [expr {$y1 - 0.98}] $W [expr {$y1 - 0.22}]     ;# VSS: MREF sources, to the pin
    rect metal2 $mrw [expr {$y2 + 0.22}] $W [expr {$y2 + 0.98}]     ;# nr: MRC drains, to the pin
    # nr from MRC's drains down to MREF's gate: metal3 over the mirror, from the drain strap to
    # the column that joins MCR's drain to MREF's outer strap (drawn with the clamps)
    set xq [expr {$XR + 0.22}]
    foreach yq [list 44.75 [expr {$y2 + 0.6}]] {
        rect metal2 [expr {$xq - 0.19}] [expr {$yq - 0.19}] [expr {$xq + 0.19}] [expr {$yq + 0.19}]
        lappend vias [list via2 [expr {$xq - 0.14}] [expr {$yq - 0.14}] [expr {$xq + 0.14}] [expr {$yq + 0.14}]]
    }
    rect metal3 [expr {$xq - 0.19}] 44.56 [expr {$xq + 0.19}] [expr {$y2 + 0.79}]

    # dummies' plates (VSS): metal1 over each dummy's stripes and gate pads, to the ring's strap
    set rb [expr {$y1 - 1.87}]; set rt [expr {$y2 + 1.87}]; set re [expr {$e0 + 0.52}]
    rect metal1 [expr {$xdw - 0.595}] $rb [expr {$xdw + 0.595}] [expr {$y1 + 1.45}]
    rect metal1 [expr {$xdw - 0.595}] [expr {$y2 - 1.45}] [expr {$xdw + 0.595}] $rt
    rect metal1 [expr {$xde - 0.595}] $rb $re [expr {$y1 + 1.45}]
    rect metal1 [expr {$xde - 0.595}] [expr {$y2 - 1.45}] $re $rt

    # ---- S: metal3 over M1's source strap, then a metal3 + metal4 plate south of the pair
    # (Cex's bottom plate joins it) and a channel beside Cblk to the south edge.
    set ys [expr {$y1 - 2.7}]
    rect metal3 [expr {$X1 - 31.6}] $ys $m1e [expr {$y1 - 0.2}]
    rect metal3 20.385 33.085 $W $ys
    rect metal4 20.45 33.085 $W $ys                                 ;# 0.4 um from Cex's top plate
    foreach l {metal3 metal4} { rect $l 96.0 0 $W 33.085 }
    rect metal4 20.2 33.105 20.5 33.585                             ;# Cex's bottom-plate strip
    lappend vias [list via2 [expr {$X1 - 31.57}] [expr {$y1 - 0.935}] [expr {$X1 + 31.765}] [expr {$y1 - 0.265}]] \
        [list via3 20.6 33.3 [expr {$W - 0.2}] [expr {$ys - 0.2}]] [list via3 96.2 0.2 [expr {$W - 0.2}] 33.2]

    # ---- D: a metal3 band over M2's drain strap (0.8 um; the VC band lies 0.9 north of it; a
    # metal4 band beside VC's added 4 fF of D-to-VC), a metal3 + metal4 riser over M2's last
    # drains and a run to the east edge between the VC band and the decoupling's VSS plate
    rect metal3 $m2w [expr {$y2 + 0.2}] $m2e [expr {$y2 + 1.0}]
    foreach l {metal3 metal4} {
        rect $l $xd0 [expr {$y2 + 0.2}] $xd1 $yD1
        rect $l $xd0 $yD0 $W $yD1
    }
    lappend vias [list via2 [expr {$X2 - 31.765}] [expr {$y2 + 0.265}] [expr {$X2 + 31.765}] [expr {$y2 + 0.935}]] \
        [list via3 [expr {$xd0 + 0.1}] [expr {$y2 + 0.3}] [expr {$xd1 - 0.1}] [expr {$yD1 - 0.1}]] \
        [list via3 [expr {$xd0 + 0.1}] [expr {$yD0 + 0.1}] [expr {$W - 0.1}] [expr {$yD1 - 0.1}]]

    # ---- VC band: metal3 + metal4 over VC's metal2 strap with via2 and via3 arrays, in two parts
    # (west of D's riser, along M2; east of it, to the east edge); metal4 widens at the east edge
    # (beyond the ring) for the route to the decoupling's other part in kolvar_out
    set vw1 [expr {$xd0 - 0.4}]; set ve0 [expr {$xd1 + 0.4}]     ;# 0.4 from D (met4.5a)
    foreach {a b} [list $hw $vw1 $ve0 $W] {
        rect metal3 $a $yv0 $b $yv1
        rect metal4 $a $yv0 $b $yv1
        lappend vias [list via2 [expr {$a + 0.1}] [expr {$yv0 + 0.1}] [expr {$b - 0.1}] [expr {$yv1 - 0.1}]] \
            [list via3 [expr {$a + 0.1}] [expr {$yv0 + 0.1}] [expr {$b - 0.1}] [expr {$yv1 - 0.1}]]
    }
    rect metal4 [expr {$W - 11.0}] 44.5 $W $yv1

    # ---- XCDECA (VC to VSS): three units in a row north of the VC band, along M2's gate straps.
    # Top plates (metal4) come down into the band (metal4 from the band to 0.3 under the
    # bottom-plate strips, then a tab into each top plate, clear of the strips); bottom plates
    # (metal3) joined into one plane, with a metal3 + metal4 VSS plate east of the row (north of
    # D's run) out to the east edge
    set wd $wdec; set pit [expr {$wd + 3.06}]
    dev XCDECA sky130_fd_pr__cap_mim_m3_1 $cxa $cya [list w $wd l $ldec nx 3 ny 1]
    rect metal4 $hw $yv0 $vw1 [expr {$ya0 - 0.44}]
    foreach k {-1 0 1} {
        set cl [expr {$cxa + $k * $pit - $wd / 2 - 0.73}]         ;# capm west edge (gen)
        set a [expr {max($cl + 0.3, $hw)}]; set b [expr {$cl + $wd - 0.3}]
        rect metal4 $a [expr {$ya0 - 0.6}] $b [expr {$ya0 + 0.5}]
    }
    set mx0 [expr {$cxa - (3 * $wd + 7.98) / 2}]; set mx1 [expr {$cxa + (3 * $wd + 7.98) / 2}]
    rect metal3 $mx0 [expr {$ya0 - 0.2}] $mx1 [expr {$ya1 + 0.2}]
    foreach l {metal3 metal4} { rect $l [expr {$mx1 - 0.1}] [expr {$yD1 + 1.0}] $W [expr {$ya1 + 0.2}] }
    lappend vias [list via3 [expr {$mx1 + 0.1}] [expr {$yD1 + 1.1}] [expr {$W - 0.1}] [expr {$ya1 + 0.1}]]
    # VC's north terminal: a tab from the west unit's top plate up to the north edge, under the
    # DAC's VC terminal
    rect metal4 3.9 [expr {$ya1 - 0.6}] 5.5 $top

    # ---- guard ring of the pair and the mirror (the body tie, VSS): p-tap with li, strapped by
    # metal1 on its north, south and east sides
    set rw [expr {$X1 - 32.345}]
    rect pwell [expr {$rw - 0.18}] [expr {$rb - 0.18}] [expr {$re + 0.18}] [expr {$rt + 0.18}]
    foreach {a b c d} [list $rw $rb $re [expr {$rb + 0.17}]  $rw [expr {$rt - 0.17}] $re $rt \
                            $rw $rb [expr {$rw + 0.17}] $rt  [expr {$re - 0.17}] $rb $re $rt] {
        rect psubdiff $a $b $c $d; rect locali $a $b $c $d
    }
    rect psc [expr {$rw + 0.48}] $rb [expr {$re - 0.48}] [expr {$rb + 0.17}]
    rect psc [expr {$rw + 0.48}] [expr {$rt - 0.17}] [expr {$re - 0.48}] $rt
    rect psc $rw [expr {$rb + 0.48}] [expr {$rw + 0.17}] [expr {$rt - 0.48}]
    rect psc [expr {$re - 0.17}] [expr {$rb + 0.48}] $re [expr {$rt - 0.48}]
    rect metal1 [expr {$rw - 0.06}] [expr {$rb - 0.06}] [expr {$re + 0.06}] [expr {$rb + 0.23}]
    rect metal1 [expr {$rw - 0.06}] [expr {$rt - 0.23}] [expr {$re + 0.06}] [expr {$rt + 0.06}]
    rect metal1 [expr {$re - 0.23}] [expr {$rb - 0.06}] [expr {$re + 0.06}] [expr {$rt + 0.06}]
    lappend vias [list mcon [expr {$rw + 0.48}] $rb [expr {$re - 0.48}] [expr {$rb + 0.17}]] \
        [list mcon [expr {$rw + 0.48}] [expr {$rt - 0.17}] [expr {$re - 0.48}] $rt] \
        [list mcon [expr {$re - 0.17}] [expr {$rb + 0.48}] $re [expr {$rt - 0.48}]] \
        [list via1 [expr {$re - 0.215}] [expr {$y1 - 0.95}] [expr {$re + 0.045}] [expr {$y1 - 0.25}]]

    # ---- power-down clamps south of the pair's east end: MCG under M1's last fingers (its
    # drain meets the g1 strap), MCR under MREF (its drain meets MREF's nr strap)
    set cpars {w 1.0 l 0.15 nf 1 topc 0}
    set xg [expr {$X1 + 30.4}]
    dev XMCG sky130_fd_pr__nfet_01v8 $xg $yc $cpars
    dev XMCR sky130_fd_pr__nfet_01v8 $XR $yc $cpars
    foreach xq [list $xg $XR] {
        # source (west stripe) and the clamp's ring up to the pair ring's VSS strap
        rect metal1 [expr {$xq - 0.335}] [expr {$yc + 0.6}] [expr {$xq - 0.105}] [expr {$rb + 0.1}]
        lappend vias [list mcon [expr {$xq - 0.305}] [expr {$yc + 1.045}] [expr {$xq - 0.135}] [expr {$yc + 1.215}]]
        # drain (east stripe) up on metal2
        rect metal1 [expr {$xq + 0.09}] [expr {$yc - 0.03}] [expr {$xq + 0.35}] [expr {$yc + 0.655}]
        rect metal2 [expr {$xq + 0.06}] [expr {$yc - 0.03}] [expr {$xq + 0.38}] [expr {$y1 - 1.14}]
        lappend vias [list via1 [expr {$xq + 0.09}] [expr {$yc + 0.0}] [expr {$xq + 0.35}] [expr {$yc + 0.62}]]
        # gate pad (south) to the PD line
        rect metal1 [expr {$xq - 0.16}] [expr {$yc - 0.8}] [expr {$xq + 0.16}] [expr {$yc - 0.49}]
        lappend vias [list via1 [expr {$xq - 0.13}] [expr {$yc - 0.77}] [expr {$xq + 0.13}] [expr {$yc - 0.51}]]
    }
    lappend vias [list via1 [expr {$XR + 0.09}] [expr {$y1 - 1.435}] [expr {$XR + 0.35}] [expr {$y1 - 1.175}]]
    # MCR's drain column is nr's way down from the metal3 riser (above) to MREF's outer strap
    rect metal2 [expr {$xg - 0.2}] [expr {$yc - 0.8}] $W [expr {$yc - 0.48}]    ;# PD line

    # ---- east side: nr down to Rbig's east end; VSS bar, and VSS down to Rbig's ring
    rect metal1 $xn 31.25 [expr {$xn + 0.4}] [expr {$y2 + 0.98}]
    rect metal1 103.4 31.25 [expr {$xn + 0.4}] 31.66
    lappend vias [list via1 [expr {$xn + 0.07}] [expr {$y2 + 0.25}] [expr {$xn + 0.33}] [expr {$y2 + 0.95}]]
    rect metal2 [expr {$W - 2.0}] [expr {$yc - 0.34}] $W [expr {$y1 - 0.22}]
    rect metal1 105.94 31.14 [expr {$W - 0.6}] 31.77
    rect metal1 [expr {$W - 1.2}] 31.14 [expr {$W - 0.6}] [expr {$yc + 0.6}]
    lappend vias {mcon 105.97 31.2 106.14 31.71} \
        [list via1 [expr {$W - 1.17}] [expr {$yc - 0.2}] [expr {$W - 0.63}] [expr {$yc + 0.5}]]

    foreach v $vias { rect {*}$v }
    # names of the inner nets, for probes and extraction (labels, not ports)
    box [expr {$hw + 0.2}] [expr {$y1 - 1.0}] [expr {$hw + 0.2}] [expr {$y1 - 1.0}]; label g1 c metal2
    box [expr {$X1 - 31.2}] [expr {$y1 + 2.0}] [expr {$X1 - 31.2}] [expr {$y1 + 2.0}]; label x c metal2
    box [expr {$mrw + 0.2}] [expr {$y1 + 1.8}] [expr {$mrw + 0.2}] [expr {$y1 + 1.8}]; label nm c metal2

    # ---- terminals: labelled ports at the edges
    foreach t [kolvar_pair_terminals] { pin {*}$t }
    select clear
}

# kolvar_pair_terminals: {net layer x0 y0 x1 y1} per terminal, in the cell's coordinates.
# Two nets have two terminals: VC (east: to the decoupling's part in kolvar_out; north: from the
# DAC) and VSS (metal2: the pair's; metal4: XCDECA's bottom plates).
proc kolvar_pair_terminals {} {
    set g [kolvar_pair::geom]; dict with g {}
    set t [list \
        [list G metal3 0 0.5 0.2 28.62] \
        [list S metal4 96.0 0 $W 1.0] \
        [list D metal4 [expr {$W - 1.0}] $yD0 $W $yD1] \
        [list VC metal4 [expr {$W - 1.0}] 44.5 $W $yv1] \
        [list VC metal4 3.9 [expr {$top - 1.0}] 5.5 $top] \
        [list nr metal2 [expr {$W - 1.0}] [expr {$y2 + 0.22}] $W [expr {$y2 + 0.98}]] \
        [list PD metal2 [expr {$W - 1.0}] [expr {$yc - 0.8}] $W [expr {$yc - 0.48}]] \
        [list VSS metal2 [expr {$W - 2.0}] [expr {$yc - 0.34}] $W [expr {$y1 - 0.22}]] \
        [list VSS metal4 [expr {$W - 1.0}] [expr {$yD1 + 1.0}] $W [expr {$ya1 + 0.2}]]]
    # coordinates on the 5 nm grid, without floating-point tails
    return [lmap r $t { list {*}[lrange $r 0 1] {*}[lmap v [lrange $r 2 end] { format %.3f $v }] }]
}
