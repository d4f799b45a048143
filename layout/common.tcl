# Kolvar layout: the three drawing steps every block script uses (Magic, sky130A).
# Placing a kit generator at a chosen origin: magic::gencell places by a bounding-box corner, plain
# getcell ignores the box, so the generated cell is made, deleted, and placed again with getcell
# ("Tool notes", Magic). Coordinates are microns (the caller sets `units microns`).

# dev INST GENCELL X Y PARS: the kit's generator GENCELL (e.g. sky130_fd_pr__nfet_01v8) with PARS
# (name value ...), its cell placed with its origin at (X, Y) as instance INST.
proc dev {inst gencell x y pars} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $inst {*}$pars
    set cd [instance list celldef $inst]
    select cell $inst; delete
    box $x $y $x $y; getcell $cd child 0 0; identify $inst
    return $cd
}

# rect LAYER X0 Y0 X1 Y1: paint a rectangle.
proc rect {layer x0 y0 x1 y1} { box $x0 $y0 $x1 $y1; paint $layer }

# The blocks' small drawing helpers (kolvar_dac and kolvar_bias import them into their own
# namespaces, so their calls read kolvar_dac::v1, kolvar_bias::hline ...): a via1 or via2 centred on
# a point with its metals 0.03 to 0.05 past the via area (via.5a, via2.4a), and a metal track on a
# centre line.
namespace eval kolvar_draw {
    namespace export v1 v2 hline vline
    proc v1 {x y} {
        rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    }
    proc v2 {x y} {
        rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        rect metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    }
    proc hline {layer x0 x1 y w} { rect $layer $x0 [expr {$y-$w/2.0}] $x1 [expr {$y+$w/2.0}] }
    proc vline {layer x y0 y1 w} { rect $layer [expr {$x-$w/2.0}] $y0 [expr {$x+$w/2.0}] $y1 }
}

# pin NAME LAYER X0 Y0 X1 Y1: paint, label and make a port on a rectangle.
proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1; paint $layer; label $name c $layer; port make
}
