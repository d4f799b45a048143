# Kolvar

Kolvar is a 1.83 to 2.17 GHz low-noise amplifier hard macro for a PCS/WCDMA receiver on SKY130: an
inductively degenerated cascode whose input Q is set by an added gate-source MIM capacitor, with a
constant-gm bias, a 4-bit bias trim, a 3-bit band trim and power-down. 50 ohm in and out, 1.8 V
(1.62 to 1.98 V), -40 to 105 C.

```
 VDD ──────────────┬──────────────────────────────────────────────┐
                   │                                         Ld (off-core, Q = 10)
 RF_IN ── Lg ──► G ┤ kolvar_core                                  │
 (off-core, Q=10)  │  G ─ Cblk ─ g1 ─┬─ M1 ─ M2 ─────────────────── D ─┬─ band bank F[2:0] ── VSS
   RGATE (R15) ────┘                 │     (gate at VDD, decoupled)    └─ C1 ─ OUT = RF_OUT
                   │                Cex                                       ├─ C2 ─ R2 ── VSS
                   │  S ─────────────┘ (M1 source)                           └─ Rmu ─ Cmu ── VSS
                   │  g1 ── Rbig ── Mref ◄── IOUT ── DAC B[3:0] (PMOS legs) ◄── IREF
                   │  PD: clamps g1 and Mref to VSS, DAC gates to VDD          ▲
                   └────────────────────────────────────────────────────┬────┘
 S ── Ls (off-core, Q = 10) ── VSS                        IREF (sunk)    │
                                      kolvar_bias: beta multiplier, start-up, PD
```

## Results

After the trim (27 C, 1.8 V; each bench trims its own die and freezes the codes), on the
**schematic** netlist: the core is not drawn yet, so no row is on the extracted core. Typical is
tt at 27 C and 1.8 V, from `make bench` (`signoff sim signoff/kolvar.toml sp iip3 --corner tt --at
temp=27 --at vdd=1.8 --samples 0`) and `signoff sim signoff/kolvar.toml startup --corner tt --at
temp=27 --at vdd=1.8 --samples 0`. Worst is over the corners tt, ss and ff and, for the rows that ask
it, every combination of -40, 27, 105 C with 1.62, 1.8, 1.98 V, from `signoff run
signoff/kolvar.toml` (2026-12-24).

| row | limit | typical | worst | where the worst is |
|---|---|---|---|---|
| S21, least over 1.83 to 2.17 GHz | >= 10 dB | 10.75 dB | 10.04 dB | tt, -40 C, 1.62 V |
| NF, most over the band | <= 4.0 dB | 2.37 dB | 3.08 dB | ss, 105 C, 1.62 V |
| S11, most over the band | <= -8 dB | -13.6 dB | -10.9 dB | ff, -40 C, 1.62 V |
| stability factor mu, 0.1 to 10 GHz | >= 1.05 | 1.079 | 1.068 | ss, 105 C, 1.62 V (at 0.1 GHz) |
| S21(2.0 GHz) drift from its trimmed value | <= 1.5 dB | 0 dB | 0.72 dB | ff, -40 C, 1.62 V |
| IIP3, tones at 2.00 and 2.02 GHz | >= -12 dBm | +5.5 dBm | +4.1 dBm | ss |
| supply power (typical only) | <= 16 mW | 7.26 mW | | |
| start-up ratio, each event | 0.9 to 1.1 | 1.000 | 1.000 | all three corners |
| S21 over the band, 30 mismatch samples at tt | >= 10 dB | | 10.65 dB | sample 20 |
| model S21 against the extracted core | <= 0.5 dB | pending | pending | model not built |
| stretch: NF at typical | <= 3.0 dB | 2.37 dB | | |
| stretch: S11 | <= -10 dB | -13.6 dB | -10.9 dB | ff, -40 C, 1.62 V |
| reported: power-down current, ff at 105 C | | | 0.030 uA | ff |
| reported: core current sigma/mean, 30 samples | | | 3.1 % | tt |
| reported: model IIP3 and P1dB against the circuit | | pending | pending | model not built |
| own row: RF port DC shift from 0.9 V via 10 kOhm | <= 10 mV | < 1 uV | < 1 uV | |
| own row: start-up bench operating point against its ramp | <= 2 % | 0.01 % | 0.06 % | ff |

The typical die trims to band code F = 3 (S21 peak at 2.001 GHz) and bias code B = 3 (core 3.91 mA).
Further typical figures of the same runs: S21 at 2.0 GHz 11.10 dB, band-edge droop 0.35 dB, NF
without the gate-resistance estimate 2.365 dB, input P1dB -0.6 dBm, IREF 10.02 uA, power-down current
0.6 nA. The design pages below give the figures per corner.

## Set-up

On a fresh machine (ngspice, the SKY130 kit under `$PDK_ROOT` and the `signoff` command are the
machine's; Python packages install on first use):

    make bench      # the main job: trim, then S-parameters, NF, mu and IIP3 at tt, 27 C, 1.8 V
    make test       # the tests (pytest), then the whole sign-off run

The project needs the machine's `signoff` command: it is the project's sign-off, and its last line
decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the
pending list, `signoff/pending`, which CI prints. Today the run ends SIGNOFF OPEN: the model row is
not built yet.

Other targets:

    make bench CORNER=ss VDD=1.62 T=-40   # one bench point at another corner
    make trim DIE=ff_seed3                # trim one simulated die (corner, mismatch sample); prints F and B
    make sizing                           # the core's sizing sweep (docs/sizing, generated)
    make signoff                          # the whole sign-off run alone
    make layout extract model datasheet   # not built yet: each fails and says so

## Status

Built (first cut, every block as transistors, working at every corner on the schematic): the core
with its band bank and bias DAC, the constant-gm bias with start-up and power-down, the top level
with the off-core inductor models (Q = 10 at 2 GHz), the gate-resistance estimate and the wire-load
estimate; the sizing script; the trim; the benches sp, iip3, startup and trim; the measurement code
and its tests; a planted fault (the start-up branch disconnected) that the start row catches.

Not built yet, each on `signoff/pending`: the drawn core (Magic, DRC, LVS, extraction, rows on the
extracted core), the Verilog-A model and its bench, `make layout extract`, `make model`,
`make datasheet`.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one block a file: kolvar_core, kolvar_band, kolvar_dac, kolvar_bias, kolvar_ind, kolvar_wires, and the top level kolvar |
| benches/ | plain ngspice decks: trim, sp, noise, iip3, startup, startup_ref |
| kolvar/ | Python: the bench drivers (sp, iip3, startup, trim), measurement, the ngspice runner, the fixture, sizing |
| tests/ | pytest: the specification's four measurement cases, the trim's failures, the log checks, the device list; tests/faults holds the planted fault |
| signoff/ | the sign-off configuration, the locked limits' copy, the pending list |
| docs/, doc/ | the documents below; docs/sizing holds the sizing sweep (generated) |

Documents: "Kolvar: the production trim" (the tester steps), "Kolvar: review table" (the design
review's findings and the test or run for each), "Kolvar core: design", "Kolvar bias and bias DAC:
design", "Kolvar benches: design and ngspice facts", "Kolvar design failures",
"Kolvar behavioural model: plan", and "Kolvar: cases from the second review of the plan".
