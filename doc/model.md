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

From the model bench in the sign-off run `make signoff` of 2026-12-24 (`signoff run
signoff/kolvar.toml`, SIGNOFF PASS; run folders build/signoff/kolvar/spec/model/<corner>), at each
corner's own point. S21 and NF: model against the extracted core (bias from its schematic), all 128
codes; IIP3 and P1dB: model against the schematic core, the 16 bias codes at the band code that the
schematic core's die keeps.

| corner and point | S21 at 2.0 GHz, worst of 128 codes (row model_s21, at most 0.5 dB) | NF over the band, worst point of 128 codes | IIP3, worst of 16 codes | P1dB, worst of 16 codes |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.027 dB (F = 1, B = 15) | 0.107 dB | 0.30 dB (B = 6) | 0.30 dB (B = 6) |
| ss, -40 C, 1.62 V | 0.029 dB (F = 0, B = 1) | 0.099 dB | 0.13 dB (B = 5) | 0.03 dB (B = 1) |
| ff, 105 C, 1.98 V | 0.019 dB (F = 1, B = 13) | 0.112 dB | 0.68 dB (B = 6) | 0.68 dB (B = 6) |

Refitted after the input was centred (reviews R25 to R28: IREF 42.5 uA, Lg 7.8 nH, Ls 1.1 nH, Ld
3.10 nH, RVC in the netlist), from the model bench in `make signoff` of 2026-12-24 (the run after
those changes, SIGNOFF PASS), the same quantities:

| corner and point | S21 at 2.0 GHz, worst of 128 codes | NF over the band | IIP3, worst of 16 codes | P1dB, worst of 16 codes |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.030 dB (F = 3, B = 9) | 0.099 dB | 0.30 dB (B = 3) | 0.30 dB (B = 3) |
| ss, -40 C, 1.62 V | 0.026 dB (F = 2, B = 10) | 0.060 dB | 0.03 dB (B = 1) | 0.03 dB (B = 1) |
| ff, 105 C, 1.98 V | 0.035 dB (F = 3, B = 7) | 0.128 dB | 0.55 dB (B = 3) | 0.55 dB (B = 3) |

Refitted again in `make signoff` of 2026-12-25 (review R29: the bias drawn and extracted, the
macro's routes in the top level, Ld 2.74 nH at the D pad; SIGNOFF PASS), the same quantities
(S21 and NF: model against the extracted core and bias):

| corner and point | S21 at 2.0 GHz, worst of 128 codes | NF over the band | IIP3, worst of 16 codes | P1dB, worst of 16 codes |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.032 dB (F = 2, B = 11) | 0.048 dB | 0.34 dB (B = 3) | 0.34 dB (B = 3) |
| ss, -40 C, 1.62 V | 0.035 dB (F = 0, B = 0) | 0.022 dB | 0.02 dB (B = 1) | 0.02 dB (B = 1) |
| ff, 105 C, 1.98 V | 0.036 dB (F = 3, B = 8) | 0.079 dB | 0.59 dB (B = 3) | 0.59 dB (B = 3) |

The first table and the text below are of the run before the input was centred.

Every code at every corner has a finite IIP3 and P1dB in circuit and model, and no record was
refused. The circuit's IIP3 peaks where gm3 changes sign (tt B = 3, +10.5 dBm; ss B = 5, +13.8 dBm;
ff B = 3, +12.0 dBm), and the lowest codes, whose P1dB lies above their IIP3, expand before they
compress; the model follows both. At the middle and upper codes of tt and ff the circuit's
IIP3 - P1dB falls to 8.3 to 8.9 dB, under a pure cubic's 9.6 dB: its compression there comes sooner
than its IM3 foretells (perhaps the drain's swing, which the model's linear tank does not limit; not
traced), and the model's only nonlinearity, the drain current, gives no less than about 9.6 dB
inside the network. Those codes keep equal and opposite errors of up to 0.30 dB (tt)
and 0.68 dB (ff). The rows model_iip3 and model_p1db are reported, with no limit.

One model transient runs all its instances on shared time steps, so a code's figures move by up to
about 0.02 dB with the instances run beside it (the fit's last run read ss B = 5 at 0.11 dB, the
final run 0.13 dB).

Time: about 12 minutes a corner on one thread (circuit AC and noise at 128 codes about 2 minutes,
the trim and circuit transients about 8, the fit and the model runs under 2); the sign-off runs the
three corners beside its other benches: its spec check took 1222 s in that run. The datasheet
("Kolvar: datasheet") plots S21 against B and IIP3 and P1dB against B, circuit and model.
