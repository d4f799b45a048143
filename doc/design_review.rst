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

Not built yet. The rule is written into the model's description ("Kolvar behavioural model: plan", Rules for the
build): IIP3 and P1dB per code from large-signal transients of the circuit, a limiting term in the
model, and a model bench that fails when any code lacks a finite P1dB. The case stands on
signoff/pending until the model is built.
