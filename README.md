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
                   │  VC ◄── one DAC unit into a diode on a resistor; 10 pF to VSS  │
                   │  PD: clamps g1, nr and VC to VSS, DAC gates to VDD             ▲
                   └──────────────────────────────────────────────────────┬───────┘
 S ── Ls (off-core, Q = 10) ── VSS                          IREF (sunk)    │
                                      kolvar_bias: beta multiplier, start-up, PD (schematic)
```

![the drawn core, 248.7 x 163.0 um](doc/kolvar_core_layout.png)

The drawn core (above; `make layout`, picture from `make layout-png`) is 248.7 x 163.0 um
(40,541 um2). It holds the cascode pair with the reference mirror, Cex and Cblk, the band bank, the
output tap and loss, VC's decoupling and the DAC, as four blocks placed from the kit's generators by
Magic Tcl scripts. `signoff run signoff/kolvar_core.toml` ends SIGNOFF PASS: DRC clean (Magic's full
rules and the kit's KLayout deck), LVS matched, extracted, and its own row met.

## Results

After the trim (27 C, 1.8 V; each bench trims its own die and freezes the codes). Worst is over the
corners tt, ss and ff and, for the rows that ask it, every combination of -40, 27, 105 C with
1.62, 1.8, 1.98 V; typical is tt at 27 C, 1.8 V. All from `make signoff` of 2026-12-24, that is
`signoff run signoff/kolvar_core.toml` then `signoff run signoff/kolvar.toml`, whose benches
simulate the drawn core as Magic extracted it (capacitance only, the straps' resistance as the top
level's estimate) with kolvar_bias, which the specification does not draw, from its schematic.
The sign-off's table labels every row "on the schematic" for that reason: it takes the label of the
least-extracted cell it lists. IIP3 is on the schematic core, as the specification takes it. The
last column is the same sp bench at the same 27 points with the core's schematic
(`signoff sim signoff/kolvar.toml sp --corner tt|ss|ff --at temp=-40,27,105 --at vdd=1.62,1.8,1.98
--samples 0 --schematic`): the schematic lacks the 0.13 pF of wiring at M1's gate that the
extraction adds and Cex leaves room for, so its input resonates higher, and S11 at ff is worse there.

| row | limit | typical | worst, extracted core | where | worst, schematic core |
|---|---|---|---|---|---|
| S21, least over 1.83 to 2.17 GHz | >= 10 dB | 10.84 dB | 10.61 dB | ss, 105 C, 1.62 V | 10.33 dB (ff, -40 C, 1.62 V) |
| NF, most over the band | <= 4.0 dB | 2.33 dB | 2.92 dB | ss, 105 C, 1.62 V | 2.68 dB |
| S11, most over the band | <= -8 dB | -10.10 dB | -8.57 dB | ff, -40 C, 1.62 V | -5.99 dB (ff) |
| stability factor mu, 0.1 to 10 GHz | >= 1.05 | 1.095 | 1.082 | ss, 105 C, 1.62 V (at 0.1 GHz) | 1.082 |
| S21(2.0 GHz) drift from its trimmed value | <= 1.5 dB | 0 dB | 0.29 dB | ff, -40 C, 1.62 V | 0.30 dB |
| IIP3, tones at 2.00 and 2.02 GHz (schematic core) | >= -12 dBm | +3.4 dBm | +1.8 dBm | ss | |
| supply power (typical only) | <= 16 mW | 7.80 mW | | | |
| start-up ratio, each event | 0.9 to 1.1 | 1.000 | 1.000 | all three corners | |
| S21 over the band, 30 mismatch samples at tt | >= 10 dB | | 10.56 dB | sample 19 | |
| model S21 at 2.0 GHz against the extracted core, worst of 128 codes | <= 0.5 dB | 0.027 dB | 0.029 dB | ss (-40 C, 1.62 V) | |
| stretch: NF at typical | <= 3.0 dB | 2.33 dB | | | |
| stretch: S11 | <= -10 dB | -10.10 dB | -8.57 dB (missed) | ff, -40 C, 1.62 V | |
| reported: power-down current, ff at 105 C | | | 0.012 uA | ff | |
| reported: core current sigma/mean, 30 samples | | | 4.1 % | tt | |
| reported: model IIP3 and P1dB against the circuit (schematic core), worst of 16 bias codes | | 0.30 / 0.30 dB | 0.68 / 0.68 dB | ff (105 C, 1.98 V), B = 6 | |
| own row: S21, 30 mismatch samples at each corner, -40 C, 1.62 V | >= 10 dB | | 10.24 dB | ff, sample 22 | |
| own row: RF port DC shift from 0.9 V via 10 kOhm | <= 10 mV | < 1 uV | < 1 uV | | |
| own row: start-up bench operating point against its ramp | <= 2 % | 0.000 % | 0.0002 % | ss | |
| core alone (kolvar_core.toml): S21(2.0 GHz) at B = 15, ideal parts | >= 11 dB | 12.91 dB | 12.82 dB | ss | |

Further figures of the same runs (extracted core unless stated):

- Trimmed codes, F and B: tt 3 and 7 (core 4.04 mA), ss 1 and 13, ff 4 and 4. The 30 mismatch
  dies of each corner kept B = 5 to 8 (tt), 11 to 14 (ss), 3 to 4 (ff) and F = 1 to 4.
- S22 over the band (no row, review R21): worst -2.88 dB (ss), -4.13 dB (tt), -4.48 dB (ff).
  Matching the output at the tank's loaded Q would cost about 2 dB of S21, which the gain window
  cannot give.
- mu from 0.01 to 20 GHz: least 1.025 (ff), 1.031 (tt), 1.037 (ss), always at 0.01 GHz, where Cmu
  no longer lets Rmu load the output; above 1 everywhere.
- The off-core inductors: each of Lg, Ls and Ld at -5% and +5%, every case trimmed on its own, at tt
  and ss, -40 C, 1.62 V (`signoff sim signoff/kolvar.toml inductors --corner tt|ss --at temp=-40
  --at vdd=1.62 --samples 0`): S21 least 10.37 dB, S11 worst -9.15 dB. The macro holds +-5% on
  each inductor after trim.
- Input P1dB (schematic core): -5.4 dBm at tt, -8.1 dBm at ss, -1.5 dBm at ff; the largest voltage
  across two terminals of a core device there: 2.57, 2.14, 3.22 V.
- Core current over 1.62 to 1.98 V: -3.0 / +2.7% at tt, 27 C; -3.8 / +3.4% at worst (ff, -40 C),
  where IREF itself moves about as much (on the pending list against the +-3% target).
- The behavioural model (model/kolvar.va, "Kolvar behavioural model: design"), from the model bench
  in the same run at each corner's own point: S21 at 2.0 GHz within 0.027 / 0.029 / 0.019 dB of the
  extracted core at every one of the 128 codes (tt / ss / ff), NF within 0.11 dB over the band;
  IIP3 and P1dB within 0.30 / 0.13 / 0.68 dB of the schematic core at every bias code, the largest
  at the middle codes, where the circuit compresses sooner than a pure cubic would.
- The datasheet, [doc/datasheet.md](doc/datasheet.md) ("Kolvar: datasheet"), generated by `make
  datasheet` from this run: pins, the electrical table, S-parameters and NF against frequency, S21,
  IIP3 and P1dB against B (circuit and model), mu to 20 GHz, start-up and power-down, the trim as
  tester steps, the inductor tolerance, the absolute maximum RF input (-18.5 dBm at tt, -11.8 dBm
  at ss; at ff, 105 C, 1.98 V, below the bench's lowest level of -30 dBm, as M2's drain rests
  14 mV under 1.98 V there) and the layout.
- Times on this machine's 8 cores: `make layout` 4 s; `signoff run signoff/kolvar_core.toml` 22 s;
  `signoff run signoff/kolvar.toml` about 22 minutes (its spec check 1222 s: about 150 sp runs of
  46 s each on the extracted core, most of them the mismatch rows, and the model bench, about
  12 minutes a corner on one thread); `make model` at one corner about 12 minutes; the whole CI run
  (`.ci/run` on a clean clone with an empty HOME, commit 6217a4b, 2026-12-24) took 23 min 39 s:
  66 tests passed, both sign-off runs SIGNOFF PASS (the macro's spec check 1277 s); again on commit
  8284020 (the datasheet's tester steps added) in 25 min 38 s: 68 tests passed, both SIGNOFF PASS.

## Set-up

On a fresh machine (ngspice, Magic, netgen, the SKY130 kit under `$PDK_ROOT` and the `signoff`
command are the machine's; Python packages install on first use):

    make bench      # the main job: the layout, then trim, S-parameters, NF, mu and IIP3 at tt, 27 C, 1.8 V
    make test       # the tests (pytest), then the layout and both sign-off runs

The project needs the machine's `signoff` command: it is the project's sign-off, and its last line
decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the
pending list, `signoff/pending`, which CI prints. Today both runs end SIGNOFF PASS (`make signoff` of
2026-12-24); the pending list holds the design targets of the issues that are not met, none of them
a row of the specification.

Other targets:

    make bench CORNER=ss VDD=1.62 T=-40   # one bench point at another corner
    make trim DIE=ff_seed3                # trim one simulated die (corner, mismatch sample); prints F and B
    make sizing                           # the core's sizing sweep (doc/sizing, generated)
    make layout                           # the drawn core into build/layout (Magic; never committed)
    make extract                          # the sign-off's extraction of the core (build/extracted)
    make layout-png                       # doc/kolvar_core_layout.png, the layout's picture
    make signoff                          # the layout and both sign-off runs alone
    make datasheet                        # doc/datasheet.md, its plots and Touchstone files from the last sign-off run
    make model CORNER=tt                  # fit the model at one corner, compare, print the errors per code

## Status

Built: every block as transistors; the core drawn in Magic from the kit's generators (DRC, LVS and
extraction through the sign-off), and every row of the macro taken on its extraction; the top level
with the off-core inductors as parameters (Q = 10 at 2 GHz) and the gate and source strap
estimates; the sizing script; the trim; the benches sp, iip3, startup, trim and inductors; the
measurement code and its tests; a planted fault (the start-up branch disconnected) that the start
row catches.

Built and through the sign-off: the Verilog-A model (model/kolvar.va, "Kolvar behavioural model:
design"), its bench (`model`, rows model_s21, model_iip3, model_p1db) and `make model`; the
datasheet (`make datasheet`, doc/datasheet.md). Every gating row of the specification is built and
met, and both sign-off runs end SIGNOFF PASS; of the stretch rows, s11_stretch is missed (below).

Still on `signoff/pending`, with their best figures: the design targets of the issues that three
attempts, or analysis, did not reach (S11 of -10 dB at ff, the core current within +-3% over supply
at -40 C, sigma/mean near 1%, the ss mismatch dies within B = 2 to 13). None is a limit of the
specification: the stretch row s11_stretch prints its miss.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one block a file: kolvar_core, kolvar_band, kolvar_dac, kolvar_bias, kolvar_ind, and the top level kolvar |
| layout/ | the core's Magic Tcl: kolvar_core.tcl joins the blocks kolvar_pair, kolvar_dac, kolvar_band, kolvar_out; common.tcl, the three drawing steps; png.py, the picture |
| benches/ | plain ngspice decks: trim, trim_bias, sp, noise, iip3, startup, startup_ref, core (the core alone, for kolvar_core.toml), and the model bench's model_ac, model_noise, model_tones (the circuit) and model_va, model_tones_va (the model) |
| kolvar/ | Python: the bench drivers (sp, iip3, startup, trim, inductors, model_bench with model_large), measurement, the ngspice runner, the fixture, sizing, the model's equations and fit (model), make model's table (model_table), the datasheet (datasheet, datasheet_plots) |
| model/ | the Verilog-A model, kolvar.va (compiled by OpenVAF into the model bench's run folder; never committed) |
| tests/ | pytest: the specification's four measurement cases, the trim's decisions, the log and reader checks, the device list; tests/cases holds the test inputs that the project writes itself (the planted fault); files taken from elsewhere would go to tests/fixtures (there are none) |
| signoff/ | the sign-off configurations (kolvar.toml, kolvar_core.toml), the locked limits' copy, the pending list |
| doc/ | the documents below; doc/sizing holds the sizing sweep, doc/datasheet.md and doc/datasheet/ the datasheet and its plots (both generated, with their generators named) |

Documents: "Kolvar: the production trim" (the tester steps), "Kolvar: review table" (the design
review's findings and the test or run for each), "Kolvar core: design" (with the layout), "Kolvar
bias and bias DAC: design", "Kolvar benches: design and ngspice facts", "Kolvar design failures",
"Kolvar behavioural model: design", "Kolvar: datasheet" (generated), and "Kolvar: cases from the
second review of the plan".
