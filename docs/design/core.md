# Kolvar core: design

The core is the cell that is drawn: an inductively degenerated cascode common-source stage (M1, M2)
with an added gate-source MIM capacitor Cex that sets the input Q, the reference mirror Mref with the
bias DAC, the band bank in the output tank, a capacitive tap to the 50 ohm output with its stability
loss, power-down clamps and local decoupling. Lg, Ls and Ld stay off the core, in the top level.

| file | holds |
|---|---|
| spice/kolvar_core.spice | `kolvar_core`: the core; includes the band bank and the DAC (the DAC is described in Kolvar bias and bias DAC: design) |
| spice/kolvar_band.spice | `kolvar_band`: the 3-bit band bank with its own bit inverters |
| spice/kolvar_ind.spice | `kolvar_ind`: an off-core inductor, L in series with R = 2 pi (2 GHz) L / 10 (Q = 10 at 2 GHz; a plain resistor, noisy at the simulated temperature, no temperature coefficient) |
| spice/kolvar_wires.spice | `kolvar_wires`: estimated wire capacitance of the core's RF nets, kept out of the core so that LVS never sees it |
| spice/kolvar.spice | `kolvar`: the macro's top level: Lg (RF_IN to gx), RGATE (gx to G), Ls, Ld, the 0 V monitors VCORE (core supply current through Ld) and VIREF (IREF), Xcore, Xbias, Xwires |
| kolvar/sizing.py | the sizing script (`make sizing`); writes docs/sizing/sizing.csv and docs/sizing/sizing.png |

## Sizes and why

MIM capacitors are units of at most 30 x 30 um (the kit's cap_mim_m3_1 generator); larger ones are
m units. Every contacted diffusion carries ad, as, pd and ps, so drain capacitance is real.

| item | value | why |
|---|---|---|
| M1 | nfet_01v8, 264 um = 132 fingers x 2.0 um, L = 0.15 | width on the flat part of the sizing sweep (see Sizing script and netlist); fingers of 2 um contacted at both ends keep the gate resistance low (the design review of the plan, R15) |
| M2 | nfet_01v8, 264 um = 132 x 2.0 um, gate on VC | drawn as one pair with M1 (shared diffusion x); its gm near M1's keeps the Miller gain of M1's Cgd near 1; its gate on VC (not VDD) holds x = VC - Vgs(M2) still when the supply moves (see Reference mirror) |
| Mref | nfet_01v8, 14 um = 7 x 2.0 um | M1's finger width and L; N = 132 / 7 = 18.9 drawn (17.6 at the tt trim); 7 fingers rather than 3 for matching (see Reference mirror) |
| XMRC | nfet_01v8, 14 um = 7 x 2.0 um, gate on VC | replica of M2 with Mref's finger count, drawn as one pair with Mref (shared diffusion nm): holds Mref's drain at M1's drain voltage (review R16) |
| Cex | 0.60 pF MIM, 17.17 x 17.17 um | sets Ct = Cgs + Cex and so Qin = 1 / (2 w Ct Rs) near 1, where the noise optimum lies inside the window 0.8 to 1.0 (the architecture, Design budgets, Gain and Noise); Ct is read from the stage's Zin in an AC run, not estimated as Cgs + 2 Cgd (Kolvar design failures) |
| Cblk | 5.0 pF MIM, 3 units of 28.72 um | DC block at G: 16 ohm at 2 GHz, absorbed by Lg |
| Rbig | res_high_po_0p35, l = 100: 100 kOhm | bias feed from Mref to M1's gate; at least 50 kOhm (the design review, R12) |
| Lg | 7.4 nH, Q = 10 | with Ls, resonates the input loop a little above the band centre, so that S11 is alike at both band edges |
| Ls | 1.0 nH, Q = 10 | Re(Zin) = gm Ls / Ct, plus the loss of Lg and Ls, near 50 ohm over the bias codes |
| Ld | 3.25 nH, Q = 10 | with the bank, a tank above the band: the input network's slope pulls the S21 peak below the tank, so the tank sits above 2.0 GHz for a 2.0 GHz peak at F = 3 (the design review, R3) |
| RGATE | 0.025 ohm, top level, gx to G | M1's gate resistance, which the kit's MOS cards leave out (R15): Rg = Rsh Wf / (12 nf L) = 48.2 x 2.0 / (12 x 132 x 0.15) = 0.41 ohm, seen at G scaled by (Cgs/Ct)^2 = (0.20/0.81)^2 since Cex bypasses it (Cgs from the sizing script, Ct from a design-time AC run of the input stage); the calculation sits beside RGATE |
| C1 | 1.8 pF MIM, 29.85 um | the tap from D to OUT: sets the load the tank sees, for a loaded Q near 1.5 (the architecture, Design budgets, Gain); blocks DC from D |
| C2 + R2 | 0.20 pF MIM + res_high_po_5p73 l = 0.5 (101 ohm), OUT to VSS | the high-frequency stability loss (see Output tap) |
| Rmu + Cmu | res_high_po_1p41 l = 4.43 (1.30 kOhm) + 10 pF MIM (6 units), OUT to VSS | the low-frequency stability loss; Cmu keeps OUT DC-free |
| band bank | 1, 2, 4 units of 0.165 pF MIM (8.93 um); nfet switches 24 / 48 / 96 um; hold res_high_po_0p35 l = 50 (51 kOhm) from each switch drain to the bit's inverse | the unit sets the S21-peak steps and a range wide enough for the ss and ff dies to trim to inner codes; the hold resistors return to the inverted bit, so no state has a DC path (the design review, R7); unit switch Ron about 33 ohm, a unit branch Q near 15 at 2 GHz |
| bank inverters | pfet 0.84 / 0.5, nfet 0.42 / 0.5 | L = 0.5 for low leakage in power-down at ff, 105 C |
| PD clamps | nfet 1 / 0.15 from g1 and from Mref's gate to VSS; VC's clamp is in the DAC | power-down; small (under 2 fF at g1); M1, M2, Mref and XMRC are all off |
| decoupling | 10 pF MIM (6 units), VC to VSS (top plate on VC) | keeps M2's gate an AC ground: 8 ohm at 2 GHz against VC's 40 kOhm source; moved from VDD, which carries no RF current in the core (see Reference mirror) |
| wires | G 30 fF, S 40 fF, D 40 fF, OUT 30 fF | first estimate (straps of 50 to 100 um in a core of 250 x 250 um), not yet checked against a layout |

## Reference mirror (review R16) and mirror ratio (review R18)

A wide-swing cascode mirror. M2's gate and XMRC's gate sit on VC, a bias from the DAC that does not
follow VDD (Kolvar bias and bias DAC: design, The VC generator). The DAC sources IOUT into nr;
XMRC, a replica of M2 (same 2 um fingers and L = 0.15, as many fingers as Mref), carries it to nm,
Mref's drain; Mref's gate is nr, which feeds M1's gate through Rbig (no DC current). M1's drain is
x = VC - Vgs(M2), Mref's is nm = VC - Vgs(XMRC): the two move together with VC, and neither follows
VDD. In the first cut M2's gate was VDD, x followed the supply (0.73 to 1.05 V at tt) while Mref sat
at Vds = Vgs, and the core current moved +-11% over 1.62 to 1.98 V.

- x sits at 0.44 V at the tt trim, 0.32 to 0.64 V over tt, ss, ff, B = 0 to 15, -40 to 105 C and
  1.62 to 1.98 V. Over that set M1 keeps Vds - Vdsat >= 0.20 V and Mref >= 0.16 V (both at ff,
  -40 C, 1.62 V, B = 15), XMRC >= 0.06 V (ff, 105 C, 1.98 V, B = 0; >= 0.3 V at the codes the dies
  trim to), M2 >= 0.93 V. nm sits 0.05 V below x: XMRC's Vds (Vgs(Mref) - nm, about 0.5 V) is
  smaller than M2's (VDD - x), so drain-induced barrier lowering leaves its threshold higher.
- Over 1.62 to 1.98 V the mirror ratio moves +-0.3 to 0.45% and the DAC's IOUT / IREF +-0.14%; the
  rest of the core current's supply sensitivity is IREF's own (kolvar_bias): -2.4 / +2.2% at 27 C,
  -3.1 / +2.7% at -40 C (tt). See Figures at the corners for the core current at each point.
- x is held low by the topology: it must stay under Vgs(Mref) - Vdsat(XMRC), and VC under the VC
  leg's compliance at 1.62 V. M1 at lower Vds has a little less gm at a given current, and
  compresses sooner (see Figures at the corners): at tt the input P1dB went from -2.25 dBm (first
  cut with the R17 estimates) to -6.5 dBm, IIP3 from +3.2 to +2.3 dBm. VC sits as high as XMRC and
  the VC leg allow: a VC 0.14 V higher (x 0.58 V) read -4.6 dBm and 0.06 dB less NF, but leaves
  XMRC out of saturation at ff, 105 C, B = 0, and the VC leg in triode at 105 C, 1.62 V.
- The 10 pF decoupling moved from VDD to VC: VC comes from about 40 kOhm and M2's gate must be an AC
  ground at 2 GHz (8 ohm there); in a design-time AC run 1 nF gained only 0.02 dB of S21. No RF
  current returns through the core's VDD pin: Ld is off-core and the DAC and bit inverters are
  static.
- Power-down: the DAC's VC leg turns off with the other legs and its clamp XMCV takes VC to VSS; g1
  and nr are clamped; x and nm sit between off devices. No DC path: pd_ua 0.0005 uA at tt, 0.010 uA
  at ff (105 C), and the port_dc row holds (startup bench; see Figures from the benches).

Mirror ratio: N = 132 / 7 = 18.9 drawn; Ls's series loss (1.26 ohm) and RSTRAP degenerate M1 a
little, so the ratio is 18.8 at B = 0, 17.6 at the tt trim (B = 8) and 17.2 at B = 15. The DAC
sources IOUT(B) = (4 + B) x 2.5 x IREF: at tt, 27 C, 1.8 V the core takes 1.88 mA at B = 0,
5.29 mA at B = 8 and 8.15 mA at B = 15 (the architecture's budget: at most 8.5 mA at the top code).
Mref has 7 fingers (3 in the first cut): the mirror ratio's sigma over 30 mismatch samples falls
from 5.9% to 3.4% (design-time DC op at a fixed code, tt, seeds 1 to 30). More fingers cost DAC
current (IOUT is the core current over 17.6: 0.30 mA at the tt trim) and area.

## Output tap, stability loss and the DC-free RF_OUT

There is no series element between the tap and OUT: the tap node is OUT, and the core's OUT is the
macro's RF_OUT. res_high_po has a head resistance of about 345.8 ohm um / (w + 0.16) per device
(59 ohm at 5.73 um), so a few ohms in series towards OUT would need about 20 devices in parallel.
R2 = 101 ohm (one 5.73 um device) in series with C2 = 0.2 pF does the same job: at 10 GHz C2 is
80 ohm and the branch loads OUT resistively; at 2 GHz it is 400 ohm and costs about 0.1 dB. Rmu sets
the low end: the least mu lies at 0.1 GHz in every run listed on this page.

RF_OUT is DC-free (the second review of the plan, case 1): Rmu returns to VSS through Cmu = 10 pF
(160 ohm at 0.1 GHz, small against 1.3 kOhm), R2 through C2, and C1 blocks D. RF_OUT has no DC path
to any rail, in power-down too, so a mixer input biased at 0.9 V stays there. The start-up bench
reads this as port_dc_shift_mv (the project's row port_dc).

## Probe names

In a bench (`Xdut ... kolvar`): M1's gate is `xdut.xcore.g1`, not `g` (SPICE names are
case-insensitive and `G` is a port of kolvar_core, so an inner `g` would be the port itself); the
cascode node is `xdut.xcore.x`; Mref's gate is `xdut.xcore.nr`, its drain `xdut.xcore.nm`; the
cascode bias (M2's and XMRC's gate) is `xdut.xcore.vc`. D, S and G are nodes of kolvar:
`xdut.d`, `xdut.s`, `xdut.g`. Currents: `i(v.xdut.vcore)` (core), `i(v.xdut.viref)` (IREF).

## Sizing script and netlist

`python3 -m kolvar.sizing` (about 5 s) sweeps M1's width and Qin at 4.0 mA, tt, 27 C, with
gamma/alpha = 1.48 taken from the model's own drain noise at 2 GHz. The noise optimum lies at the
window's top (Qin = 1.0); the script keeps Qin = 0.95 and the narrowest width within 0.05 dB of its
optimum. The curve is flat: at Qin = 0.95 the expression's NF is 1.56 dB at 260 um, 1.53 dB at
308 um and 1.49 dB at 516 um (docs/sizing/sizing.csv). What the script derives, beside the netlist:

| value | derived | netlist |
|---|---|---|
| M1 width | 308 um | 264 um |
| Cex | 0.51 pF | 0.60 pF |
| Lg / Ls / Ld | 8.0 / 0.83 / 3.0 nH | 7.4 / 1.0 / 3.25 nH |
| C1 | 2.0 pF | 1.8 pF |
| bank unit | 0.18 pF | 0.165 pF |
| RGATE | 0.026 ohm | 0.025 ohm |

The netlist keeps the values of the full-circuit runs: the input resonance sits a little above
2.0 GHz so that S11 is alike at both band edges, and the output values were moved by the ss and ff
trims (Kolvar design failures, the band bank's ss die). The expression's NF at the kept point is
1.53 dB; the circuit reads more (2.37 dB worst in band, see below), since the expression leaves out
the cascode device, the output-side noise (Ld, bank switches, Rmu, R2) and the body-resistance noise.

## Figures from the benches (schematic, tt)

Run: `signoff sim signoff/kolvar.toml sp --corner tt --at temp=27 --at vdd=1.8 --samples 0`, and the
same with `iip3` and `startup` in place of `sp`, from the project root (the project's benches on the
schematic netlist, with the R17 estimates; not a sign-off run), after the reference mirror and DAC
of review R16 and R18. Each bench trims its own die first (Kolvar: the production trim).

| bench | figures at tt, 27 C, 1.8 V |
|---|---|
| trim | F = 2, B = 8; S21 peak at B = 8: 2.0136 GHz; S21(2.0 GHz) 11.126 dB (B = 7: 10.88 dB, B = 9: 11.34 dB) |
| sp | S21 least in band 10.763 dB (droop 0.363 dB); NF worst in band 2.704 dB (2.670 dB with RGATE at 1 mohm); S11 worst -14.46 dB; mu least 1.079 at 0.1 GHz; core current 5.293 mA |
| iip3 | IIP3 2.28 dBm, IM3 slope 2.99 dB/dB; input P1dB -6.47 dBm; largest device voltage at P1dB 2.51 V; gain 11.12 dB |
| startup | supply power 10.14 mW; start_ratio 1.000 at every event; pd_ua 0.0005 uA; port DC shift < 1 uV |

The same runs on the netlist before R16 and R18 (the first cut with the R17 estimates, commit
9f52982): F = 2, B = 6, core 4.924 mA, S21 least 10.780 dB, NF 2.611 dB, IIP3 3.19 dBm, input P1dB
-2.25 dBm. The lower cascode node (x 0.44 V against 0.88 V) costs compression and about 0.1 dB of NF
at equal S21 (Reference mirror).

## Figures at the corners (schematic)

Run: `signoff sim signoff/kolvar.toml sp --corner CORNER --at temp=-40,27,105 --at vdd=1.62,1.8,1.98
--samples 0 -j 2` for CORNER tt, ff and ss (the project's benches on the schematic netlist with the
R17 estimates; not a sign-off run): every point on its own trimmed die, codes frozen at 27 C, 1.8 V.

| corner | F, B | core current at -40 C (1.62 / 1.8 / 1.98 V) | at 27 C | at 105 C | S21 least | drift most | NF worst | S11 worst | mu least |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2, 8 | 4.206 / 4.362 / 4.501 mA (-3.6 / +3.2%) | 5.140 / 5.293 / 5.430 mA (-2.9 / +2.6%) | 6.140 / 6.292 / 6.428 mA (-2.4 / +2.2%) | 10.613 dB (-40 C, 1.62 V) | 0.152 dB | 3.28 dB (105 C, 1.62 V) | -13.93 dB | 1.076 |
| ff | 4, 3 | 3.071 / 3.188 / 3.292 mA (-3.7 / +3.3%) | 3.765 / 3.883 / 3.987 mA (-3.0 / +2.7%) | 4.508 / 4.629 / 4.734 mA (-2.6 / +2.3%) | 10.664 dB (-40 C, 1.62 V) | 0.290 dB | 3.11 dB (105 C, 1.62 V) | -12.66 dB | 1.088 |
| ss | fails trim | 5.583 / 5.786 / 5.969 mA (-3.5 / +3.2%) at B = 15 | 6.832 / 7.031 / 7.210 mA (-2.8 / +2.6%) at B = 15 | 8.176 / 8.371 / 8.547 mA (-2.3 / +2.1%) at B = 15 | no code reaches 11.0 dB: 10.24 dB at F = 0, B = 15 | | | | |

The ss die fails the trim at every point (TrimFailed: no bias code reaches 11.0 dB at 2.0 GHz, best
10.24 dB): it is scrapped, so the benches give no ss figures. Its row above comes from a design-time
DC op and AC run of the macro at F = 0, B = 15 (the ss sign-off header, 27 C trim point): S21(2.0 GHz)
there moves at most 0.17 dB over the nine points. The first cut's ss die (before R17) trimmed at
F = 1, B = 13; see Kolvar design failures and Open points.

Over the supply the core current now moves with IREF: the mirror ratio adds +-0.3 to 0.45% and the
DAC +-0.14%; IREF itself moves -3.1 / +2.7% at -40 C and -2.4 / +2.2% at 27 C (tt), so the
+-3% target holds at 27 C (tt; ff -3.05%) and 105 C but not at -40 C. Drift of S21(2.0 GHz) is
at most 0.15 dB at tt and 0.29 dB at ff (first cut: 0.61 dB at tt, -40 C, 1.62 V).

Mismatch: `signoff sim signoff/kolvar.toml sp --corner tt --at temp=27 --at vdd=1.8 --samples 30 -j 2`:
S21 least 10.643 dB (the s21_mismatch row), bias codes 7 to 9, core current sigma/mean 2.8%
(bias_mismatch; the first cut read 3.1%). Within one code the core current spreads 2.5 to 3.8%:
IREF's own mismatch (1.9% over seeds 1 to 30 in a design-time DC op run) and the mirror's (3.4%).

Inductors at +-5% (`signoff sim signoff/kolvar.toml sp --corner tt,ff --at temp=27 --at vdd=1.8
--samples 0 -j 2` with one inductor of spice/kolvar.spice changed at a time; design-time, not kept):

| inductor | tt: F, B, S21 least | ff: F, B, S21 least |
|---|---|---|
| Lg 7.03 nH | 3, 6, 10.605 dB | 4, 3, 10.910 dB |
| Lg 7.77 nH | 2, 8, 10.757 dB | 4, 3, 10.870 dB |
| Ls 0.95 nH | 2, 7, 10.700 dB | 4, 2, 10.578 dB |
| Ls 1.05 nH | 2, 9, 10.788 dB | 4, 3, 10.796 dB |
| Ld 3.0875 nH | 3, 8, 10.762 dB | 5, 3, 10.866 dB |
| Ld 3.4125 nH | 1, 8, 10.707 dB | 3, 3, 10.991 dB |

## Open points

- The ss die does not trim: at its band code (F = 0, the band bank's end code) it needs about
  11.7 mA for S21(2.0 GHz) = 11.0 dB at 27 C, 2.2 times the tt die's trimmed current (2.6 times in
  DAC steps, as IREF is 15% lower at ss), while the top code gives 7.0 mA at ss (8.15 mA at tt, the
  8.5 mA budget). No linear 4-bit DAC meets the budget, a mid-code tt die, 0.3 dB steps and an
  inner ss code together. Lg at 7.0 or 6.6 nH (design-time trims with a DAC of the same top-code
  current) moves tt to F = 3 and ss to F = 1 and adds about 0.5 dB at ss, still short (10.74 and
  10.78 dB at B = 15). Kolvar design failures has the numbers.
- The core current's supply sensitivity at -40 C (-3.6 / +3.2% at tt) is IREF's own (-3.1 /
  +2.7%, kolvar_bias); the core and the DAC add +-0.5%.
- NF worst is 3.28 dB at tt and 3.11 dB at ff (105 C, 1.62 V), over the 3.0 dB design target; the
  first cut with the R17 estimates read 3.31 dB at tt. The DAC does not move it.
- The wide-swing mirror holds x at 0.32 to 0.64 V; M1 compresses sooner (input P1dB -6.5 dBm at tt
  against -2.25 dBm before). No row bounds P1dB; IIP3 keeps +2.3 dBm.
- S22 is poor (-2 to -7 dB at 2 GHz in design-time runs of the top level); the specification sets
  no output-match row.
- NF is worst at the band's upper edge: 2.70 dB at tt, 27 C, 1.8 V, above the 2.0 dB typical
  target of the architecture (Design budgets, Noise).
- MIM models carry no series resistance or bottom-plate capacitance: Cblk's and Cex's bottom plates
  will add capacitance at G and g1 after extraction.
- The wire loads are a first estimate, to be replaced by the drawn core's extraction.
