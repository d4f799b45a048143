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
  the strip's metal3 widens down to the edge and carries east to the VSS lane.
- **East channel**, west to east: the VSS lane (metal3, 8 um, from the south bar to the north edge;
  metal4 over it north of D's run), the RF_OUT lane and the D lane (metal4 + metal5, 12 um, via4
  all along). RF_OUT leaves the core's east edge at y 120 to 128 and crosses the VSS lane on metal5
  alone; D crosses it the same way at y 174 to 186. Their pads end on the south edge, 128 um (RF_OUT)
  and 146 um (D) east of S.
- **North channel** (y 173 to 201.5), south to north: D's run (metal4 + metal5, 12 um, from the
  core's D pin east to its lane), PD's run (metal2, from the core's PD pin east past the bias, the
  bias's PD pin dropping into it, then a riser to the north edge), the VSS run (metal4, 5 um, from
  the IREF shield east to the VSS lane), the VDD run (metal5, 6 um, from the VDD column over the
  core's VDD pin east to the bias's VDD pin, down through via4 and via3).
- **IREF** rises straight from the core's pin to the bias's, 28.5 um: metal2 (0.4 um) to 1 um under
  the bias, via2, a metal3 stub into the pin. Metal2 VSS lines 1 um wide, 0.5 um off it on both
  sides; a metal3 VSS plane over it that runs into the bias's two VSS pins, which flank IREF's; a
  metal4 VSS plane over all, joined by via2 and via3 arrays and part of the VSS run; the VDD run
  crosses it on metal5, over the metal4 plane. Extracted, IREF has no capacitance to D, G, S or
  RF_OUT, 0.18 fF to PD and 0.01 fF to B0..B2 (inside the DAC), 32.2 fF to VSS.
- **North edge** (y 238.34): VDD (metal3 + metal4 column, 8 um, via3 array), B3..B0, PD, F2..F0
  (metal2), VSS (the top of the VSS lane, metal4, 8 um). Every crossing changes layer.

Size: 278.5 x 250.34 um, 69,720 um2 (the core alone 222.3 x 173.0 um). The picture
(doc/kolvar_macro_layout.png, `make layout-png`):

![kolvar_macro layout](../kolvar_macro_layout.png)

## Pins

Labelled in the schematic's order (VSS twice: one port, two pieces that VSS joins inside). The pin
rectangles as the LEF gives them (the only PIN geometry; all other metal is OBS), in the layout's
frame (core at the origin) and in the LEF's (lower-left corner at the origin), in um:

| pin | layer | layout frame x0, y0 .. x1, y1 | LEF frame x0, y0 .. x1, y1 | width | edge |
|---|---|---|---|---|---|
| G | metal5 | -13.500, -12.000 .. -1.500, 0.000 | 0.000, 0.000 .. 12.000, 12.000 | 12.0 | south |
| S | metal5 | 96.000, -12.000 .. 107.000, -0.300 | 109.500, 0.000 .. 120.500, 11.700 | 11.0 | south |
| D | metal5 | 253.000, -12.000 .. 265.000, 0.000 | 266.500, 0.000 .. 278.500, 12.000 | 12.0 | south |
| RF_OUT | metal5 | 235.000, -12.000 .. 247.000, 0.000 | 248.500, 0.000 .. 260.500, 12.000 | 12.0 | south |
| VDD | metal4 | 0.400, 237.340 .. 8.400, 238.340 | 13.900, 249.340 .. 21.900, 250.340 | 8.0 | north |
| VSS | metal5 | 110.800, -12.000 .. 122.000, -0.300 | 124.300, 0.000 .. 135.500, 11.700 | 11.2 | south, beside S |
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
metal4 + metal5 with via4 all along 0.018, metal3 + metal4 + metal5 0.013); L from the partial
self-inductance of a straight flat bar, L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH (l, w, t in mm,
t = 1.3 um), summed over straight pieces (perpendicular pieces have no mutual inductance): 0.7 to
0.8 nH/mm at 12 um over these lengths, under the 1 nH/mm of a narrow line.

| route | layers | width | length | R | L | against |
|---|---|---|---|---|---|---|
| G | metal3 + metal4 + metal5, then metal3 across into the pin | 12 um | 21 um + 2.2 um | 0.03 ohm | 0.01 nH | Lg 7.8 nH: 0.1% |
| S | metal4 + metal5 | 11 um | 6 um | 0.01 ohm | < 0.005 nH | Ls 1.1 nH: < 0.5% |
| RF_OUT | metal4 + metal5 (metal5 alone over the VSS lane) | 8.25 um, then 12 um | 19 um + 130 um | 0.25 ohm | 0.10 nH | 50 ohm load: 1.3 ohm of reactance at 2 GHz |
| D | metal4 + metal5 (metal5 alone over the VSS lane) | 7.5 um, then 12 um | 7 + 141 + 186 um | 0.53 ohm | 0.25 nH | Ld 2.74 nH, 3.44 ohm: 2.99 nH, 3.97 ohm (Q 9.5) |

D's route is in series with Ld. A first copy of the bench (not committed), with Ld = 3.1 nH (the
design value on the core's pin before the macro was drawn) plus the route, 3.35 nH and 4.43 ohm,
and 0.10 nH, 0.25 ohm in series with the RF_OUT port, over 1.6 to 2.4 GHz on the extracted macro,
moved the peak of S21 at F = 3, B = 15 from 1.96 to 1.89 GHz at tt (1.89 to 1.82 GHz at ss, 2.04 to
1.96 GHz at ff), 3.6% lower. The sign-off simulates the leaves' extraction, not the macro's, so the
top level (spice/kolvar.spice) now carries what the macro's wiring adds: each route's R and L in
series, and the C that the macro's extraction adds over the core's, at the core's end of each
route (the table below). With the route's 0.25 nH and 87 fF on D, Ld at the D pad is 2.74 nH
(2.99 nH in all): the trials that chose it are beside Ld in spice/kolvar.spice. The row's bench
(below) has the same Ld and D's route in series, as the top level.

Extracted capacitance on the RF nets (fF; the macro's extraction, `signoff extract
signoff/kolvar_macro.toml kolvar_macro`, against the core alone's in brackets): D-VSS 138.7 (57.0;
the route's plate and the crossing of the VSS lane), D-RF_OUT 84.1 (78.7), G-VSS 56.9 (42.3),
RF_OUT-VSS 48.4 (13.5), S-VSS 39.2 (35.8). Whole macro 3783 fF of wiring. The differences, which
the top level carries (2026-12-25): D-VSS +81.8, D-RF_OUT +5.4, RF_OUT-VSS +34.8, G-VSS +14.6,
S-VSS +3.4 fF.

## The LEF: the view handed over

`lef write kolvar_macro.lef -pinonly` (Magic, at the end of the macro's build): CLASS BLOCK, SIZE
278.5 BY 250.34, ORIGIN 13.5 12.0; each PIN is its labelled rectangle on its own metal (the table
above), with Magic's antenna areas (ANTENNAGATEAREA, ANTENNADIFFAREA); the rest of every net and
all other metal and wells are under OBS. The option `-pinonly` is what keeps the rest of a pin's
net (the G pad's column, the D and RF_OUT lanes, the logic lines) out of the PIN. The sign-off's lef
check passes: 14 pins, the size, no metal under no PIN or OBS.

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

The core alone with its ideal 42.5 uA reference (signoff/kolvar_core.toml, the same Ld and route)
reads 12.78, 12.81 and 12.81 dB extracted (12.26, 11.93, 12.56 mA): the drawn bias gives the same
core current at tt; at ss and ff its IREF follows the constant-gm loop (Kolvar bias and bias DAC:
design). The macro's extraction reads higher than its schematic because the routes' capacitance on
D moves the tank from above 2.0 GHz towards it.
