Kolvar: cases from the second review of the plan
=================================================

The cases of the second review (found by reading the plan and the specification, nothing simulated),
each in short, with what the project did. The project's own review table for the first review's
findings R1 to R15 is "Kolvar: review table" (doc folder).

1. RF_OUT promised DC-free, but Rmu tied it to VSS
--------------------------------------------------

Held for the plan. The plan's stability fix put a shunt resistor (about 1.5 kOhm) from the tapped
output to VSS, with only a few ohms of series loss between it and RF_OUT. The capacitive tap blocks
DC on the drain side only, so RF_OUT would have had a DC path of about 1.5 kOhm to VSS, in power-down
too: a mixer input biased at 0.9 V through 10 kOhm would sit near 0.12 V. The plain 50 ohm ports of
the benches cannot see it.

Fixed at the cause: a MIM capacitor in series with Rmu (see spice/kolvar_core.spice), large enough to
keep Rmu's loss at 0.1 GHz, so the output node has no DC path to any rail. The case is kept as a row of
the project's own configuration (signoff/kolvar.toml, row ``port_dc``): the start-up bench ties each
RF port to 0.9 V through 10 kOhm, in operation and in power-down, and the row bounds how far the port
moves from 0.9 V.

2. A cubic term from DC gm3/gm1 cannot give the model compression at every code
-------------------------------------------------------------------------------

Held for the plan, by reading (nothing simulated yet: the model is not built). M1 runs at a gm/Id of
roughly 8 to 13 per volt across the DAC's range, where a MOSFET's gm3 changes sign; a cubic model
fitted from DC gm3/gm1 then expands at low codes and has no 1 dB compression point, and its IIP3 runs
to infinity near the crossing, while both model rows are ungated.

Built with the model (issue 7; "Kolvar behavioural model: design"). The model's drain current is
i = idd + imax (y + k3 y^3) with y = tanh(gm v / imax): y is bounded, so every code saturates and
has a 1 dB compression point whatever the sign of the small-signal cubic a3 = (k3 - 1/3) gm^3 /
imax^2, and k3 sets IIP3. IIP3 and P1dB per bias code come from two-tone and one-tone transients of
the circuit (kolvar/model_large.py), not from DC gm3/gm1, and imax and k3 are fitted to them. The
model bench fails when a gain curve never compresses by 1 dB, when a two-tone record's IM3 does not
rise faster than the tones, or when any code's model lacks a finite IIP3 or P1dB; pytest cases
(tests/test_model_checks.py) feed these checks an expanding gain curve, a flat one, and IM3 records
that stay flat, fall, or rise only as fast as the tones, and expect each to be refused.

What the runs showed of the case: the circuit's codes 0 to 2 expand before they compress, at every
corner (at tt, B = 0 gains 2.85 dB before its P1dB of +5.6 dBm); and at tt, B = 3 the IM3 rises at
only 1.47 dB/dB between -35 and -25 dBm tones, near the bias where gm3 changes sign (large-signal
development runs: `signoff sim signoff/kolvar.toml` with a bench of kolvar/model_large.py alone, tt,
27 C, 1.8 V, schematic core). Such a record is kept and marked not cubic: its IIP3 taken at the
lower level is the figure that circuit and model share.

The model bench's run in the sign-off (`make signoff` of 2026-12-24, SIGNOFF PASS; rows model_iip3
and model_p1db, each corner's own point, schematic core) measured all 16 bias codes at tt, ss and ff:
no record was refused, every code of the model has a finite IIP3 and P1dB, and the worst errors are
0.30 / 0.30 dB at tt, 0.13 / 0.03 dB at ss and 0.68 / 0.68 dB at ff (IIP3 / P1dB). The circuit's
IIP3 peaks where gm3 changes sign (+10.5, +13.8 and +12.0 dBm at tt B = 3, ss B = 5, ff B = 3), the
case this finding foresaw, where a cubic from DC gm3/gm1 runs to infinity (by reading, not run). The first
sign-off run read 1.54 dB at ss B = 5, the peak: the fit's bound on k3 and its scaling of imax, both
mended ("Kolvar design failures", model). The errors per code are in "Kolvar behavioural model:
design" and the datasheet.
