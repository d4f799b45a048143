# Kolvar layout: Magic's antenna check on the whole macro (make layout), in a fresh session after
# the build: kolvar_macro read from build/layout, flattened, extracted (connectivity and devices
# only), checked. Run in build/antenna, where the extraction lands. Magic prints each violation
# ("Antenna violation detected ...", with `antennacheck debug`) and marks it with feedback areas;
# the last line gives their count. The Makefile reads both and fails on any violation or when
# either is missing. The sign-off does not check antennas ("signoff help drawn").
set here [file dirname [file normalize [info script]]]
drc off
units microns
addpath [file join $here .. build layout]
load kolvar_macro
select top cell
flatten kolvar_macro_flat
load kolvar_macro_flat
select top cell
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback areas: [feedback count]"
quit -noprompt
