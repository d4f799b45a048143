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

# pin NAME LAYER X0 Y0 X1 Y1: paint, label and make a port on a rectangle.
proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1; paint $layer; label $name c $layer; port make
}
