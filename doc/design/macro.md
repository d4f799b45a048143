# Kolvar macro: design

`kolvar_macro` (spice/kolvar_macro.spice) is the hard macro as the receiver chip takes it: the core
(`kolvar_core`, with its band bank and bias DAC) and the bias (`kolvar_bias`) in one drawn cell, with
no inductors. Lg, Ls and Ld are the receiver chip's parts, wired at the macro's G, S and D pads. IREF
is inside: the bias sinks it from the DAC's diode over a short shielded line (Kolvar: design review
of the plan, R29).

| file | holds |
|---|---|
| spice/kolvar_macro.spice | `kolvar_macro`: the schematic (ports G S D RF_OUT VDD VSS PD B3 B2 B1 B0 F2 F1 F0) |
| layout/kolvar_macro.tcl | the drawn macro: the core and the bias built by their own scripts' procs, placed, and wired rectangle by rectangle, with the RF routes' estimates in its comments |
| layout/antenna.tcl | Magic's antenna check on the flattened macro (run by `make layout`) |
| signoff/kolvar_macro.toml | DRC, LVS, extraction, the LEF and one row on the macro alone |
| benches/macro.cir | the row's bench: S21 at 2.0 GHz at F = 3, B = 15, the macro's own bias, inductors of Q = 10 |

## Floorplan

`make layout` runs layout/kolvar_macro.tcl in Magic (batch, about 3 s) after the core's and the
bias's own scripts, and writes every cell, kolvar_macro.gds and kolvar_macro.lef into build/layout
(never committed). The core sits at the origin (222.3 x 173.0 um); the macro's lower-left corner is
at (-13.5, -12.0), so the LEF's frame is the layout's moved by (13.5, 12.0) (its ORIGIN line).

- **The bias** (117.5 x 35.84 um) north of the core, its south edge at y = 201.5, its origin at
  x = 77.935: its IREF pin's middle straight over the core's IREF pin (x = 83.435), between the
  logic lines B3..B0 (x 30.6 to 69.3, west) and F2..F0 (x 207.1 to 214.7, east), which run straight
  north past it on metal2.
- **South strip** (y -12 to 0): the RF pads on metal5. G west of the core, straight down from the
  core's G pin on its west edge (metal3 + metal4 + metal5, 1.5 um from the core's corner MIM, which
  capm.11 wants 1.34 um from other metal3); S straight down from the core's S pin (metal4 + metal5);
  a VSS pad beside S, 3.8 um east of it (Ls's ground return), over the core's south VSS bar, which
  the strip's metal3 widens down to the edge as far as the core's east edge; from there a metal3
  bar 3 um high along the south edge, under the RF_OUT and D pads, to the two VSS lanes.
- **East channel** (review R32), west to east, 2 um apart: the RF_OUT lane (metal4 + metal5, 12 um,
  x 224 to 236, straight off the core's OUT pin at y 120 to 128 down the core's east edge), a VSS
  lane (metal3 + metal4 + metal5, 7 um, x 238 to 245, with its own VSS pad on the south edge), the
  D lane (metal4 + metal5, 12 um, x 247 to 259) and a VSS lane on the macro's east edge (metal3 +
  metal4 + metal5, 4 um, x 261 to 265). Via3 and via4 all along. Both VSS lanes run from the south
  bar up into the VSS run; the one between stops its metal4 and metal5 1.6 um under D's run, which
  crosses it on metal5 alone. The pads end on the south edge, 117 um (RF_OUT) and 140 um (D) east
  of S, with the VSS pad between them.
- **North channel** (y 173 to 201.5), south to north: D's run (metal4 + metal5, 12 um, from the
  core's D pin east to its lane; metal5 alone over the VSS lane), PD's run (metal2, from the core's
  PD pin east past the bias, the bias's PD pin dropping into it, then a riser to the north edge),
  the VSS run (metal3 + metal4, 6.9 um, y 186.6 to 193.5, 0.6 um over D's run and over PD's run,
  from the IREF shield east to both VSS lanes; its metal3 from the tie east, round the bias's PD
  drop), the VDD run (metal5, 6 um, from the VDD column over the core's VDD pin east to the bias's
  VDD pin, down through via4 and via3).
- **The tie**: the core's VSS riser (metal2 + metal3, x 110.8 to 113.5, between its PD riser and its
  D bus; the band bank's VSS joins it at y 136 to 141) carried up from its top (y 169.1) into the
  VSS run: metal3, metal4 from 0.5 um over the core's edge, via3 all along. With it the band's
  return runs beside D's whole route: the riser beside the D bus, the VSS run over D's run, the
  VSS lanes either side of D's lane (RF routes, below).
- **IREF** rises straight from the core's pin to the bias's, 28.5 um: metal2 (0.4 um) to 1 um under
  the bias, via2, a metal3 stub into the pin. Metal2 VSS lines 1 um wide, 0.5 um off it on both
  sides; a metal3 VSS plane over it that runs into the bias's two VSS pins, which flank IREF's; a
  metal4 VSS plane over all, joined by via2 and via3 arrays and part of the VSS run; the VDD run
  crosses it on metal5, over the metal4 plane. Extracted (the flat macro, `signoff extract
  signoff/kolvar_macro.toml kolvar_macro`, 2026-12-25), IREF has no capacitance to D, G, S or
  RF_OUT; to the core's bias nodes it has 3.73 fF to VC (M2's gate, decoupled by 9.6 pF: at
  2 GHz that is a divider of about 1/2600) and 16.2 fF to nr (Mref's gate, which Rbig isolates
  from g1), 6.3 fF to the DAC's gate line; 10.8 fF to the bias's kick node, 51.9 fF to VDD and
  32.2 fF to VSS; 0.18 fF to PD and 0.01 fF to B0..B2 (inside the DAC). (The VC figure was left
  out before.)
- **North edge** (y 238.34): VDD (metal3 + metal4 column, 8 um, via3 array), B3..B0, PD, F2..F0
  (metal2), VSS (a stub up from the VSS run, metal3 + metal4, 8 um, x 224 to 232). Every crossing
  changes layer.

Size: 278.5 x 250.34 um, 69,720 um2 (the core alone 222.3 x 173.0 um). The picture
(doc/kolvar_macro_layout.png, `make layout-png`):

![kolvar_macro layout](../kolvar_macro_layout.png)

## Pins

Labelled in the schematic's order (VSS three times: one port, three pieces that VSS joins inside). The pin
rectangles as the LEF gives them (the only PIN geometry; all other metal is OBS), in the layout's
frame (core at the origin) and in the LEF's (lower-left corner at the origin), in um:

| pin | layer | layout frame x0, y0 .. x1, y1 | LEF frame x0, y0 .. x1, y1 | width | edge |
|---|---|---|---|---|---|
| G | metal5 | -13.500, -12.000 .. -1.500, 0.000 | 0.000, 0.000 .. 12.000, 12.000 | 12.0 | south |
| S | metal5 | 96.000, -12.000 .. 107.000, -0.300 | 109.500, 0.000 .. 120.500, 11.700 | 11.0 | south |
| D | metal5 | 247.000, -12.000 .. 259.000, 0.000 | 260.500, 0.000 .. 272.500, 12.000 | 12.0 | south |
| RF_OUT | metal5 | 224.000, -12.000 .. 236.000, 0.000 | 237.500, 0.000 .. 249.500, 12.000 | 12.0 | south |
| VDD | metal4 | 0.400, 237.340 .. 8.400, 238.340 | 13.900, 249.340 .. 21.900, 250.340 | 8.0 | north |
| VSS | metal5 | 110.800, -12.000 .. 122.000, -0.300 | 124.300, 0.000 .. 135.500, 11.700 | 11.2 | south, beside S |
| VSS | metal5 | 238.000, -12.000 .. 245.000, 0.000 | 251.500, 0.000 .. 258.500, 12.000 | 7.0 | south, between RF_OUT and D |
| VSS | metal4 | 224.000, 237.340 .. 232.000, 238.340 | 237.500, 249.340 .. 245.500, 250.340 | 8.0 | north |
| PD | metal2 | 196.935, 237.340 .. 197.535, 238.340 | 210.435, 249.340 .. 211.035, 250.340 | 0.6 | north |
| B3 | metal2 | 30.585, 237.340 .. 30.885, 238.340 | 44.085, 249.340 .. 44.385, 250.340 | 0.3 | north |
| B2 | metal2 | 43.385, 237.340 .. 43.685, 238.340 | 56.885, 249.340 .. 57.185, 250.340 | 0.3 | north |
| B1 | metal2 | 56.185, 237.340 .. 56.485, 238.340 | 69.685, 249.340 .. 69.985, 250.340 | 0.3 | north |
| B0 | metal2 | 68.985, 237.340 .. 69.285, 238.340 | 82.485, 249.340 .. 82.785, 250.340 | 0.3 | north |
| F2 | metal2 | 214.300, 237.340 .. 214.700, 238.340 | 227.800, 249.340 .. 228.200, 250.340 | 0.4 | north |
| F1 | metal2 | 210.700, 237.340 .. 211.100, 238.340 | 224.200, 249.340 .. 224.600, 250.340 | 0.4 | north |
| F0 | metal2 | 207.100, 237.340 .. 207.500, 238.340 | 220.600, 249.340 .. 221.000, 250.340 | 0.4 | north |

## RF routes: estimates

The extraction is capacitance only (parasitics "c"): it drops the routes' resistance and Magic
extracts no inductance. Estimates, along the current's path from the pad's middle: R from the sheet
resistance in Magic's sky130A deck (metal3 and metal4 0.047, metal5 0.029 ohm per square; stacked
metal4 + metal5 with via4 all along 0.018, metal3 + metal4 + metal5 0.013); L from partial
inductances of straight bars (below).

| route | layers | width | length | R | partial L | against |
|---|---|---|---|---|---|---|
| G | metal3 + metal4 + metal5, then metal3 across into the pin | 12 um | 21 um + 2.2 um | 0.03 ohm | 0.01 nH | Lg 7.8 nH: 0.1% |
| S | metal4 + metal5 | 11 um | 6 um | 0.01 ohm | < 0.005 nH | Ls 1.1 nH: < 0.5% |
| RF_OUT | metal4 + metal5 | 8.25 um, then 12 um | 8 um + 130 um | 0.21 ohm | 0.09 nH | 50 ohm load |
| D | metal4 + metal5 (metal5 alone over the VSS lane) | 7.5 um, then 12 um | 7 + 135 + 186 um | 0.52 ohm | 0.23 nH | Ld 2.74 nH, 3.44 ohm |

### The D and RF_OUT lanes' coupling (review R32)

Drawn first, the RF_OUT and D lanes ran 130 um side by side 6 um apart, with the only return the
core's: mutual inductance 0.058 nH (0.055 nH in the review), which the top level left out; with it
at ff, -40 C, 1.62 V the review found the ff die at F = 5 and S21 least 10.230 dB (10.314 dB
without). Two currents run through the routes: the tank's (Ld, D's route, the core's D bus, the band
bank, its VSS, back to the ground beside the pads) and the output's (Ld, D's route, C1, RF_OUT's
route, the load). They share D's route; the output's current runs up D's lane and down RF_OUT's,
and no VSS lane carries it, so the lanes' own mutual stays in the output's loop (it lowers that
loop's inductance). What a return can take away is the tank current's flux through RF_OUT's route:
with the return far (through the core's riser and south bar) it is the lanes' mutual, -0.052 nH per
A at the new spacing.

Now the band's return runs beside D's route: the tie carries the core's VSS riser up into the VSS
run over D's run, which feeds a VSS lane either side of D's lane; the RF_OUT lane lies west of the
lane between. The return splits by the network of the bars with their R at 2 GHz (the core's riser
also leads down to its south bar and along the south strip): 44% down the lane between, 33% down
the east lane, 26% by the south bar. The tank current's flux through RF_OUT's route is then
-0.008 nH per A, a sixth of before; D and RF_OUT also have no capacitance between them in the macro
any more (5.4 fF before).

Method (the calculation beside LRD, LRO and KRDO in spice/kolvar.spice): partial self and mutual
inductances of the straight bars along the currents' paths (Ruehli's partial-element view; each
bar's cross-section in filaments 0.6 um wide on its metals' heights from Magic's deck, metal4 and
metal5 sharing the current by their sheet conductance; filaments of lengths and offsets as drawn,
M = 0.2 (F(b2 - a1) + F(b1 - a2) - F(b1 - a1) - F(b2 - a2)) / 2 with F(x) = x asinh(x / d) -
sqrt(x^2 + d^2), in nH with lengths in mm, a filament's own at the GMD 0.2235 (w + t) of its
rectangle; perpendicular bars 0); the return's split from equal voltage along its parallel paths.
Over the macro's bars (the core's own wiring left out, as before), 2026-12-25:

| figure | now | before (review's form) |
|---|---|---|
| tank loop, Ltt | 0.120 nH | 0.25 nH (D's route alone, return ideal) |
| output loop, Loo | 0.218 nH | 0.24 nH |
| their mutual, Lto | 0.098 nH | 0.195 nH |
| LRD = Ltt | 0.120 nH | 0.25 nH |
| LRO = Loo + Ltt - 2 Lto | 0.142 nH | 0.10 nH |
| M = Ltt - Lto, K | 0.022 nH, K 0.17 | 0.055 nH, K 0.35 (left out) |
| tank current's flux through RF_OUT's route | -0.008 nH per A | -0.058 nH per A |

The top level carries the loops as LRD and LRO with KRDO between them: currents i(LRD) = it + io and
i(LRO) = -io give back Ltt, Loo and Lto exactly. K so written also carries the part of the tank's
loop that the output's does not share (the return's own inductance, net of its mutual with D's
route), not only the lanes' coupling. R stays the routes' own (RRD 0.52, RRO 0.21 ohm): the top
level carries no VSS wiring's R. The return's R in the macro is 0.56 ohm more in the tank's loop
(the VSS run 0.44, the lanes 0.36 and 0.64, the tie 0.18 ohm, shared as the current splits), and the
core's riser adds 0.39 ohm from the band to the tie; before, the band's return went 138 um down the
riser (1.7 ohm) to the south bar, also not carried. With RRD = 1.08 ohm (the tank loop's R in the
macro) the ff die at -40 C, 1.62 V read S21 least 10.604 dB (a scratch copy, not committed; 10.835
dB with 0.52 ohm).

Extracted capacitance on the RF nets (fF; the macro's extraction, `signoff extract
signoff/kolvar_macro.toml kolvar_macro`, against the core alone's, `signoff extract
signoff/kolvar_core.toml kolvar_core`, in brackets), 2026-12-25: D-VSS 177.3 (57.0; the VSS lanes
either side of D's lane 2 um off, the VSS run 0.6 um over D's run, the crossing of the lane between),
D-RF_OUT 78.7 (78.7), G-VSS 56.9 (42.3), RF_OUT-VSS 59.8 (13.5), S-VSS 39.2 (35.8). Whole macro
3841 fF of wiring (3783 fF before). The differences, which the top level carries: D-VSS +120.4,
D-RF_OUT 0 (no CRDO), RF_OUT-VSS +46.3, G-VSS +14.6, S-VSS +3.4 fF (before: +81.8, +5.4, +34.8, +14.6,
+3.4).

D's route is in series with Ld; its C sits at the core's end. Ld at the D pad (2.74 nH) was chosen
with the earlier route (0.25 nH, 81.8 fF): the trials beside Ld in spice/kolvar.spice. The row's
bench (benches/macro.cir) and the core's (benches/core.cir) still put D's route as 0.25 nH and 0.53
ohm in series with Ld.

### sp at the worst S21 point and at tt, before and after

`signoff sim signoff/kolvar.toml sp --corner ff --at temp=-40 --at vdd=1.62 --samples 0` (and the
same at tt, 27 C, 1.8 V; ss, -40 C, 1.62 V for the slow die), 2026-12-25; before: the top level of
main at 41b43ea, after: the lanes' routes and K. S21 and NF in dB.

| run | s21_min | s21_2g | drift | droop | nf_max | s11_max | mu_min | s22_max | core mA | F | B | peak GHz | reported |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff before | 10.314 | 10.778 | 0.280 | 0.463 | 2.024 | -13.117 | 1.1116 | -4.473 | 2.99 | 4 | 2 | 1.992 | 0 |
| ff after | 10.835 | 11.383 | 0.232 | 0.548 | 1.918 | -12.797 | 1.1116 | -5.235 | 3.68 | 5 | 3 | 1.982 | 0 |
| tt before | 10.786 | 11.233 | 0 | 0.447 | 2.548 | -14.932 | 1.0951 | -4.248 | 5.19 | 3 | 5 | 1.974 | 0 |
| tt after | 10.867 | 11.295 | 0 | 0.428 | 2.473 | -14.321 | 1.0951 | -4.119 | 5.88 | 3 | 6 | 2.012 | 0 |
| ss before | 10.825 | 11.162 | 0.079 | 0.338 | 2.079 | -15.681 | 1.0868 | -3.015 | 6.74 | 1 | 12 | 2.023 | 1 |
| ss after | 10.779 | 11.097 | 0.071 | 0.318 | 2.132 | -16.180 | 1.0868 | -3.709 | 6.28 | 2 | 11 | 2.001 | 0 |

The ff die's higher S21 comes with its trim: the tank's smaller inductance moves it up, the die
takes F = 5 and one more bias code (B = 3, 3.68 mA) to reach 11 dB at 27 C. With the lanes' mutual
alone and no return beside them (LRD 0.2325, LRO 0.090 nH, K 0.36: the bound if the receiver chip
grounds Ld's decoupling and the load away from the pad between; a scratch copy) the ff die read
S21 least 10.296 dB at F = 4, B = 2.

## The LEF: the view handed over

`lef write kolvar_macro.lef -hide -pinonly` (Magic, at the end of the macro's build, proc
kolvar_macro::write_lef): CLASS BLOCK, SIZE 278.5 BY 250.34, ORIGIN 13.5 12.0; each PIN is its
labelled rectangle on its own metal (the table above), with Magic's antenna areas (ANTENNAGATEAREA,
ANTENNADIFFAREA); `-pinonly` keeps the rest of a pin's net (the G pad's column, the D and RF_OUT
lanes, the logic lines) out of the PIN.

Obstructions (review R33): li1 and metal1 to metal5 are obstructed over the whole macro but for the
pins and the spacing Magic leaves round them (metal2 0.28 um, metal4 0.4 um, metal5 1.6 um; the 2 um
between the RF_OUT pad, the VSS pad and the D pad stays open on metal5, too narrow for a metal5
wire), so a chip's router runs over no part of the macro. `-hide` alone obstructs each layer only
over the extent of that layer's paint (metal5 stopped at y 200.5, metal1 and li1 at the core); the
cell's OBS_BBOX property (the macro's box in Magic's internal units, set after the .mag and the GDS
are written, so neither keeps it) widens that to the whole macro on the layers that carry pins
(metal2 to metal5), and the script rewrites the OBS of li1 and metal1, which carry none, as the
macro's box, then fails the build if any routing layer is missing from the OBS. nwell keeps its
extent; the wells' OBS (pwell) that `-pinonly` wrote is gone. Before, the OBS left open, of the whole
macro: li1 98%, metal1 96%, metal2 95%, metal3 63%, metal4 61%, metal5 89% (tests/test_lef.py's
check on the LEF of main at 41b43ea).

tests/test_lef.py reads build/layout/kolvar_macro.lef (`make pytest` builds the layout first; a
missing LEF fails and names `make layout`) and fails on any of li1, metal1..metal5 open anywhere in
the macro's box outside the pins and a margin round them (0.5 um, metal5 2.0 um), and on any pin
that an OBS on its own layer overlaps; it tries the check on LEF texts written in the test (a fully
obstructed one, one with metal3 half open, one with metal5 missing from OBS, one with a strip wider
than the margin beside a pin, one with an obstructed pin). The datasheet's reader
(kolvar.datasheet.read_lef_pins) reads the same pins.

The sign-off's lef check passes (`signoff run signoff/kolvar_macro.toml`, 2026-12-25): 14 pins, the
size, 0 pieces of metal under no PIN or OBS.

## Antenna check

layout/antenna.tcl, run by `make layout` after the build in a fresh Magic session (build/antenna):
reads kolvar_macro from build/layout, flattens it, extracts (devices and connectivity only) and runs
`antennacheck` (with `antennacheck debug`, which prints each violation), then prints the count of
Magic's feedback areas. The Makefile fails the target on any "Antenna violation detected" line or
feedback area, and when "Running antenna checks." or "antennacheck finished." or the count line is
missing. It printed (make layout, 2026-12-25):

    antennacheck kolvar_macro (flat): 0 violations, 0 feedback areas

The check itself was seen to work: with a 2000 um metal2 line painted onto B3 in a scratch copy, it
reported "Antenna violation detected at plane metal2, Effective antenna ratio 1806.76 > limit 400"
and 8 feedback areas.

## The row and its figures

One row on the macro alone (signoff/kolvar_macro.toml, bench benches/macro.cir): S21(2.0 GHz) at
F = 3, B = 15 with the macro's own bias (no ideal IREF), Lg 7.8 nH, Ls 1.1 nH, Ld 2.74 nH each with
the series resistor of Q = 10 at 2 GHz, D's route (0.25 nH, 0.53 ohm) in series with Ld, 50 ohm
ports; at least 11 dB at every corner.

`make signoff` (2026-12-25, its run `signoff run signoff/kolvar_macro.toml`): SIGNOFF PASS (DRC
clean in Magic's full rules and the kit's KLayout deck; LVS 112 devices and 14 ports matched;
extracted, 3783 fF of wiring; lef 3 of 3; the row met). The row's figures, extracted, beside the
schematic's (`signoff sim signoff/kolvar_macro.toml macro --schematic --corner tt,ss,ff`, same day):

| corner | s21_top_db extracted | core_ma extracted | s21_top_db schematic | core_ma schematic |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 12.984 | 12.25 | 12.481 | 12.25 |
| ss, -40 C, 1.62 V | 12.183 | 8.29 | 12.042 | 8.37 |
| ff, 105 C, 1.98 V | 13.711 | 18.24 | 12.832 | 18.14 |

With the lanes redrawn (R32) and the LEF closed (R33), `signoff run signoff/kolvar_macro.toml`
(2026-12-25): SIGNOFF PASS (DRC clean; LVS 112 devices and 14 ports; extracted, 3841 fF of wiring;
lef 3 of 3; the row met). The row, extracted: 13.065 dB at tt (12.25 mA), 12.241 dB at ss (8.29 mA),
13.817 dB at ff (18.24 mA); the schematic's figures do not depend on the layout. The row's bench
still has D's route as 0.25 nH and 0.53 ohm; the macro's extraction now holds 38.6 fF more on D.

The core alone with its ideal 42.5 uA reference (signoff/kolvar_core.toml, the same Ld and route)
reads 12.78, 12.81 and 12.81 dB extracted (12.26, 11.93, 12.56 mA): the drawn bias gives the same
core current at tt; at ss and ff its IREF follows the constant-gm loop (Kolvar bias and bias DAC:
design). The macro's extraction reads higher than its schematic because the routes' capacitance on
D moves the tank from above 2.0 GHz towards it.
