* Kolvar: the macro's top level, as the receiver chip sees it.
* The macro (kolvar_macro: the core, with its band bank and DAC, and the bias) is NOT included
* here: a bench takes the core and the bias from the sign-off netlist and kolvar_macro's own lines
* from spice/kolvar_macro.spice (kolvar.ngspice.write_stack); a hand run includes
* spice/kolvar_macro.spice itself, before this file.
.include kolvar_ind.spice
* RVC: the wiring between VC's decoupling and the cascode M2's gates, which the C-only extraction
* drops, as do the kit's MOS cards (rgatemod = 0) for the gate itself (review R26). The benches put
* it in the core's netlist as `RVC vc vc_m2 {rvc}`, with M2's gates moved to vc_m2
* (kolvar.ngspice.split_vc), as RGATE and RSTRAP below carry the gate's and the source's straps.
* As drawn ("Kolvar core: design", Layout). Figures: poly 48.2 ohm/sq; licon on poly 152, mcon
* 9.3, via1 4.5, via2 and via3 3.41 ohm a cut; metal1, metal2 0.125 and metal3, metal4 0.047 ohm/sq
* (the kit's Magic extraction table).
*   Fingers, contacted at both ends: 48.2 * 2.0 / (12 * 132 * 0.15) = 0.41 ohm
*   Gate contacts, one a finger (66 a row): (152 + 9.3) / 132 = 1.22 ohm
*   Poly bars to the uncontacted finger ends (0.48 um at 0.33 um: 70 ohm from each neighbour,
*      35 ohm): 132 * 35 / 264^2 = 0.07 ohm
*   Outer strap, fed from XCDECA's plates along 62.6 of its 65 um: 4.5 / 204 + 3.41 / 312
*      + 3.41 / 312 = 0.04 ohm
*   Inner strap (metal1 0.6 x 65.7 um = 13.7 ohm), fed at the west (metal2 link 1.0 x 3.66 um
*      0.46 ohm, two via1 cuts 2.25 ohm) and at the east (metal1 link 0.27 x 3.21 um, 1.49 ohm):
*      about 0.5 ohm on the whole gate
*   Together (a resistor network of the straps, 132 contacts, the bars and 8 segments a finger,
*      the gate capacitance as uniform sinks): 2.20 ohm from XCDECA's plates to M2's channel
*   XCDECB's route to M2's east end (column bar 0.3, metal4 across the gap 0.08, the pair's east
*      band 0.23, metal2 strap under D's riser 0.4): 1.0 ohm. VSS returns: XCDECA's (plates 0.06,
*      via3 180 cuts 0.02, riser metal2 + metal3 0.0342 ohm/sq * 73 / 2.7 um = 0.92) 1.0 ohm,
*      XCDECB's 0.1 ohm. The two parts (4.6 and 5.0 pF) in parallel: 0.5 ohm
*   RVC = 2.20 + 0.5 = 2.7 ohm (about 40 ohm before R26), in series with VC's 9.6 pF at M2's gate
.param rvc=2.7

.subckt kolvar RF_IN RF_OUT VDD VSS PD B3 B2 B1 B0 F2 F1 F0 lg=7.8n ls=0.95n ld=2.80n lgnd=0
* lg, ls, ld: the off-core inductors, the integrator's parts; the values here are the design's
* (their tolerance held after trim is in "Kolvar core: design", R19). lgnd: the ground return
* (review R31), 0 by default; see Lgnd below.
* Lg: with Ls, resonates the input loop (Cblk in series with Ct = Cgs + Cex + wiring, about
* 0.81 pF) inside the band (review R27): at 1.97 GHz at tt, 1.95 GHz at ss and 2.02 GHz at ff with
* Ls 0.95 nH (Zin's reactance crosses zero there; sp at 27 C, 1.8 V, the sign-off's extraction,
* 2026-12-25; 2.00 / 2.01 / 2.05 GHz with Ls 1.1 nH). Zin's reactance then stays within -19 to
* +20 ohm over 1.83 to 2.17 GHz, so S11 holds -10 dB with the input untrimmed: -12.69 dB at worst
* (ff, -40 C, 1.98 V; `signoff sim signoff/kolvar.toml sp` at the 27 points; -12.92 dB with Ls
* 1.1 nH, make signoff of 2026-12-25).
* Lg's own loss (Q = 10: 9.8 ohm at 2 GHz) is the largest single noise term; a resonance higher
* in the band lowers the NF at 2.17 GHz and raises S11 at 1.83 GHz (6.6 nH put it at 2.15 GHz:
* S11 -8.6 dB at ff; 7.6 nH left the shielded ff die at F = 5 with 0.68 dB of droop; Kolvar design
* failures, core input).
XLg RF_IN gx kolvar_ind L={lg}
* RGATE: M1's gate resistance, which the kit's MOS cards do not carry (rgatemod = 0), R15, with the
* resistance of the metal straps inside the core, which a C-only extraction leaves out too (R17).
*   Poly: Rg = Rsh Wf / (12 nf L), fingers contacted at both ends, poly Rsh = 48.2 ohm/sq
*      = 48.2 * 2.0 / (12 * 132 * 0.15) = 0.41 ohm (Wf = 2.0 um, nf = 132, L = 0.15 um)
*   Gate contacts, one a finger (licon 152 + mcon 9.3 ohm): 161.3 / 132 = 1.22 ohm; poly bars to
*      the uncontacted finger ends: 0.07 ohm
*   g1 strap as drawn, fed from the west hub only: outer metal2 1.24 um with metal1 0.29 um (via1
*      row, 204 cuts) over 65.5 um: 0.0817 ohm/um * 65.5 = 5.35 ohm, fed at one end: 5.35 / 3
*      = 1.78 ohm; the inner strap (metal1 0.6 um, 13.6 ohm), fed at the west through two via1
*      cuts (2.25 ohm) and at the east through the metal1 link (0.5 x 3.21 um, 0.80 ohm), takes
*      part of the current: 1.67 ohm (network)
*   Hub, Cex's top plate down to the straps: via3 8 cuts + via2 8 cuts: 2 * 3.41 / 8 + metal4
*      0.03 = 0.88 ohm
*   Cex's plate to M1's channel: 0.41 + 1.22 + 0.07 + 1.67 + 0.88 = 4.24 ohm (network: 4.24)
*   Both sit between Cex's node and M1's gates, so at G they are scaled by (Cgs/Ct)^2, since Cex
*   (g1 to S) bypasses them: Cgs = 0.20 pF (intrinsic + overlap, sizing script), Ct = 0.81 pF (sp
*   at tt): 0.061.  4.24 * 0.061 = 0.26 ohm
*   G strap (the G pin to Cblk's bottom plate, metal3, 40 um long, 8 um wide): 0.047 ohm/sq * 5 sq
*      = 0.24 ohm, in series with Lg whole, and the via stack to it (via3 arrays): 0.06 ohm
*   RGATE = 0.26 + 0.24 + 0.06 = 0.56 ohm (0.39 ohm before: the contacts and the hub's vias were
*   left out, and the strap was taken as fed from its middle)
RGATE gx gr 0.56
* G's route in the macro (below): 0.03 ohm
RRG gr G 0.03
* RSTRAP: M1's source strap to the S pin, which the C-only extraction leaves out (R17):
*   metal3 bus 40 um long, 10 um wide: 0.047 ohm/sq * 4 sq = 0.19 ohm; via2/via1 pairs to each of
*   the 67 source stripes (about 2.5 ohm a stripe) and their metal1 (1 ohm a stripe), in
*   parallel: 3.5 / 67 = 0.05 ohm; via3 to the pin: 0.06 ohm.  RSTRAP = 0.30 ohm
RSTRAP S sl 0.30
* Ls: Re(Zin) = gm Ls / Ct plus the loss of Lg and Ls: 41 to 46 ohm over the band at the trimmed
* codes (sp at tt, ss, ff, 27 C, 1.8 V), near the 50 ohm source. 0.95 nH (1.1 nH before review
* R31): the stage's transconductance cannot exceed 1 / (w Ls) however large gm grows, since
* Re(Zin) grows with gm (Id = gm Vs / (j w Ct (Rs + gm Ls / Ct)) -> Vs / (j w Ls)), so the slow die's
* S21 flattened near the top bias codes (11.35 dB at B = 15 at ss with 1.1 nH) and any ground return
* in series with Ls (lgnd) lowered that ceiling further. At 0.95 nH the nominal ss die keeps B = 9,
* and every corner's die trims with 0.1 nH of ground return and with Ls at -10% and +10%, a code
* each way (the returns bench). Trials, trim at 27 C, 1.8 V on the sign-off's extraction (nominal
* F, B at tt / ss / ff): 1.1 nH 3, 5 / 1, 12 (final peak reported) / 4, 2, and the ss die with Ls
* +10% had no code (10.97 dB at B = 15); 1.0 nH 3, 4 (reported) / 1, 10 / 4, 2; 0.95 nH 2, 4 /
* 1, 9 / 4, 2, no nominal die reported, every case trims ("Kolvar design failures", ground return).
XLs slp vsm kolvar_ind L={ls}
* VCORE: 0 V monitor, i(VCORE) is the core's supply current through Ld.
VCORE VDD vdl 0
* Ld: output tank. Loaded Q = Rp / (w Ld) near 1.6, the tank above the band, which the input
* network's slope pulls to an S21 peak at 2.0 GHz. 2.80 nH at the macro's D pad, in series with D's
* route in the macro (0.120 nH, with 120.4 fF more on D; below): 2.92 nH in all. Chosen so that
* the nominal die of every corner keeps its final S21 peak within half a band step of 2.0 GHz
* (review R34: the peak moves with the bias code, and the band code is kept at B = 8). Trials with
* the output lanes redrawn (R32) and Ls 0.95 nH, the trim at 27 C, 1.8 V on the sign-off's
* extraction (F, B and final peak at tt / ss / ff; half a step is 25.5 / 20.3 / 25.2 MHz):
*   2.74 nH: 3, 4, 1.994 / 2, 9, 1.982 / 5, 2, 1.974 GHz (ff reported)
*   2.79 nH: 3, 4, 1.980 / 1, 10, 2.021 GHz (ss reported) / 4, 2, 2.004 GHz
*   2.80 nH: 3, 4, 1.977 / 1, 9, 2.015 / 4, 2, 2.001 GHz: none reported (kept)
*   2.82 nH: 3, 4, 1.972 GHz (tt reported) / 1, 9, 2.009 / 4, 2, 1.995 GHz
* The tt and ss dies pull opposite ways (tt trims at B = 4, whose peak sits 12 MHz under B = 8's;
* ss at B = 9, 4 MHz over), so the window is about 0.01 nH wide. Before the lanes were redrawn:
* 2.74 nH with D's route at 0.25 nH and 87 fF (3.10 nH on the core's pin before the macro was
* drawn, 3.25 nH before the input was centred, review R27; "Kolvar design failures", macro).
XLd vdl dpad kolvar_ind L={ld}
* The macro's routes between its pads (south edge, where the inductors sit) and the core's pins
* (layout/kolvar_macro.tcl, "Kolvar macro: design"). The sign-off simulates the leaves' extraction
* (the core, the bias), so what the macro's own wiring adds is carried here, as RGATE and RSTRAP
* carry the straps. Series R from the layers' sheet resistance (metal4 + metal5 with via4 all along
* 0.018, metal5 0.029, metal3 + metal4 + metal5 0.013 ohm/sq), the routes' own metal only (the top
* level carries no VSS wiring's R). Shunt C from the macro's extraction (`signoff extract
* signoff/kolvar_macro.toml kolvar_macro`) less the core's (`signoff extract
* signoff/kolvar_core.toml kolvar_core`), on the same net pairs, 2026-12-25 (lanes redrawn, R32):
*   D:      metal4 + metal5, 12 um: 7 um up off the core's D pin, 135 um east (8 um of it metal5
*           alone, over the VSS lane), 186 um south to the pad's middle: 0.52 ohm; D-VSS +120.4 fF
*           (the VSS lanes either side of D's lane, the VSS run over D's run); D-RF_OUT +0.0 fF
*           (the VSS lane between the two lanes: no CRDO now; 5.4 fF before)
*   RF_OUT: metal4 + metal5: 8 um east off the core's OUT pin (8.25 um), 130 um south down the
*           core's east edge (12 um): 0.21 ohm; RF_OUT-VSS +46.3 fF
*   G:      metal3 + metal4 + metal5, 12 um, 21 um: 0.03 ohm, 0.01 nH (0.1% of Lg, left out);
*           G-VSS +14.6 fF
*   S:      metal4 + metal5, 11 um, 6 um: 0.01 ohm, under 0.005 nH (left out); S-VSS +3.4 fF
* L and K (review R32): the lanes were drawn so that the band bank's return runs beside D's route:
* the core's VSS riser (beside its D bus, where the band's VSS joins) carried up into a VSS run over
* D's run (metal3 + metal4, 6.9 um, 0.6 um off it), then down a VSS lane between the RF_OUT and D
* lanes (7 um, 2 um off each) and one east of D's lane (4 um), joined on the south edge, where the
* lane between has its VSS pad (Ld's decoupling and the RF_OUT load are grounded there). Two loops
* run through the routes: the tank's (D pad, D's route, the core, the band's VSS, the return) and
* the output's (D pad, D's route, C1, RF_OUT's route, the load), which shares D's route but not the
* return. Partial inductances of straight bars along the currents' paths (Ruehli: each bar's cross-
* section in 0.6 um filaments on its metals' heights, metal4 + metal5 sharing the current by their
* sheet conductance; filaments of equal length l at distance d: M = 0.2 l (asinh(l/d)
* - sqrt(1 + (d/l)^2) + d/l) nH, l and d in mm, their own GMD 0.2235 (w + t); for unequal, offset
* spans the four-term form; perpendicular bars 0), nH:
*   selfs: D's lane 0.139, D's run 0.093, RF_OUT's lane 0.088, VSS lane between 0.160, east of D
*     0.172, VSS run 0.100, the tie up from the core's riser 0.011, the south strip and bars 0.097
*   mutuals: D's lane with RF_OUT's lane 0.052, with the lane between 0.100, with the east lane
*     0.105; RF_OUT's lane with the lane between 0.070, with the east lane 0.044; D's run with the
*     VSS run 0.063
*   The return's split, from the network of these bars with their R at 2 GHz and the core's riser
*   (which also leads it down to the south bar and along the south strip): 44% in the lane
*   between, 33% in the east lane, 26% by the core's south bar and the south strip.
*   Over the macro's bars (the core's own wiring left out, as before): tank loop Ltt = 0.120 nH,
*   output loop Loo = 0.218 nH, their mutual Lto = 0.098 nH. As two inductors with a K, their
*   currents i(LRD) = it + io and i(LRO) = -io: LRD = Ltt = 0.120 nH, LRO = Loo + Ltt - 2 Lto
*   = 0.142 nH, M = Ltt - Lto = 0.022 nH, K = 0.022 / sqrt(0.120 * 0.142) = 0.17. The coupling
*   proper, the tank loop's flux through RF_OUT's route, is -0.008 nH per A (-0.052 nH with no
*   return beside the lanes: their mutual alone); before (lanes 6 um apart, the return through the
*   core's south bar, off the macro) the review's form was LRD 0.25, LRO 0.10 nH and M 0.055 nH
*   (K 0.35), which the top level left out.
* The C sits at the core's end of each route.
LRD dpad drt 0.120n
RRD drt D 0.52
CRD D vsm 120.4f
LRO RF_OUT rot 0.142n
RRO rot ro 0.21
CRO ro vsm 46.3f
KRDO LRD LRO 0.17
CRG G vsm 14.6f
RRS sl slp 0.01
CRS S vsm 3.4f
* The macro: the drawn cell kolvar_macro (spice/kolvar_macro.spice: the core and the bias, IREF
* inside). A bench puts a 0 V monitor VIREF in its own copy of kolvar_macro, between the core's and
* the bias's IREF (kolvar.ngspice.macro_with_monitor): i(v.xdut.xmacro.viref) is IREF.
Xmacro G S D ro VDD vsm PD B3 B2 B1 B0 F2 F1 F0 kolvar_macro
* Lgnd, Rgnd: the ground return (review R31), the inductance between the macro's VSS (vsm: its VSS
* pads, Ls's return beside S, the routes' and the tap's returns) and the ground of the 50 ohm ports
* (VSS of this subcircuit, where the benches put both ports' and the supply's reference). An
* on-chip ground path or a package downbond has some 0.1 nH. It is common to the input's return
* (Ls) and the output's (the band bank, C2 and R2, Rmu and Cmu, the routes' C), so it adds to Ls
* in the input loop (0.1 nH is +9% of Ls) and couples the two ports. Q = 10 at 2 GHz, as the
* off-core inductors; 0 by default (Rgnd then 1 uohm, so that ngspice never sees a zero resistor).
Lgnd vsm vgr {lgnd}
Rgnd vgr VSS {6.283185307*2e9*lgnd/10 + 1e-6}
.ends kolvar
