# Kolvar

Kolvar is a 1.83 to 2.17 GHz low-noise amplifier hard macro for a PCS/WCDMA receiver on SKY130: an
inductively degenerated cascode whose input Q is set by an added gate-source MIM capacitor, with a
constant-gm bias, a 4-bit bias trim, a 3-bit band trim and power-down. 50 ohm in and out, 1.8 V
(1.62 to 1.98 V), -40 to 105 C.

```
 VDD ──────────────┬─────────────────────────────────────────────────┐
                   │                                            Ld (off-core, Q = 10)
 RF_IN ── Lg ──► G ┤ kolvar_core (drawn)                             │
 (off-core, Q=10)  │  G ─ Cblk ─ g1 ─┬─ M1 ─ x ─ M2 ───────────────── D ─┬─ band bank F[2:0] ── VSS
   RGATE ──────────┘                 │         (gate on VC)             └─ C1 ─ OUT = RF_OUT
                   │                Cex                                       ├─ C2 ─ R2 ── VSS
                   │  S ─────────────┘ (M1 source, RSTRAP to Ls)              └─ Rmu ─ Cmu ── VSS
                   │  g1 ── Rbig ── nr ◄── IOUT ── DAC B[3:0] (PMOS unit legs) ◄── IREF
                   │                nr ─ XMRC (gate on VC) ─ nm ─ Mref (gate nr)   │
                   │  VC ◄── one DAC unit into a diode on a resistor; 9.6 pF (RVC)  │
                   │  PD: clamps g1, nr and VC to VSS, DAC gates to VDD             ▲
                   └──────────────────────────────────────────────────────┬───────┘
 S ── Ls (off-core, Q = 10) ── VSS ── ground return (lgnd) ── ports' ground   IREF (sunk) │
                                      kolvar_bias (drawn): beta multiplier, start-up, PD, IREF 42.5 uA

 kolvar_macro (drawn, one cell with its LEF): kolvar_core and kolvar_bias, the pads G, S, D and
 RF_OUT on its south edge, where Lg, Ls and Ld sit, with VSS pads beside S and between RF_OUT and
 D; VDD, VSS, PD, B[3:0], F[2:0] on its north edge
```

![the drawn macro, 278.5 x 250.3 um: the core south-west, the bias north of it, the RF pads along the south edge](doc/kolvar_macro_layout.png)

| row | limit | typical | worst, sign-off's extraction | where | worst, shielded extraction (where) |
|---|---|---|---|---|---|
| S21, least over 1.83 to 2.17 GHz | >= 10 dB | 10.70 dB | 10.48 dB | tt, 105 C, 1.62 V | 10.38 dB (ss, 105 C, 1.62 V) |
| NF, most over the band | <= 4.0 dB | 2.63 dB | 3.28 dB | ss, 105 C, 1.62 V | 3.35 dB (ss, 105 C, 1.62 V) |
| S11, most over the band | <= -8 dB | -13.71 dB | -12.69 dB | ff, -40 C, 1.98 V | -11.91 dB (ff, -40 C, 1.98 V) |
| stability factor mu, 0.1 to 10 GHz | >= 1.05 | 1.095 | 1.082 | ss, 105 C, 1.62 V (at 0.1 GHz) | 1.082 (ss, 105 C, 1.62 V) |
| S21(2.0 GHz) drift from its trimmed value | <= 1.5 dB | 0 dB | 0.30 dB | ff, -40 C, 1.62 V | 0.29 dB (ff, -40 C, 1.62 V) |
| IIP3, tones at 2.00 and 2.02 GHz (schematic core, extracted bias) | >= -12 dBm | +3.1 dBm | +1.2 dBm | ss | |
| supply power (typical only) | <= 16 mW | 8.81 mW | | | |
| start-up ratio, each event | 0.9 to 1.1 | 1.000 | 1.000 | all three corners | |
| S21 over the band, 30 mismatch samples at tt | >= 10 dB | | 10.56 dB | sample 6 | |
| model S21 at 2.0 GHz against the extracted circuit, worst of 128 codes | <= 0.5 dB | 0.031 dB | 0.035 dB | ff | |
| stretch: NF at typical | <= 3.0 dB | 2.63 dB | | | |
| stretch: S11 | <= -10 dB | -13.71 dB | -12.69 dB | ff, -40 C, 1.98 V | -11.91 dB (met) |
| reported: power-down current, ff at 105 C, settled (operating point, PD = 1, trimmed codes) | | | 0.015 uA | ff | |
| reported: core current sigma/mean, 30 samples | | | 3.9 % | tt | |
| reported: model IIP3 and P1dB against the circuit (schematic core), worst of 16 bias codes | | 0.50 / 0.50 dB | 0.74 / 0.74 dB | ff | |
| own row: S21, 30 mismatch samples at each corner, -40 C, 1.62 V | >= 10 dB | | 10.14 dB | ff, sample 5 | |
| own row: kept codes of those 90 dies, a code each way | B 1 to 14, F 1 to 6 | | B 1 to 11, F 1 to 4 | | |
| own row: mirror with its DAC alone, sigma/mean, 30 samples | | | 4.4 % | tt | |
| own row: RF port DC shift from 0.9 V via 10 kOhm | <= 10 mV | < 1 uV | < 1 uV | | |
| own row: start-up bench operating point against its ramp | <= 2 % | 0.000 % | 0.0003 % | ss | |
| own row: ground return 0.1 nH, Ls -10%, Ls +10%, each trimmed, -40 C, 1.62 V: S21 least | >= 10 dB | | 10.29 dB | ff, Ls +10% | |
| own row: the same cases: S11 most / mu least | <= -8 dB / >= 1.05 | | -11.81 dB / 1.087 | ff, 0.1 nH / ss | |
| own row: the same cases' kept codes, a code each way | B 1 to 14, F 1 to 6 | | B 2 to 11, F 1 to 5 | | |
| own row: kept bias code of the nominal ss die | <= 11 | | 9 | ss | |
| own row: nominal die's final peak within half a band step of 2.0 GHz (reported = 0) | 0 | 0 (1.977 GHz) | 0 | tt, ss (2.015 GHz), ff (2.001 GHz) | |
| core alone (kolvar_core.toml): S21(2.0 GHz) at B = 15, ideal parts | >= 11 dB | 13.18 dB | 13.18 dB | tt | |
| bias alone (kolvar_bias.toml): IREF after a 1 us ramp, within 3% of the schematic's at each corner | 41.20 to 43.76 uA (tt), 27.96 to 29.70 (ss), 61.66 to 65.48 (ff) | 42.48 uA | 28.74 uA (ss), 63.69 uA (ff) | | |
| macro alone (kolvar_macro.toml): S21(2.0 GHz) at B = 15, its own bias, Q = 10 inductors | >= 11 dB | 13.48 dB | 12.64 dB | ss | |

After the trim (27 C, 1.8 V; each bench trims its own die and freezes the codes). Worst is over the
corners tt, ss and ff and, for the rows that ask it, every combination of -40, 27, 105 C with
1.62, 1.8, 1.98 V; typical is tt at 27 C, 1.8 V. All from the CI run of commit 5ce2b86 on a clean
clone with an empty HOME (`.ci/run`, whose `make test` runs `make signoff`: `signoff run` of
signoff/kolvar_core.toml, kolvar_bias.toml, kolvar_macro.toml, kolvar.toml and
kolvar_shielded.toml, all five SIGNOFF PASS), 2026-12-25, but the power-down row, which is from the
CI run of commit 3007f4e (the same command, clean clone, empty HOME, 2026-12-25, all five SIGNOFF
PASS), whose start-up bench reads the settled current (0.00075 uA at tt, 0.00060 uA at ss, 0.0151 uA
at ff). Caveats:

- The benches simulate the two drawn leaves, the core and the bias, as Magic extracted them
  (capacitance only): no row is "on the schematic" (the sign-off's values.csv labels them
  `configured`, its netlists as configured: the two extractions). What a C-only extraction of the
  leaves leaves out is the top level's estimate, each with its calculation in spice/kolvar.spice:
  the straps' resistance, RGATE (0.56 ohm), RSTRAP (0.30 ohm) and RVC (2.7 ohm, VC's wiring to M2's
  gates, put in every bench's netlist), and the macro's own routes between the core's pins and its
  pads (R and L in series, the capacitance the macro's extraction adds over the core's, and the
  two output routes' coupling: D's route 0.120 nH, 0.52 ohm and 120.4 fF, RF_OUT's 0.142 nH,
  0.21 ohm and 46.3 fF, K = 0.17 between them, review R32). The VSS return's own resistance in the
  macro (about 0.6 ohm in the tank loop) is not carried.
- The ground return (review R31): whatever joins the macro's VSS to the ports' ground adds to Ls
  in the input loop and couples the two ports. The top level carries it as lgnd (Q = 10), 0 in
  every row but the returns rows, which hold 0.1 nH (and Ls at -10% and +10%) at every corner.
- Two extractions (review R25). The sign-off's (signoff/kolvar.toml, every row) counts the MIM
  plates' capacitance a second time: Magic's sky130A deck puts the MIM plane after metal4, so metal4
  over a MIM's top plate adds overlap capacitance the kit's MIM model already holds (3186 fF of
  wiring on the core). The project's shielded extraction (`make extract-shielded`, a copy of the
  kit's deck with the MIM plane between metal3 and metal4: 2017 fF) runs the sp bench at the same
  27 points (signoff/kolvar_shielded.toml, the locked rows' limits; the bias as the sign-off
  extracts it: it holds no MIM). The last column is that run; its ss and ff dies keep other codes
  (ss F = 2, B = 7; ff F = 5, B = 2).
- IIP3 is on the schematic core, as the specification takes it (the bias extracted).
- Two design targets stand on the pending list: NF at tt 2.63 dB (target 2.3) and S21 least
  10.48 dB (10.38 dB shielded; target 10.5 dB on both extractions); the rows hold. Ls went from
  1.1 to 0.95 nH for the slow die's headroom (R31), which lets the tt die trim one code lower:
  8.81 mW (10.06 mW before), NF 2.63 dB (2.55 dB before).
- CI's CPU time is over the two-core budget of the issue "Integration margins" (130 CPU-minutes):
  on the pending list with its figures.

The hard macro, kolvar_macro, is one drawn cell of 278.5 x 250.34 um (69,720 um2; `make layout`,
picture from `make layout-png`): the core (222.3 x 173.0 um) at its south-west and the bias
(117.5 x 35.84 um) north of it, IREF between them on a 28.5 um line shielded by VSS on both sides,
over and under it. Its pads G, S, D and RF_OUT are 11 to 12 um of metal5 on the south edge, where
the receiver chip puts Lg, Ls and Ld: G and S straight down from the core with a VSS pad beside S
for Ls's return; RF_OUT and D down two lanes east of the core with a VSS lane and pad between them
and a VSS lane east of D, tied to the core's VSS beside its D bus, so that the band bank's return
runs beside D's route (review R32: the receiver chip grounds Ld's decoupling and the RF_OUT load
at that VSS pad). VDD, VSS, PD, B[3:0] and F[2:0] are on the north edge. The views handed over
are the GDS and the LEF (build/layout/kolvar_macro.lef, written by Magic's `lef write -hide
-pinonly` in `make layout`): each pin on its own metal with its direction and use, and li1 and
metal1 to metal5 obstructed over the whole macro but the pins (review R33; tests/test_lef.py reads
the LEF and fails on an open layer): no routing runs over the macro. The pins with their
coordinates are in the datasheet and in "Kolvar macro: design". `make layout` also runs Magic's
antenna check on the whole macro, flattened, and fails on any violation or an unreadable report: 0
violations. Each drawn cell has its own sign-off run, each SIGNOFF PASS (DRC clean in Magic's full
rules and the kit's KLayout deck, LVS matched, extracted, its own row met): signoff/kolvar_core.toml
(the core: four blocks placed from the kit's generators, the DAC a 5 x 5 array with its diode in
the centre slot), signoff/kolvar_bias.toml (the bias: its pair common-centroid with end dummies,
RS in its own ring) and signoff/kolvar_macro.toml (the macro, with its LEF).

Further figures of the same runs (sign-off's extraction unless stated):

- Trimmed codes, F and B: tt 3 and 4 (core 4.54 mA), ss 1 and 9, ff 4 and 2 (on the shielded
  extraction tt 3 and 4, ss 2 and 7, ff 5 and 2); final S21 peaks 1.977, 2.015 and 2.001 GHz, none
  reported (review R34). The 30 mismatch dies of each corner at -40 C, 1.62 V kept B = 3 to 5
  (tt), 8 to 11 (ss), 1 to 2 (ff) and F = 3 (tt), 1 (ss), 4 (ff); none reported. IREF is 42.5 uA:
  the top code draws 12.4 mA at tt (18.6 mA at ff; the macro alone, kolvar_macro.toml), codes the
  trim never keeps there.
- Inductors at the macro's pads: Lg 7.8 nH, Ls 0.95 nH, Ld 2.80 nH (2.92 nH with D's route in the
  macro; "Kolvar macro: design"). Input at 27 C, 1.8 V (`signoff sim signoff/kolvar.toml sp` at the
  27 points, 2026-12-25, the same design): resonance 1.97 GHz at tt, 1.95 at ss, 2.02 at ff,
  Re(Zin) 41 to 46 ohm over the band.
- The ground return and Ls's tolerance (review R31; the returns bench, rows returns_*): every
  corner's nominal die trims with 0.1 nH, with Ls -10% and with Ls +10%; at -40 C, 1.62 V S21 least
  10.29 dB, S11 worst -11.81 dB, mu least 1.087, codes B 2 to 11 and F 1 to 5. The nominal ss die
  keeps B = 9: with Ls 1.1 nH it kept B = 12 and, with Ls +10%, had no code (the stage's
  transconductance is bounded by 1 / (w Ls); "Kolvar core: design").
- The off-core inductors: each of Lg, Ls and Ld at -5% and +5%, every case trimmed on its own, at tt
  and ss, -40 C, 1.62 V (`signoff sim signoff/kolvar.toml inductors --corner tt,ss --at temp=-40
  --at vdd=1.62 --samples 0 -j 2 --out build/signoff/kolvar.sim.inductors`, run by `make
  datasheet` in the same clone): S21 least 10.31 dB, S11 worst -12.34 dB; the ss die's codes
  B = 8 to 10; Ld +5% takes the ss die to the end band code F = 0 (its peak within half a step: it
  trims). The macro holds +-5% on each inductor after trim.
- S22 over the band (no row, review R21): worst -2.99 dB (ss), -4.15 dB (tt), -4.42 dB (ff).
  Matching the output at the tank's loaded Q would cost about 2 dB of S21, which the gain window
  cannot give.
- mu from 0.01 to 20 GHz: least 1.025 (ff), 1.031 (tt), 1.037 (ss), at 0.01 GHz, where Cmu no
  longer lets Rmu load the output; above 1 everywhere.
- Input P1dB (schematic core): -5.3 dBm at tt, -8.5 dBm at ss, -1.3 dBm at ff; the largest voltage
  across two terminals of a core device there: 2.59, 2.15, 3.29 V.
- Core current over 1.62 to 1.98 V: -3.1 / +2.7% at tt, 27 C; -3.9 / +3.4% at worst (ff, -40 C),
  where IREF itself moves about as much (on the pending list against the +-3% target).
- The behavioural model (model/kolvar.va, "Kolvar behavioural model: design"), refitted by the
  model bench in the same run at each corner's own point: S21 at 2.0 GHz within 0.031 / 0.033 /
  0.035 dB of the extracted circuit at every one of the 128 codes (tt / ss / ff), NF within
  0.12 dB over the band; IIP3 and P1dB within 0.50 / 0.006 / 0.74 dB of the schematic core at
  every bias code.
- The datasheet, [doc/datasheet.md](doc/datasheet.md) ("Kolvar: datasheet"), generated by `make
  datasheet` from this run: pins, the electrical table, S-parameters and NF against frequency, S21,
  IIP3 and P1dB against B (circuit and model), mu to 20 GHz, start-up and power-down, the trim as
  tester steps, the inductor tolerance, the ground return, the absolute maximum RF input and the
  layout.
- Times: `make layout` (the core, the bias, the macro, its LEF and the antenna check) 8 s;
  `signoff run` of signoff/kolvar_core.toml, kolvar_bias.toml and kolvar_macro.toml about 35 s
  together; `make model` at one corner about 7 to 12 minutes. The whole CI run (`.ci/run` on a
  clean clone of commit 5ce2b86 with an empty HOME, 2026-12-25, on this machine's 8 cores): green
  in 27 min 59 s, 166 CPU-minutes (user 9451 s + sys 507 s from `time`; 203 CPU-minutes before
  the issue "Integration margins"), 106 tests passed, all five sign-off runs SIGNOFF PASS. The
  same commit on two cores (`taskset -c 6,7 .ci/run`, clean clone, empty HOME), as the machine kind
  runs it: green in 73 min 54 s of the 120 allowed, 143 CPU-minutes (user 8068 s + sys 495 s), all
  five runs SIGNOFF PASS. Both are over the issue's 130 CPU-minutes (on the pending list). The CI
  run of commit 3007f4e (the start-up bench's power-down read; clean clone, empty HOME, 8 cores,
  2026-12-25): green in 25 min 19 s, 172 CPU-minutes (user 9765 s + sys 560 s), 106 tests passed,
  all five runs SIGNOFF PASS.

## Set-up

On a fresh machine (ngspice, Magic, netgen, the SKY130 kit under `$PDK_ROOT` and the `signoff`
command are the machine's; Python packages install on first use):

    make bench      # the main job: the layout, then trim, S-parameters, NF, mu and IIP3 at tt, 27 C, 1.8 V
    make test       # the tests (pytest), then the layout and the five sign-off runs

The project needs the machine's `signoff` command: it is the project's sign-off, and its last line
decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the
pending list, `signoff/pending`, which CI prints. Today all five runs end SIGNOFF PASS (`make
signoff` of 2026-12-25); the pending list holds the design targets of the issues that are not met,
none of them a row of the specification.

Other targets:

    make bench CORNER=ss VDD=1.62 T=-40   # one bench point at another corner
    make trim DIE=ff_seed3                # trim one simulated die (corner, mismatch sample); prints F and B
    make sizing                           # the core's sizing sweep (doc/sizing, generated)
    make layout                           # the drawn core, bias and macro, the macro's LEF and its antenna check, into build/layout (Magic; never committed)
    make extract                          # the sign-off's extraction of the core (build/extracted)
    make extract-shielded                 # the project's shielded extraction of the core (build/shielded, review R25)
    make layout-png                       # doc/kolvar_macro_layout.png, kolvar_core_layout.png, kolvar_bias_layout.png: the layouts' pictures
    make signoff                          # the layout and the five sign-off runs alone (core, bias, macro, kolvar, shielded)
    make datasheet                        # doc/datasheet.md, its plots and Touchstone files from the last sign-off run
    make model CORNER=tt                  # fit the model at one corner, compare, print the errors per code

## Status

Built: every block as transistors; the core and the bias drawn in Magic from the kit's generators,
and the hard macro that joins them as one drawn cell with its LEF and an antenna check (DRC, LVS
and extraction of each through the sign-off, review R29); every row of the specification taken on
the two leaves' extraction; the project's shielded extraction of the core beside it, with the sp
rows on it (review R25); the top level with the off-core inductors as parameters (Q = 10 at 2 GHz)
and the estimates of the gate, source and VC straps and the macro's routes (RGATE, RSTRAP, RVC,
the routes); the sizing script; the trim; the benches sp, iip3, startup, trim and inductors, and
the drawn cells' own benches core, bias and macro; the measurement code and its tests; a planted
fault (the start-up branch disconnected, drawn in the bias's layout and its schematic alike) that
the start row catches; the Verilog-A model (model/kolvar.va, "Kolvar behavioural model: design"),
its bench (`model`, rows model_s21, model_iip3, model_p1db) and `make model`; the datasheet (`make
datasheet`, doc/datasheet.md).

The input match has its margin (reviews R25 to R28): the slow die's headroom from the DAC's unit
current (IREF 42.5 uA), the input resonance inside the band on both extractions, VC decoupled beside
M2, the DAC's diode at its array's centre and dummies at the mirror's rows. Every gating row of the
specification is met, and of the stretch rows s11_stretch too, on both extractions.

The integration margins (reviews R31 to R34): the ground return as a parameter of the top level
and the returns bench, whose rows hold 0.1 nH of it and Ls at +-10% at every corner (Ls 0.95 nH);
the nominal ss die at B = 9 (row ss_bias_code); every nominal die's final peak within half a band
step of 2.0 GHz (row band_centred, Ld 2.80 nH); D and RF_OUT redrawn with VSS lanes as their
return, the remaining coupling as a K in the top level; the LEF obstructed over the whole macro,
with its test; CI made cheaper (supply ramps at 200 ns steps, the sp deck's trim-point check run
once where it would repeat, the model bench's operating points from its .sp runs).

Still on `signoff/pending`, with their best figures: the design targets of the issues that three
attempts, or analysis, did not reach (NF of 2.3 dB at tt, S21 least of 10.5 dB on both
extractions, the core current within +-3% over supply at -40 C, sigma/mean near 1%), none of them
a limit of the specification; and CI's CPU time against the issue's two-core budget.

Not built yet, in the order of the issues: a bypass mode, the model as a stand-in for the macro
(R30), the mixer that shares the bias.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one block a file: kolvar_core, kolvar_band, kolvar_dac, kolvar_bias, kolvar_ind; kolvar_macro, the hard macro (the core and the bias, no inductors); and the top level kolvar (the macro, the three inductors and the estimates of the straps and the macro's routes) |
| layout/ | Magic Tcl: kolvar_macro.tcl places and wires kolvar_core.tcl (which joins the blocks kolvar_pair, kolvar_dac, kolvar_band, kolvar_out) and kolvar_bias.tcl, and writes the GDS and the LEF; antenna.tcl, Magic's antenna check of the macro; common.tcl, the three drawing steps; png.py, the pictures |
| benches/ | plain ngspice decks: trim, trim_bias, sp, noise, iip3, startup, startup_ref, core (the core alone, for kolvar_core.toml), bias (the bias alone, for kolvar_bias.toml), macro (the macro alone, for kolvar_macro.toml), and the model bench's model_ac, model_noise, model_tones (the circuit) and model_va, model_tones_va (the model) |
| kolvar/ | Python: the bench drivers (sp, iip3, startup, trim, inductors with returns: the off-core parts' tolerance and the ground return, model_bench with model_large), measurement, the ngspice runner (with split_vc, RVC in every bench's netlist), the fixture, the shielded extraction (shielded_extraction, with its Magic script), sizing, the model's equations and fit (model), make model's table (model_table), the datasheet (datasheet, datasheet_plots) |
| model/ | the Verilog-A model, kolvar.va (compiled by OpenVAF into the model bench's run folder; never committed) |
| tests/ | pytest: the specification's four measurement cases, the trim's decisions, the log and reader checks, the device list, the shielded extraction's deck change and net names, split_vc, the LEF's obstructions (test_lef), the cheaper ramps and the trim-point check run once (test_cheaper_runs); tests/cases holds the test inputs that the project writes itself (the planted fault); files taken from elsewhere would go to tests/fixtures (there are none) |
| signoff/ | the sign-off configurations (kolvar.toml, the specification's rows; kolvar_core.toml, kolvar_bias.toml and kolvar_macro.toml, the drawn cells; kolvar_shielded.toml), the locked limits' copy, the pending list |
| doc/ | the documents below; doc/sizing holds the sizing sweep, doc/datasheet.md and doc/datasheet/ the datasheet and its plots (both generated, with their generators named) |

Documents: "Kolvar: the production trim" (the tester steps), "Kolvar: review table" (the design
review's findings and the test or run for each), "Kolvar core: design" (with the layout), "Kolvar
bias and bias DAC: design" (with the bias's layout), "Kolvar macro: design" (the drawn macro, its
pins, routes, LEF and antenna check), "Kolvar benches: design and ngspice facts", "Kolvar design failures",
"Kolvar behavioural model: design", "Kolvar: datasheet" (generated), and "Kolvar: cases from the
second review of the plan".
