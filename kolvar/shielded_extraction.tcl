# Kolvar: one capacitance-only, flat extraction of the drawn core in batch Magic, with the deck that
# KOLVAR_TECH names (review R25). Run by kolvar/shielded_extraction.py from the run's own folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc THIS_FILE
# Environment: KOLVAR_TECH (the Magic deck to load over the kit's), KOLVAR_LAYOUT (the folder of
# kolvar_core.mag and its subcells, from `make layout`). Writes kolvar_core_flat.ext and
# kolvar_core_flat.spice into the current folder; its last line is "kolvar extraction done".
drc off
units microns

# The kit's magicrc loaded the kit's deck; this loads the one asked for (same name, sky130A).
tech load $::env(KOLVAR_TECH)
if {[tech name] != "sky130A"} {
    puts "kolvar extraction failed: the deck loaded as [tech name], not sky130A"
    quit -noprompt
}
puts "kolvar extraction deck: $::env(KOLVAR_TECH)"

path search [concat $::env(KOLVAR_LAYOUT) [path search]]
load kolvar_core
# Flat: the whole core as one cell, so every overlap and fringe between blocks is one cell's.
flatten kolvar_core_flat
load kolvar_core_flat
select top cell

# Capacitance only: substrate and coupling capacitance, no resistance, no path lengths.
extract do local
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract no adjust
extract all

# A flat SPICE subcircuit with the cell's ports in their index order, every capacitor kept.
ext2spice format ngspice
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o kolvar_core_flat.spice
puts "kolvar extraction done"
quit -noprompt
