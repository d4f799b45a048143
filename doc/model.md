# Kolvar behavioural model: plan (not built yet)

The model, its bench and `make model` are not built yet; they stand on signoff/pending. This page is
the description that the model's build will follow. What the specification asks of it: a Verilog-A
two-port compiled with OpenVAF, with gain, input match, noise and a third-order term, its parameters
taken from block simulations at the same corner; its S21 at 2.0 GHz within 0.5 dB of the extracted
core's at every trim code (row model_s21); compression and IIP3 carried across every trim code
(rows model_iip3 and model_p1db, reported).

## Rules for the build

1. **Large-signal terms come from large-signal runs** (second review, case 2). A cubic term taken from
   a DC sweep's gm3/gm1 cannot give the model a compression point at every code: M1 runs at a gm/Id
   of roughly 8 to 13 per volt across the DAC's range, where gm3 of a MOSFET changes sign. At codes
   below the crossing a cubic model expands (no 1 dB compression point), and near the crossing its
   IIP3 runs to infinity, while the real stage still compresses through cut-off and output swing.
   So IIP3 and P1dB are fitted per bias code from two-tone and single-tone transients of the circuit,
   not from DC gm3/gm1.
2. **The model carries a limiting term** besides the cubic one (a smooth saturation of the output
   current, such as tanh, scaled per code), so that every code has a finite P1dB whatever the sign of
   the fitted cubic coefficient.
3. **The model bench fails** when any code's model lacks a finite P1dB, or its IIP3 is not finite.
4. Only continuous-time Verilog-A (OpenVAF compiles cross, timer, transition, idtmod and absdelay but
   gets them wrong). AC at all 128 codes in one ngspice session (alter), one OpenVAF compile with the
   parameters indexed by code, work split over several benches with `minutes` set (review R13).
