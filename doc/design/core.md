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
| spice/kolvar.spice | `kolvar`: the macro's top level, with the off-core inductors as parameters (lg, ls, ld): Lg (RF_IN to gx), RGATE (gx to G), RSTRAP (S to Ls), Ls, Ld, the 0 V monitors VCORE (core supply current through Ld) and VIREF (IREF), Xcore, Xbias |
| layout/kolvar_core.tcl | the drawn core: its four blocks (layout/kolvar_pair.tcl, kolvar_dac.tcl, kolvar_band.tcl, kolvar_out.tcl) placed and wired (see Layout) |
| kolvar/sizing.py | the sizing script (`make sizing`); writes doc/sizing/sizing.csv and doc/sizing/sizing.png |

## Sizes and why

MIM capacitors are units of at most 30 x 30 um (the kit's cap_mim_m3_1 generator); larger ones are
m units. Every contacted diffusion carries ad, as, pd and ps, so drain capacitance is real.

| item | value | why |
|---|---|---|
| M1 | nfet_01v8, 264 um = 132 fingers x 2.0 um, L = 0.15 | width on the flat part of the sizing sweep (see Sizing script and netlist); fingers of 2 um contacted at both ends keep the gate resistance low (the design review of the plan, R15) |
| M2 | nfet_01v8, 264 um = 132 x 2.0 um, gate on VC | drawn as one pair with M1 (shared diffusion x); its gm near M1's keeps the Miller gain of M1's Cgd near 1; its gate on VC (not VDD) holds x = VC - Vgs(M2) still when the supply moves (see Reference mirror) |
| Mref | nfet_01v8, 14 um = 7 x 2.0 um | M1's finger width and L; N = 132 / 7 = 18.9 drawn (17.6 at the tt trim); 7 fingers rather than 3 for matching (see Reference mirror) |
| XMRC | nfet_01v8, 14 um = 7 x 2.0 um, gate on VC | replica of M2 with Mref's finger count, drawn as one pair with Mref (shared diffusion nm): holds Mref's drain at M1's drain voltage (review R16) |
| Cex | 0.47 pF MIM, 15.18 x 15.18 um | sets Ct = Cgs + Cex + the drawn core's wiring at g1 near 0.81 pF, so Qin = 1 / (2 w Ct Rs) stays near 0.98, where the noise optimum lies inside the window 0.8 to 1.0 (the architecture, Design budgets); the extraction adds about 0.13 pF at g1 (58 fF of it to S), which Cex gives back (0.60 pF in the first cut, 0.52 pF on the R17 estimate; see Input network after R17 and the extraction) |
| Cblk | 5.0 pF MIM, 3 units of 28.72 um | DC block at G: 16 ohm at 2 GHz, absorbed by Lg |
| Rbig | res_high_po_0p35, l = 100: 100 kOhm | bias feed from Mref to M1's gate; at least 50 kOhm (the design review, R12) |
| Lg | 7.8 nH, Q = 10 | with Ls, resonates the input loop inside the band, near 2.00 GHz at tt (2.01 at the high MIM corner, 2.05 at the low one; about 0.03 GHz higher on the shielded extraction): Zin's reactance stays within about -25 to +15 ohm over the band at every corner, so S11 holds -10 dB untrimmed on both extractions (review R25, R27; see Input network centred). 6.6 nH put the resonance at 2.15 GHz, above the band, for the slow die's gain (see Input network) |
| Ls | 1.1 nH, Q = 10 | Re(Zin) = gm Ls / Ct plus the loss of Lg and Ls: 46 to 53 ohm at the trimmed codes, near the source's 50 ohm; the slow die's gain for it comes from IREF = 42.5 uA (review R27; 1.0 nH and 37 to 42 ohm before) |
| Ld | 2.74 nH at the macro's D pad, Q = 10, with D's route in the macro (0.25 nH, 0.53 ohm, 87 fF; Kolvar macro: design) | with the bank, a tank above the band: the input network's slope pulls the S21 peak below the tank; 2.99 nH in all (3.10 nH on the core's pin before the macro was drawn, 3.25 before the input was centred) keeps the kept band codes inner ones (F = 3 at tt, 1 at ss, 4 at ff) and every inductor case trimmed (R19; the trials are beside Ld in spice/kolvar.spice) |
| RGATE | 0.56 ohm, top level, gx to G | what the kit's MOS cards and a C-only extraction leave out (R15, R17), as drawn (R26): from Cex's plate to M1's channel 4.24 ohm (poly 0.41, the 132 gate contacts 1.22, the bars 0.07, the g1 strap fed from the west hub 1.67, the hub's vias 0.88), bypassed by Cex and so scaled by (Cgs/Ct)^2 = 0.061 at G (0.26 ohm), plus the G strap to Cblk's bottom plate and its vias (0.30 ohm, in series with Lg whole); the calculation sits beside RGATE (0.39 ohm before: the contacts and the hub were left out and the strap taken as fed from its middle) |
| RVC | 2.7 ohm, the parameter rvc of the top level | VC's wiring from its decoupling to M2's gates (R26), which the C-only extraction drops: 2.20 ohm from XCDECA's plates to M2's channel (straps, contacts, poly), 0.5 ohm for the two decoupling parts' routes and VSS returns in parallel; every bench puts it in the core's netlist between vc and M2's gates (kolvar.ngspice.split_vc); the calculation sits in the top level. Before R26, VC reached its 10 pF through about 40 ohm |
| RSTRAP | 0.30 ohm, top level, S to Ls | M1's source strap (R17): a metal3 bus of 4 squares (0.19 ohm), the vias and metal1 of the 67 source stripes in parallel (0.05 ohm), the via3 to the pin (0.06 ohm); the drawn pair's own grid solve of its S strap gives 0.20 ohm (helper's estimate, not extracted) |
| C1 | 1.8 pF MIM, 29.85 um | the tap from D to OUT: sets the load the tank sees, for a loaded Q near 1.5 (the architecture, Design budgets, Gain); blocks DC from D |
| C2 + R2 | 0.20 pF MIM + res_high_po_5p73 l = 0.51 (102 ohm), OUT to VSS | the high-frequency stability loss (see Output tap); l = 0.51 since the generator draws l = 0.5 0.01 um under its poly rule |
| Rmu + Cmu | res_high_po_1p41 l = 3.5 (1.09 kOhm) + 10 pF MIM (6 units), OUT to VSS | the low-frequency stability loss: mu >= 1.08 at the high-resistance corner (R20); Cmu keeps OUT DC-free |
| band bank | 1, 2, 4 units of 0.165 pF MIM (8.93 um); nfet switches 24 / 48 / 96 um; hold res_high_po_0p35 l = 50 (51 kOhm) from each switch drain to the bit's inverse | the unit sets the S21-peak steps and a range wide enough for the ss and ff dies to trim to inner codes; the hold resistors return to the inverted bit, so no state has a DC path (the design review, R7); unit switch Ron about 33 ohm, a unit branch Q near 15 at 2 GHz |
| bank inverters | pfet 0.84 / 0.5, nfet 0.42 / 0.5 | L = 0.5 for low leakage in power-down at ff, 105 C |
| PD clamps | nfet 1 / 0.15 from g1 and from Mref's gate to VSS; VC's clamp is in the DAC | power-down; small (under 2 fF at g1); M1, M2, Mref and XMRC are all off |
| decoupling | 9.6 pF MIM, VC to VSS (top plates on VC), in two parts: XCDECA 4.6 pF (3 units of 25.24 x 30 um) beside M2, XCDECB 5.0 pF (3 units of 28.72 um) in kolvar_out | keeps M2's gate an AC ground: 8 ohm at 2 GHz against VC's 40 kOhm source; moved from VDD, which carries no RF current in the core (see Reference mirror); split so that it sits a few ohm from M2's fingers (review R26, see Layout) |
| wires | none | the wire-load estimate (kolvar_wires) left the top level once the core was drawn: the benches simulate the extraction |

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
- Over 1.62 to 1.98 V the mirror ratio moves +-0.3 to 0.45% (design-time DC op of the first
  re-centring); the rest of the core current's supply sensitivity is IREF's own (kolvar_bias). See
  Figures on the extracted core for the core current at each point.
- x is held low by the topology: it must stay under Vgs(Mref) - Vdsat(XMRC), and VC under the VC
  leg's compliance at 1.62 V. M1 at lower Vds has a little less gm at a given current, and
  compresses sooner: at tt the input P1dB went from -2.25 dBm (first cut with the R17 estimates) to
  -6.5 dBm and IIP3 from +3.2 to +2.3 dBm in the first re-centring (-5.4 dBm and +3.4 dBm now, on
  the schematic core). VC sits as high as XMRC and
  the VC leg allow: a VC 0.14 V higher (x 0.58 V) read -4.6 dBm and 0.06 dB less NF, but leaves
  XMRC out of saturation at ff, 105 C, B = 0, and the VC leg in triode at 105 C, 1.62 V.
- The 10 pF decoupling (9.6 pF since review R26, in two parts: see Layout) moved from VDD to VC: VC comes from about 40 kOhm and M2's gate must be an AC
  ground at 2 GHz (8 ohm there); in a design-time AC run 1 nF gained only 0.02 dB of S21. No RF
  current returns through the core's VDD pin: Ld is off-core and the DAC and bit inverters are
  static.
- Power-down: the DAC's VC leg turns off with the other legs and its clamp XMCV takes VC to VSS; g1
  and nr are clamped; x and nm sit between off devices, held only by their leakage. No DC path: the
  settled supply current (pd_ua, the operating point with PD = 1 at the trimmed codes) is
  0.00075 uA at tt, 0.00060 uA at ss and 0.0151 uA at ff, 105 C (startup bench, extracted leaves,
  `signoff sim signoff/kolvar.toml startup --corner tt,ss,ff --samples 0`, 2026-12-25), and the
  port_dc row holds (startup bench, `make signoff` of 2026-12-24).

Mirror ratio: N = 132 / 7 = 18.9 drawn; Ls's series loss (1.26 ohm) and RSTRAP degenerate M1 a
little, so the ratio falls a little with the code (17.6 at B = 8 in the first re-centring). The
DAC sources IOUT(B) = (2 + B) x IREF with IREF = 42.5 uA (Kolvar bias and bias DAC: design; 25 uA
before the input was centred, review R27): the tt die trims at B = 4 with 4.50 mA of core current
(extracted core, 27 C, 1.8 V). Mref has 7 fingers
(3 in the first cut): the mirror ratio's sigma over 30 mismatch samples falls from 5.9% to 3.4%
(design-time DC op at a fixed code, tt, seeds 1 to 30). More fingers cost DAC current (IOUT is the
core current over about 18) and area.

## Output tap, stability loss and the DC-free RF_OUT

There is no series element between the tap and OUT: the tap node is OUT, and the core's OUT is the
macro's RF_OUT. res_high_po has a head resistance of about 345.8 ohm um / (w + 0.16) per device
(59 ohm at 5.73 um), so a few ohms in series towards OUT would need about 20 devices in parallel.
R2 = 101 ohm (one 5.73 um device) in series with C2 = 0.2 pF does the same job: at 10 GHz C2 is
80 ohm and the branch loads OUT resistively; at 2 GHz it is 400 ohm and costs about 0.1 dB. Rmu sets
the low end: the least mu lies at 0.1 GHz in every run listed on this page.

RF_OUT is DC-free (the second review of the plan, case 1): Rmu returns to VSS through Cmu = 10 pF
(160 ohm at 0.1 GHz, small against Rmu's 1.09 kOhm), R2 through C2, and C1 blocks D. RF_OUT has no DC path
to any rail, in power-down too, so a mixer input biased at 0.9 V stays there. The start-up bench
reads this as port_dc_shift_mv (the project's row port_dc).

## Probe names

In a bench (`Xdut ... kolvar`; the core sits in the macro as `xdut.xmacro.xcore`): M1's gate is
`xdut.xmacro.xcore.g1`, not `g` (SPICE names are case-insensitive and `G` is a port of kolvar_core,
so an inner `g` would be the port itself); the cascode node is `xdut.xmacro.xcore.x`; Mref's gate
is `xdut.xmacro.xcore.nr`, its drain `xdut.xmacro.xcore.nm`; the cascode bias (M2's and XMRC's
gate) is `xdut.xmacro.xcore.vc`. D, S and G are the macro's pads, nodes of kolvar: `xdut.d`,
`xdut.s`, `xdut.g`; the macro's RF_OUT pad, behind RF_OUT's route, is `xdut.ro`. Currents:
`i(v.xdut.vcore)` (core), `i(v.xdut.xmacro.viref)` (IREF, the monitor in the bench's own copy of
kolvar_macro).

## Sizing script and netlist

`python3 -m kolvar.sizing` (about 5 s) sweeps M1's width and Qin at 4.0 mA, tt, 27 C, with
gamma/alpha = 1.48 taken from the model's own drain noise at 2 GHz. The noise optimum lies at the
window's top (Qin = 1.0); the script keeps Qin = 0.95 and the narrowest width within 0.05 dB of its
optimum. The curve is flat: at Qin = 0.95 the expression's NF is 1.56 dB at 260 um, 1.53 dB at
308 um and 1.49 dB at 516 um (doc/sizing/sizing.csv). What the script derives, beside the netlist:

| value | derived | netlist |
|---|---|---|
| M1 width | 308 um | 264 um |
| Cex | 0.51 pF | 0.47 pF (with the drawn core's 0.13 pF of wiring at g1) |
| Lg / Ls / Ld | 8.0 / 0.83 / 3.0 nH | 6.6 / 1.0 / 3.25 nH |
| C1 | 2.0 pF | 1.8 pF |
| bank unit | 0.18 pF | 0.165 pF |
| RGATE (poly only) | 0.026 ohm | 0.025 ohm of the top level's 0.39 ohm, which adds the straps (R17) |

The netlist keeps the values of the full-circuit runs: the input resonance sits above the band so
that the high-capacitance corner keeps its trim (see Input network after R17 and the extraction),
and the output values were moved by the ss and ff trims (Kolvar design failures, the band bank's ss
die). The expression's NF at the kept point is 1.53 dB; the circuit reads more (2.33 dB worst in
band at tt, extracted core), since the expression leaves out
the cascode device, the output-side noise (Ld, bank switches, Rmu, R2) and the body-resistance noise.

## Input network after R17 and the extraction

The input network is not trimmed. With the R17 parasitic estimate (g1's wiring and the g1-x Miller
term, about 0.08 pF more Ct) the ss die lost its trim: no bias code reached 11.0 dB. A split of the
ss corner (design-time trims with scratch corners, not committed: the ss devices alone kept B = 6
against tt's 5; the high resistors and capacitors alone kept B = 12) put the cause in the passive
corner. The high MIM corner lowers the untrimmed input resonance below the band. The band rule
(peak closest to 2.0 GHz) then picks a higher tank, and the stagger costs 0.7 to 1 dB, where S21
per bias code is already flat. Two changes mend it:

- Cex gives back what the wiring adds, so that Ct and Qin stay where the sizing put them (the
  technique's purpose): 0.52 pF on the estimate, 0.47 pF on the extraction, which adds about
  0.13 pF at g1 (58 fF of it between g1 and S, over Cex's plates and under the g1 straps; the
  pair's helper noted that Magic may count the plate-to-plate coupling of a MIM on top of the
  kit's MIM model; the rows are taken on the extraction as it is).
- Lg 7.4 -> 6.6 nH: the input resonance sits at 2.15 GHz at tt (Zin's reactance crosses zero
  there; sp at tt, 27 C, 1.8 V, schematic) and near 2.1 GHz at the high MIM corner.

The price is S11 at the band's low edge, where the input is below resonance: -8.64 dB at worst (ff,
extracted), short of the -10 dB target and stretch row; the row's -8 dB holds. The three attempts to
bring Re(Zin) nearer 50 ohm with a larger Ls each left the ss die no code (Kolvar design failures).

## Input network centred (review R27)

The slow die first got gain headroom from the power budget: IREF 25 -> 42.5 uA (Kolvar bias and bias
DAC: design, IREF 42.5 uA). Then the input resonance moved into the band with Re(Zin) near 50 ohm:
Lg 6.6 -> 7.8 nH, Ls 1.0 -> 1.1 nH, Cex kept at 0.47 pF, and Ld 3.25 -> 3.10 nH so that the
kept band codes stay inner ones. Zin at 27 C, 1.8 V at the trimmed codes (`make signoff`, sp run
folders; Zin from S11):

| corner | resonance, sign-off's extraction | resonance, shielded | Zin at 1.83 / 2.00 / 2.17 GHz (sign-off's) | S11 worst, 9 points (sign-off's / shielded) |
|---|---|---|---|---|
| tt | 2.00 GHz | 2.03 GHz | 47.8-17.8j / 48.1-0.8j / 48.5+14.5j ohm | -14.74 / -13.71 dB |
| ss | 2.01 GHz | 2.00 GHz | 52.9-17.5j / 52.9-1.4j / 52.8+13.3j ohm | -14.66 / -15.31 dB |
| ff | 2.05 GHz | 2.07 GHz | 46.3-22.9j / 46.8-5.3j / 47.3+10.6j ohm | -12.47 / -11.65 dB |

S11 holds -10 dB at every point of every corner on both extractions (the stretch row s11_stretch
and the shielded configuration's s11_stretch_shielded are met). The price is the NF at the upper
band edge: the front end's gain falls above the resonance while the device's noise rises, and Lg's
loss (9.8 ohm at Q = 10) grows with Lg: NF 2.58 dB at tt, 27 C, 1.8 V (2.33 dB with the input at
2.15 GHz). The design-time attempts and what they gave are in Kolvar design failures (core input
centred).

## Ground return and the slow die's headroom (reviews R31, R34)

**The ground return.** Whatever joins the macro's VSS to the ground of the 50 ohm ports (an on-chip
ground path, a package downbond) is common to the input's return (Ls, beside S) and the output's
(the band bank, C2 and R2, Rmu and Cmu, the routes' C): it adds to Ls in the input loop (0.1 nH is
+11% of Ls) and couples the two ports. The top level carries it as the parameter lgnd (Lgnd with
Rgnd for Q = 10 at 2 GHz, 0 by default) between the macro's VSS (node vsm) and the VSS of the
subcircuit, where the benches put both ports' and the supply's reference. What the macro holds:
0.1 nH of ground return, and Ls at -10% and +10% of its design value (the returns bench, every
corner's nominal die, each case trimmed on its own at 27 C, 1.8 V and measured at -40 C, 1.62 V;
rows returns_s21, returns_s11, returns_mu and the kept codes' rows in signoff/kolvar.toml).

**Why the slow die had no headroom.** The stage's transconductance is bounded: with Re(Zin) =
gm Ls / Ct, Id = gm Vs / (j w Ct (Rs + gm Ls / Ct)), which tends to Vs / (j w Ls) as gm grows. At
ss, with its high MIM corner and its low gm per current, S21 had flattened near the top codes
(0.07 dB a code at B = 15, 11.35 dB there), so the DAC's range was not the limit: a ground return
in series with Ls lowered the bound, and the ss die with Ls +10% reached 10.97 dB at B = 15 and
failed its trim. Ls went from 1.1 to 0.95 nH (Kolvar design failures, ground return): the nominal
ss die keeps B = 9, every case trims with a code each way, and Re(Zin) falls to 41 to 46 ohm.

**Band centring (R34).** The trim keeps the band code at B = 8, and the S21 peak moves with the bias
code (the input loop's Q falls as gm, so Re(Zin), rises): the tt die, which keeps B = 4, ends
12 MHz under its B = 8 peak, the ss die (B = 9) 4 MHz over it, the ff die (B = 2) 16 MHz under.
With the output lanes redrawn (R32: D's route 0.120 nH, 120.4 fF) Ld was chosen at 2.80 nH so that
every corner's nominal die keeps its final peak within half a band step of 2.0 GHz (row
band_centred); the trials are beside Ld in the top level. The window is narrow (about 0.01 nH):
the tt and ss dies pull opposite ways.

Runs (2026-12-25, sign-off's extraction of both leaves, the macro's routes as redrawn; `signoff sim
signoff/kolvar.toml sp --corner tt,ss,ff --at temp=-40,27,105 --at vdd=1.62,1.8,1.98 --samples 0`
and `signoff sim signoff/kolvar.toml returns --corner tt,ss,ff --at temp=-40 --at vdd=1.62
--samples 0`):

| corner | nominal F, B | final peak (half step) | S21 least, 9 points | S11 worst | returns: F, B over the cases | returns: S21 least | returns: S11 worst | returns: mu least |
|---|---|---|---|---|---|---|---|---|
| tt | 3, 4 | 1.977 GHz (25.5 MHz) | 10.48 dB | -13.11 dB | 3 to 4, 4 to 5 | 10.49 dB | -11.96 dB | 1.097 |
| ss | 1, 9 | 2.015 GHz (20.3 MHz) | 10.48 dB | -13.22 dB | 1 to 2, 8 to 11 | 10.70 dB | -11.86 dB | 1.087 |
| ff | 4, 2 | 2.001 GHz (25.2 MHz) | 10.59 dB | -12.69 dB | 4 to 5, 2 | 10.29 dB | -11.81 dB | 1.112 |

Input resonance at 27 C, 1.8 V (Zin's reactance through zero): 1.97 GHz (tt), 1.95 (ss), 2.02 (ff).
The price: the tt die trims one code lower (4.54 mA against 5.19 mA) and its NF is 2.63 dB at 27 C,
1.8 V (2.55 dB before); the figures of the sign-off run are in the README.

## Layout

`make layout` runs layout/kolvar_core.tcl in Magic (batch, about 4 s) and writes every cell and
kolvar_core.gds into build/layout (never committed). Four blocks, each a script of its own that
places the kit's generators and wires them rectangle by rectangle, and the core's script that
places the blocks and draws the wires between their terminals and the pins on the edges:

| block | holds | size (um) |
|---|---|---|
| kolvar_pair | M1 and M2 as one pair in one guard ring (M2 one finger pitch east, so each of its sources sits on an M1 drain: x is 66 short metal2 stubs); poly bars along both contact rows of M1 and of M2 (every finger fed from both ends, R15); Mref and XMRC beside M1's and M2's east end fingers, same rows and orientation, with two dummy fingers at both ends of both rows (R28); Cex at the west, its top plate at M1's gate hub; Cblk along the south edge, its bottom plate (G) to the west edge; Rbig one 106 um bar; the two PD clamps; XCDECA, VC's decoupling, in a row north of M2 on VC's band (R26) | 107.0 x 85.3 |
| kolvar_dac | the 19 units in a 5 x 5 array inside a ring of dummy units: the diode in the centre slot, each group's legs in point-symmetric pairs about it, bit 0's leg and the VC leg in the two slots beside it, six inner dummies (R28; Kolvar bias and bias DAC: design, the array as drawn); the logic row (L = 0.5) north of it, away from IOUT; the VC generator | 88.8 x 79.3 |
| kolvar_band | the three bits' MIM units side by side over their switches (short, wide switch drains), the hold resistors under the unit row, the bit inverters | 97.3 x 23.2 |
| kolvar_out | C1 next to the D terminal; C2 over R2 and Rmu; XCDECB (the rest of VC's decoupling, one column of 3 units, at the west next to the gap) and Cmu (2 x 3) on one VSS plane | 100.3 x 128.3 |

The core is 222.3 x 163.5 um (36,346 um2; 248.7 x 163.0 um, 40,541 um2, before reviews R26 and R28):
kolvar_pair at the origin (G on the west edge, S on the south edge), kolvar_out east of it (OUT on
the east edge), kolvar_band over kolvar_out and the DAC over kolvar_pair. A 15 um gap between
kolvar_pair and kolvar_out carries the risers (nr and PD on metal3, VSS on metal2 + metal3) and the
D bus (metal4, 7.5 um wide) from M2's drains to C1, the band bank and the D pin on the north edge;
D leaves the pair on M2's north side, away from M1's gate bars. VC crosses the gap on metal4 below
the D bus's south end, from the pair to XCDECB. The logic pins and VDD are on the north edge. Every
crossing changes layer. MIM bottom plates: Cblk's on G, Cex's on S, C1's on D, the bank units' on
their switch drains, Cmu's and the decoupling's on VSS (R17). The picture (doc/kolvar_core_layout.png, `make layout-png`):

![kolvar_core layout](../kolvar_core_layout.png)

`signoff run signoff/kolvar_core.toml` (2026-12-24, before reviews R26 and R28; the run after them
is in VC's decoupling beside M2 and the mirror's dummies, below): DRC clean (Magic's full rules and the kit's
KLayout deck), LVS matched, extracted (capacitance only: 3.1 pF of wiring in all, most of it across
the MIMs' plates), and the core's own row met at every corner (S21(2.0 GHz) 12.91 dB at tt, 12.82 dB
at ss, 13.03 dB at ff, at F = 3, B = 15 with an ideal 25 uA reference; make signoff of 2026-12-24). Extracted capacitance on the RF nets (fF, from its
netlist): G-g1 226 (across Cblk), g1-S 58, g1-VSS 47, g1-x 18; x-D 53, x-S 53; D-OUT 79 (across C1),
D-VSS 60; S-VSS 36; G-VSS 42; OUT-VSS 16.

### VC's decoupling beside M2 and the mirror's dummies (reviews R26, R28)

VC, M2's and XMRC's gate, used to leave the pair on a 78 um x 0.6 um metal3 riser and cross 130 um
of 1 um metal1 under the D bus to its 10 pF in kolvar_out, through single cuts (about 40 ohm that the
capacitance-only extraction drops), and M2's gate straps were fed from one end. Now:

- XCDECA (4.6 pF, 3 units of 25.24 x 30 um) is a row north of M2 in kolvar_pair, its bottom plates
  on VSS. A VC band (metal3 + metal4, 1.2 um, 0.9 um clear of D's metal3 band over M2's drains) lies
  over M2's outer gate strap (metal2 widened to 1.9 um) with via1, via2 and via3 arrays (204, 312
  and 312 cuts) along 62.6 of M2's 63 um, and the MIM's top plates come down into it: the outer
  strap is fed along the whole row. The inner strap (metal1 between the rows, which x's stubs cross)
  is now joined to the outer one at both ends (a metal1 link at M2's east end). The DAC's VC
  terminal drops straight into the west unit's top plate.
- XCDECB (5.0 pF, 3 units of 28.72 um, one column) sits at kolvar_out's west edge, its bottom plates
  on the VSS plane at the VSS pin; it joins the VC band at M2's east end through 9.1 um of metal4
  across the gap, under the D bus's south end. Cmu moved east of it; kolvar_out is 28 um narrower.
- D: a metal3 band over M2's drain strap, a metal3 + metal4 riser over M2's last drains and a run to
  the pair's east edge between the VC band and XCDECA's VSS plate, then the D bus. D lies over VC in
  one place only, the riser's 2.3 um crossing of the 0.74 um metal2 strap; nowhere under or over g1.
- XCDECA's VSS return: its bottom plates, a metal3 + metal4 plate east of the row, metal4 across the
  gap onto the VSS riser (now metal2 + metal3, 2.7 um wide, 1272 via2 cuts) down to the VSS pin.
- The mirror (R28): two dummy fingers (2 x 2.0 / 0.15, gate, source, drain and body on VSS: one
  metal1 plate over each, joined to the guard ring's strap) at both ends of Mref's row and of
  XMRC's row, 0.27 um of field from the mirror's end diffusions, so that no mirror finger faces the
  ring. LVS drops them (shorted devices); the schematic does not list them. nr now reaches Mref's
  gate from XMRC's drains on metal3 through MCR's drain column (the old column at the mirror's east
  end would have crossed the east dummies' gate pads). Mref and XMRC keep 7 fingers each.
- Cex: `set cex` in layout/kolvar_pair.tcl (with XCEX's w = l in the schematic) builds DRC and LVS
  clean from 11.0 to 17.2 um: both ends were built and signed off (`make layout && signoff run
  signoff/kolvar_core.toml`); the g1 column's link now reaches the top plate whatever the side.

Resistance from the decoupling to M2's channel, as drawn (the kit's Magic extraction figures: poly
48.2 ohm/sq, licon on poly 152 ohm, mcon 9.3 ohm, via1 4.5 ohm, via2 and via3 3.41 ohm a cut; metal1
and metal2 0.125, metal3 and metal4 0.047 ohm/sq; cuts counted in the GDS of `make layout`):

- fingers, contacted at both ends: 48.2 x 2.0 / (12 x 132 x 0.15) = 0.41 ohm
- gate contacts, one a finger (66 a row): (152 + 9.3) / 132 = 1.22 ohm; poly bars (0.48 um at
  0.33 um, 70 ohm, from both neighbours) to the uncontacted finger ends: 132 x 35 / 264^2 = 0.07 ohm
- outer strap, fed from above along the row: 4.5 / 204 + 3.41 / 312 + 3.41 / 312 = 0.04 ohm
- inner strap: metal1 0.6 um x 65.7 um = 13.7 ohm, fed at the west (metal2 link 0.46 ohm and two
  via1 cuts, 2.25 ohm) and at the east (metal1 link 0.27 x 3.21 um, 1.49 ohm): its row's half of the
  current sees about 2.2 ohm more, about 0.5 ohm on the whole gate
- together (a resistor network of the straps, 132 contacts, the bars and 8 segments a finger, with
  the gate capacitance as uniform sinks): 2.20 ohm; 1.69 ohm of it with ideal straps
- XCDECB's part adds its route, about 1.0 ohm (column bar 0.3, gap 0.08, pair's east band 0.23,
  metal2 strap under D's riser 0.4); XCDECA's VSS return about 1.0 ohm (plate 0.06, via3 180 cuts
  0.02, riser 0.0342 ohm/sq x 73 / 2.7 um = 0.92); XCDECB's about 0.1 ohm. The two parts in
  parallel at 2 GHz: about 0.5 ohm. RVC about 2.7 ohm, against about 40 ohm before.

Run: `make layout && signoff run signoff/kolvar_core.toml` (2026-12-24, side of Cex 15.18 um):
SIGNOFF PASS (DRC clean in Magic's full rules and the kit's KLayout deck, LVS matched with the four
dummies dropped, extracted; s21_top 12.89 dB at tt, 12.81 dB at ss, 13.01 dB at ff, against 12.91,
12.82 and 13.03 dB before). Extracted wiring, fF (same run; before
R26 and R28 in brackets): vc-VSS 505 (532), D-vc 30 (28), D-VSS 55 (60), g1-vc 6 (6), S-g1 56 (56),
vc-x 19 (18), OUT-vc 0 (5), D-nr 0 (1); whole core 3076 (3112). The sp bench on the extracted core,
`signoff sim signoff/kolvar.toml sp --corner tt --at temp=27 --at vdd=1.8 --samples 0` and the same
at ff, -40 C, 1.62 V (before in brackets: the same commands on the unchanged layout):

| point | s21_min_db | s11_max_db | nf_max_db | mu_min | core_ma | F, B |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 10.826 (10.838) | -10.102 (-10.101) | 2.329 (2.329) | 1.095 (1.095) | 4.038 (4.038) | 3, 7 (3, 7) |
| ff, -40 C, 1.62 V | 10.664 (10.682) | -8.574 (-8.571) | 1.805 (1.805) | 1.112 (1.112) | 2.683 (2.683) | 4, 4 (4, 4) |

The extraction carries no wire resistance, so these runs show only the moved capacitance; the
resistance left is RVC's estimate above (top level). The picture above is from `make layout-png` of
this layout.

## Figures on the extracted core

Run: the CI run of commit 5ce2b86 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25; its
`make signoff`), after the issue on integration margins (reviews R31 to R34: Ls 0.95 nH, Ld
2.80 nH, the output lanes redrawn with their K): the sp bench at each corner's nine supply and
temperature points, every point on its own trimmed die (codes frozen at 27 C, 1.8 V), kolvar_bias
as Magic extracted it, the straps' resistance and the macro's routes as the top level's estimates
(RGATE, RSTRAP, RVC, the routes). The core as the sign-off's extraction gives it
(signoff/kolvar.toml), then as the project's shielded extraction gives it
(signoff/kolvar_shielded.toml, review R25). Ranges over the nine points; each run's figures are in
its command.log under build/signoff/kolvar/spec/sp/ and build/signoff/kolvar_shielded/spec/sp/.

| corner | extraction | F, B | core current | S21 least in band | droop | drift | NF worst in band | S11 worst | mu least | S22 worst |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sign-off's | 3, 4 | 3.60 to 5.52 mA | 10.48 to 10.86 dB | 0.43 to 0.50 dB | <= 0.21 dB | 2.11 to 3.21 dB | -13.11 dB | 1.092 | -4.15 dB |
| tt | shielded | 3, 4 | 3.60 to 5.52 mA | 10.68 to 11.00 dB | 0.40 to 0.45 dB | <= 0.21 dB | 2.04 to 3.12 dB | -13.93 dB | 1.091 | -4.01 dB |
| ss | sign-off's | 1, 9 | 5.43 to 8.37 mA | 10.48 to 10.92 dB | 0.30 to 0.35 dB | <= 0.27 dB | 2.13 to 3.28 dB | -13.22 dB | 1.082 | -2.99 dB |
| ss | shielded | 2, 7 | 4.50 to 6.91 mA | 10.38 to 10.94 dB | 0.34 to 0.42 dB | <= 0.26 dB | 2.19 to 3.35 dB | -12.96 dB | 1.082 | -3.66 dB |
| ff | sign-off's | 4, 2 | 3.02 to 4.66 mA | 10.59 to 11.02 dB | 0.46 to 0.54 dB | <= 0.30 dB | 1.94 to 2.98 dB | -12.69 dB | 1.105 | -4.42 dB |
| ff | shielded | 5, 2 | 3.02 to 4.66 mA | 10.81 to 11.29 dB | 0.54 to 0.62 dB | <= 0.29 dB | 1.89 to 2.91 dB | -11.91 dB | 1.105 | -5.06 dB |

Core current over 1.62 / 1.8 / 1.98 V: tt at 27 C -3.1 / +2.7% (4.538 mA at 1.8 V), at -40 C
-3.8 / +3.3%; ss at -40 C -3.7 / +3.3%; ff -3.9 / +3.4% at -40 C. IREF moves about that much
itself (Kolvar bias and bias DAC: design). At tt, 27 C, 1.8 V (sign-off's extraction): S21 least
10.70 dB, NF 2.63 dB (2.58 dB with RGATE at 1 mohm), S11 -13.71 dB, final S21 peak 1.977 GHz.
The final peaks of the nominal dies: 1.977 / 2.015 / 2.001 GHz at tt / ss / ff on the sign-off's
extraction, 2.001 / 1.980 / 1.984 GHz on the shielded one, none reported.
Before the issue on integration margins (`make signoff` of 2026-12-25: Ls 1.1 nH, Ld 2.74 nH, the
first routes): tt F = 3, B = 5 (5.19 mA), NF 2.55 dB, S21 least 10.31 dB (ff, -40 C, 1.62 V), S11
-12.92 dB; ss F = 1, B = 12, a reported die.

## Inductor tolerance (review R19)

Run: `signoff sim signoff/kolvar.toml inductors --corner tt,ss --at temp=-40 --at vdd=1.62
--samples 0 -j 2 --out build/signoff/kolvar.sim.inductors` (extracted core and bias; `make
datasheet` ran it in the clone of the CI run of commit 5ce2b86, 2026-12-25): each of Lg, Ls and Ld
at -5% and +5% of its design value (7.8, 0.95, 2.80 nH, read from the top level; D's route in the
macro stays as it is), every case trimmed on its own at 27 C, 1.8 V and measured at -40 C,
1.62 V. The ground return and Ls at +-10% are the returns bench's (Ground return, above).

| case | tt: F, B | tt: S21 least | tt: S11 worst | ss: F, B | ss: S21 least | ss: S11 worst |
|---|---|---|---|---|---|---|
| Lg -5% | 3, 4 | 10.62 dB | -13.31 dB | 2, 8 | 10.84 dB | -15.10 dB |
| Lg +5% | 2, 5 | 10.70 dB | -12.34 dB | 1, 10 | 10.89 dB | -12.21 dB |
| Ls -5% | 3, 4 | 10.62 dB | -12.53 dB | 1, 9 | 10.87 dB | -12.97 dB |
| Ls +5% | 3, 4 | 10.35 dB | -13.70 dB | 1, 10 | 10.71 dB | -14.81 dB |
| Ld -5% | 4, 4 | 10.31 dB | -13.13 dB | 2, 9 | 10.70 dB | -13.59 dB |
| Ld +5% | 2, 4 | 10.60 dB | -13.10 dB | 0, 10 | 10.84 dB | -14.15 dB |

Every case trims and keeps S21 >= 10 dB (least 10.31 dB) and S11 under -12 dB: the macro holds
+-5% on each off-core inductor after trim. Ld +5% takes the ss die to the end band code F = 0,
whose peak lies within half a step of 2.0 GHz, so it trims (as it did with Ls 1.1 nH and Ld
2.74 nH). With Ld at 2.78 nH and Ls 1.1 nH the ss die with Lg +5% kept F = 0 and had no code
(10.98 dB at B = 15), as it had at IREF 40 uA (Kolvar design failures, core input centred and
macro).

## Open points

- NF at tt is 2.63 dB, over the 2.3 dB target of the issue that centred the input (on pending):
  it peaks at 2.17 GHz, above the input resonance, and Lg's Q of 10 is its largest term. The
  limit (4.0) and the stretch (3.0 at typical) hold.
- S21 least is 10.48 dB at tt (105 C, 1.62 V), 10.38 dB on the shielded extraction (ss, 105 C,
  1.62 V), under the 10.5 dB target (on pending): the trim stops at 11.0 dB at 2.0 GHz, and droop
  with drift takes more than 0.5 dB.
- The core current's supply sensitivity at -40 C (-3.9 / +3.4% at worst) is IREF's own
  (kolvar_bias, where no cascode fits at 1.62 V); the mirror and the DAC add little. On pending.
- Core current sigma/mean after trim is 3.9% at tt (30 samples; the dies split between B = 3, 4
  and 5, a step of one leg in 6), the mirror with its DAC alone 4.4%: Mref's small gate area sets
  most of it. On pending.
- The wide-swing mirror holds x near 0.44 V; M1 compresses sooner than in the first cut (input P1dB
  -5.3 dBm at tt on the schematic core, -2.25 dBm before). No row bounds P1dB; IIP3 keeps +1.2 dBm
  at worst (ss).
- S22 is poor (-3.0 to -4.5 dB over the band); the specification sets no output-match row (R21).
- The sign-off's extraction counts the MIM plates' capacitance twice (R25); the rows hold on it and
  on the project's shielded extraction alike, and Cex sits between the two.
- The strap resistances (RGATE, RSTRAP, RVC) and the macro's routes stay estimates: the extraction
  is capacitance only, and the sign-off extracts the leaves, not the macro.
