# Kolvar behavioural model: design

The model is model/kolvar.va, a Verilog-A two-port compiled with OpenVAF: the macro (the core and
its off-core inductors) from RF_IN to RF_OUT, with its supply pins VDD and VSS. One parameter set
describes the macro at one corner point and one trim code; the model bench fits the sets from
simulations of the circuit at that point and writes them as a card library, one card a code:

    N1 RF_IN RF_OUT VDD VSS kolvar_f3_b07        * card kolvar_f<F>_b<BB> of the corner's library

What the specification asks of it: gain, input match, noise and a third-order term, its parameters
from block simulations at the same corner; S21 at 2.0 GHz within 0.5 dB of the extracted core's at
every trim code (row model_s21); IIP3 and P1dB carried across every trim code (rows model_iip3 and
model_p1db, reported).

## The equations

Node by node (the header of model/kolvar.va holds the same list; kolvar/model.py holds them in numpy
for the fit):

| part | elements | from |
|---|---|---|
| input | RF_IN, Lg with its loss (Q = 10 at 2 GHz), rgate + rin, Cblk, node g; cgp from g to VSS; ct and rbig from g to s | Lg, rgate, Cblk, rbig: the top level and the core; rin, cgp, ct: fitted |
| source | s, Ls with its loss and rstrap to VSS; css from s to VSS | Ls, rstrap: the top level; css: fitted |
| drain | i = idd + imax (y + k3 y^3), y = tanh(gm v / imax), v = V(g, s) through the cascode node's pole tau, from d to s | gm, tau: fitted (AC); imax, k3: fitted (transients); idd: the circuit's op |
| tank | Ld with its loss from VDD to d; cd and gd from d to VDD; cf from d to g | Ld: the top level; cd, gd, cf: fitted |
| output | c1 from d to RF_OUT; c2 + r2, rmu + cmu and cout from RF_OUT to VSS | cmu: the core; the rest fitted |
| supply | idd through the drain, ibias from VDD to VSS | the circuit's op at the code |
| noise | thermal noise of every loss, and 4 k T gamma gm across the drain | gamma: fitted to the circuit's NF |

Input match: Zin = rlg + rgate + rin + rstrap + rls + j w (Lg + Ls) + 1 / (j w ct) + gm Ls / ct,
the series RLC of the degenerated input with its loss (Cblk and the shunts aside). Gain: gm into the
tank tuned by the band code's cd, through the tap c1 into 50 ohm. The current's limiting term:
small signal, i = gm v + a3 v^3 with a3 = (k3 - 1/3) gm^3 / imax^2, so IIP3 follows k3 and imax
whichever sign a3 takes; y is bounded, so the current saturates at imax (1 + k3) and every code has
a 1 dB compression point (second review, case 2). k3 > -1/3 keeps the current monotonic.

Only continuous-time constructs (ddt, tanh, white_noise): OpenVAF compiles cross, timer, transition,
idtmod and absdelay but gets them wrong.

## How it is fitted (the model bench, kolvar/model_bench.py)

At each corner's point, on the sign-off's die:

1. The circuit at all 128 codes, one ngspice session each (benches/model_ac.cir,
   benches/model_noise.cir; the logic sources' gains altered between codes, as the trim does): .sp
   from 1 to 3 GHz and the supply currents, then .noise over the band. The extracted core.
2. The small-signal fit (kolvar/model.py): S11, S21 and S22 from 1.5 to 2.5 GHz at all codes at
   once, least squares; per corner point rin, cgp, css, cf, c1, c2, r2, rmu, cout; per bias code
   gm, ct, gd's bias part and tau; per band code cd and gd's band part. Then gamma per code, linear:
   F - 1 = A + gamma B over the band.
3. The large-signal fit (kolvar/model_large.py): the die trimmed on the schematic core (as the iip3
   bench does: the specification takes IIP3 there); two-tone and one-tone transients of the circuit
   at every bias code at the kept band code, all in one session; then imax and k3 per bias code so
   that the model's IIP3 and P1dB equal the circuit's, the model's 16 codes run at once each
   iteration: first k3 by Newton steps on the gap IIP3 - P1dB with imax set by scaling, then up to
   three runs of Newton steps on both errors at once, every instance measured (near a3 = 0 the
   scaling no longer holds). A gain curve that never compresses by 1 dB, an IM3 that rises no
   faster than the tones (one that rises, but not at 2 to 4 dB/dB, is kept and marked not cubic),
   or a code without a finite IIP3 or P1dB fails the bench.
4. OpenVAF compiles model/kolvar.va once; the model runs at all 128 codes (benches/model_va.cir):
   one AC run, then .noise code by code.
5. Printed: s21_err_db (row model_s21), iip3_err_db and p1db_err_db (rows model_iip3, model_p1db),
   nf_err_db, with the codes where each worst lies. Written in the run folder: s21_codes.csv,
   nf_codes.csv, large_signal.csv and cards.spice.

The comparison is with the data the fit saw: the model is a fit of the circuit at every code, and
the figures say how well its equations carry the circuit, not how it predicts a code it did not see.
The bench compares the simulated model (ngspice with the compiled module), not the fit's equations,
with the circuit: two faults of the compiled model were found that way ("Kolvar design failures",
model).

`make model CORNER=tt` runs the bench at one corner through the sign-off and prints the table of
errors per code.

## Figures

No figure of the whole bench yet: its first runs through the sign-off (`signoff sim
signoff/kolvar.toml model --corner tt` and `--corner ss`) were cut by the end of the session that
built it. What was run: the small-signal part by hand on the last sign-off run's headers (extracted
core, each corner's own point) with a stand-in for the large-signal part: S21 at 2.0 GHz, worst of
the 128 codes, 0.24 / 0.41 / 0.10 dB at tt / ss / ff before tau, 0.03 dB at tt with tau (NF 0.11 dB
worst); the large-signal part alone on stand-in small-signal cards at 27 C, 1.8 V, schematic core
(worst IIP3 and P1dB errors 0.43 dB at ss, 0.36 dB at ff; refused at tt by the slope rule since
changed). At the middle bias codes the model's limiting form cannot make IIP3 - P1dB smaller than
about 9.6 dB, where the circuit's is about 9.0 dB: those codes keep equal and opposite errors of up
to about 0.4 dB.
