* Kolvar: off-core inductor model (Lg, Ls, Ld are lumped inductors outside the drawn core).
* Q = 10 at 2 GHz: L in series with R = 2 pi (2 GHz) L / 10. R is a plain resistor: it makes
* thermal noise at the simulated temperature and has no temperature coefficient.
.subckt kolvar_ind A B L=1n
L1 A m {L}
R1 m B {6.283185307*2e9*L/10}
.ends kolvar_ind
