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
| M2 | nfet_01v8, 264 um = 132 x 2.0 um, gate on VDD | drawn as one pair with M1 (shared diffusion x); its gm near M1's keeps the Miller gain of M1's Cgd near 1 |
| Mref | nfet_01v8, 6 um = 3 x 2.0 um | M1's finger width; N = 132 / 3 = 44 (see Mirror ratio) |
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
| PD clamps | nfet 1 / 0.15 from g1 and from Mref's gate to VSS | power-down; small (under 2 fF at g1); M2's gate stays at VDD |
| decoupling | 10 pF MIM (6 units), VDD to VSS | keeps M2's gate an AC ground at the core |
| wires | G 30 fF, S 40 fF, D 40 fF, OUT 30 fF | first estimate (straps of 50 to 100 um in a core of 250 x 250 um), not yet checked against a layout |

## Mirror ratio

The DAC sources IOUT(B) = (6 + B) x IREF into Mref (60 uA at B = 0 to 210 uA at B = 15 with
IREF = 10 uA). The mirror ratio targets a typical die trimming near 4 to 5 mA of core current with a
top code of about 8.5 mA (the architecture, Design budgets, Power). Ls's series loss
(2 pi 2 GHz x 1.0 nH / 10 = 1.26 ohm) degenerates M1 by a few mV at high current, so the mirror gives
less than its drawn ratio; N = 41 fell short of the top code and N = 44 is kept (Kolvar design
failures).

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
cascode node is `xdut.xcore.x`; Mref's gate is `xdut.xcore.nr`. D, S and G are nodes of kolvar:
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

Run: `signoff sim signoff/kolvar.toml trim sp iip3 --corner tt --at temp=27 --at vdd=1.8 --samples 0`
from the project root (the project's benches on the schematic; not a sign-off run). Each bench trims
its own die first (Kolvar: the production trim).

| bench | figures at tt, 27 C, 1.8 V |
|---|---|
| trim | F = 3, B = 3; S21 peak at B = 8: 2.0012 GHz; S21(2.0 GHz) 11.10 dB |
| sp | S21 least in band 10.748 dB (droop 0.352 dB); NF worst in band 2.367 dB (2.365 dB with RGATE at 1 mohm); S11 worst -13.57 dB; mu least 1.079 at 0.1 GHz; core current 3.914 mA |
| iip3 | IIP3 5.49 dBm at -35 dBm per tone (4.33 dBm at -25 dBm), IM3 slope 3.23 dB/dB; input P1dB -0.61 dBm; largest device voltage at P1dB 3.197 V (M2's drain to body); gain 11.09 dB |

Run: `signoff sim signoff/kolvar.toml sp --corner tt --at temp=105 --at vdd=1.62 --samples 0`
(same die, codes frozen at 27 C, 1.8 V): S21 least 10.233 dB, S21(2.0 GHz) 10.625 dB, drift
0.475 dB, NF worst 3.039 dB, S11 worst -13.60 dB, mu least 1.076 at 0.1 GHz, core current 4.236 mA.

## Figures at the corners (schematic)

Run: `signoff run signoff/kolvar.toml` (2026-12-24), the sp bench at each corner's nine supply and
temperature points, every point on its own trimmed die (codes frozen at 27 C, 1.8 V). Ranges over the
nine points; each run's figures are in its command.log under build/signoff/kolvar/spec/sp/.

| corner | F, B | core current | S21 least in band | droop | NF worst in band | S11 worst | mu least |
|---|---|---|---|---|---|---|---|
| tt | 3, 3 | 2.76 to 5.11 mA | 10.04 to 11.21 dB | 0.35 to 0.39 dB | 1.80 to 3.04 dB | -13.4 dB | 1.076 |
| ss | 1, 13 | 4.63 to 8.25 mA | 10.44 to 11.17 dB | 0.28 to 0.32 dB | 1.89 to 3.08 dB | -14.6 dB | 1.068 |
| ff | 5, 0 | 2.36 to 4.49 mA | 10.45 to 11.82 dB | 0.51 to 0.57 dB | 1.59 to 2.76 dB | -10.9 dB | 1.088 |

The least S21 at each corner is at 1.62 V, and the core current moves about +-11% with the supply at
27 C (tt: 3.48, 3.91, 4.35 mA at 1.62, 1.8, 1.98 V) although IREF moves +-2.3%: M1's drain follows
the supply through the cascode, while Mref's does not (channel-length modulation at L = 0.15).

## Open points

- tt trims at B = 3 (3.91 mA), just under the 4 to 5 mA target, while the ss die needs B = 13: it
  needs about 1.6 times the tt current (the MIM corner lowers Qin; the constant-gm bias lowers gm
  with the high resistors) and the top code is held under 8.5 mA. Two codes of margin remain at ss.
- ff trims at B = 0 with S21(2.0 GHz) at 12.0 dB: the DAC's lowest code is above what the ff die
  needs, so the ff die runs more current than the trim rule would choose. Its droop is 0.51 to
  0.57 dB, over the 0.4 dB design target (the row holds: least S21 10.45 dB).
- The worst S21 is 10.04 dB (tt, -40 C, 1.62 V): 0.04 dB of margin. The mirror's supply sensitivity
  (above) is the main cause; a mirror whose reference sees M1's drain voltage would remove it.
- S22 is poor (-2 to -7 dB at 2 GHz in design-time runs of the top level); the specification sets
  no output-match row.
- NF is worst at the band's upper edge: 2.37 dB at tt, above the 2.0 dB typical target of the
  architecture (Design budgets, Noise).
- MIM models carry no series resistance or bottom-plate capacitance: Cblk's and Cex's bottom plates
  will add capacitance at G and g1 after extraction.
- The wire loads are a first estimate, to be replaced by the drawn core's extraction.
