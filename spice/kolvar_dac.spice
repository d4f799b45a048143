* kolvar_dac: 4-bit binary PMOS current DAC in the Kolvar LNA's bias mirror, with the cascode bias VC
*
* XMD, a PMOS diode, takes IREF (42.5 uA at tt, sunk by kolvar_bias) from VDD; its gate line is the
* IREF node. The diode, every leg and the VC leg are one unit, each its own instance (separate
* mismatch draws), drawn as one common-centroid array with dummies, the diode in its centre slot
* (a 5 x 5 array, review R28; its map is in the layout script): 2 base legs always on, then 1,
* 2, 4 and 8 legs for B0..B3, so IOUT = (2 + B) x IREF: 85 uA at B = 0 to 723 uA at B = 15, sourced
* into the core's reference branch (XMRC and Mref; nr at 0.75 to 0.95 V over codes and corners).
* Centring (review R18, R27): the tt die trims at B = 4, the ss die at B = 11 and the ff die at
* B = 2 (27 C, 1.8 V, each on its own corner, extracted core, make signoff); the 90 mismatch dies at
* -40 C, 1.62 V keep B = 4 to 5 (tt), 10 to 12 (ss), 2 to 3 (ff). The ss die needs about 2 times
* the tt die's legs (its IREF is 16% low at 27 C with the high resistors, and its Qin low with the
* high MIM corner), so the base is 2 legs. IREF is 42.5 uA (25 uA before, review R27): with the
* input centred at Re(Zin) near 50 ohm the slow die needed 15 of 17 legs at 25 uA and had no code
* to spare; at 35 uA one ss mismatch die in 30 had none, at 40 uA the ss die with Lg +5% (R19). A
* step near the tt code is 1 leg in 6, about 0.45 dB of S21(2.0 GHz). The top code draws about
* 12.5 mA of core current at tt: the trim never keeps it there (the power row is at tt, 8.7 mW).
* Unit w=40 l=2 nf=5 (8 um fingers): W/L = 20 at 25 uA kept the inversion level and Vsd,sat
* (0.13 V at -40 C) of the first cut's w=32 l=4 unit at 10 uA (at 42.5 uA, Vsd,sat rises by about
* sqrt(1.7)); L = 2 rather than 4 makes the array
* a quarter of the area (19 units and dummies) and the IREF line's gate capacitance a quarter, which
* the supply-ramp settling needs. The legs' Vsd (VDD - nr) differs from the diode's (Vsg), so IOUT
* / IREF follows VDD through the legs' output conductance: see "Kolvar bias and bias DAC: design".
* Switching is on the gates: an enabled group's gate line g<k> is joined to the IREF line by an NMOS
* pass device (that line sits 0.3 to 1 V above VSS, too low for a PMOS pass device); a disabled
* group's gate line is pulled to VDD. No switch sits in a leg's drain path to eat the compliance.
* en<k> = B<k> AND NOT PD, from a NAND2 and an inverter per bit. The logic, pass and pull-up devices
* are narrow with L = 0.5: static, so speed does not matter, and L = 0.5 cuts their off-state leakage
* (75 nA per minimum-length inverter at ff, 105 C) to well under 1 nA.
* VC, the gate bias of the core's cascodes M2 and XMRC (review R16), is made here from one more unit
* on the IREF line; see the VC generator below.
* PD = 1: every gate line, the diode's included, goes to VDD: IOUT = 0, IREF = 0, the VC leg is off
* and XMCV holds VC at VSS: no DC path.

.subckt kolvar_dac IREF IOUT VC VDD VSS PD B3 B2 B1 B0
* VC generator: VC = Vgs(XMVC) + I x R(XRVC), near 1.30 V at tt, 27 C, so that the core's cascode
* node x = VC - Vgs(M2) sits near 0.44 V: M1 and Mref keep Vds - Vdsat >= 0.2 and 0.16 V, XMRC
* (Vds = Vgs(Mref) - x) stays saturated. A single diode of low W/L (the first choice) needs strong
* inversion for 1.3 V and rose 1.9 mV/K with the constant-gm current (Kolvar design failures).
* XMVC has M2's length and sits near M2's current density, so its Vgs follows M2's over process and
* is nearly flat in temperature; only the resistor's drop rises with IREF (+1.1 mV/K in VC).
* The unit carries IREF = 42.5 uA: XRVC is scaled from the 25 uA design (R / 1.7) and XMVC widened
* from 1.05 to 1.40 (29 uA/um), so that VC, and with it the cascode node x, stays near where it was. The layout script takes both from
* its variables vcw and vcres: change them with these lines, and XMVC's ad, as, pd, ps with its w
* (drawn DRC and LVS clean from w = 1.05 to 1.40 and l = 10.0 to 14.4).
XLVC VC IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74  $ one unit, IREF into VC; off in PD with the other legs
XMVC VC VC vcs VSS sky130_fd_pr__nfet_01v8 w=1.40 l=0.15 ad=0.41 as=0.41 pd=3.4 ps=3.4  $ diode: M2's L, 30 uA/um at 42.5 uA (M2: about 19 uA/um at the tt trim): a little above the 24 uA/um of the 25 uA design, whose w (1.05) scaled with IREF would pass the 1.40 drawn and checked
XRVC vcs VSS VSS sky130_fd_pr__res_high_po_0p35 l=8.5  $ 8.6 kOhm: 0.36 V at 42.5 uA sets x's level; res_high_po like the bias loop's resistor
XMCV VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ PD clamp: VC to VSS at once (through XMVC alone it would hang near its threshold); L = 0.5 for low leakage off
* PD inverter
XMIP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ PMOS twice as wide: mid-rail trip point
XMIN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* Diode and its power-down pull-up
XMD  IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74  $ the unit; takes IREF
XMPU IREF pdb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ PD: IREF gate line to VDD
* Base: 2 legs on the IREF line (off in PD through XMPU)
XLB0 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XLB1 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
* Bit 0: 1 leg on gate line g0
XNP0A enb0 B0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B0, pdb)
XNP0B enb0 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN0A enb0 B0  x0  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN0B x0   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP0  en0  enb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en0 = B0 AND NOT PD
XIN0  en0  enb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS0   g0 en0 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g0 to the IREF line when enabled
XU0   g0 en0 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g0 to VDD when disabled
XL0_0 IOUT g0 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
* Bit 1: 2 legs on gate line g1
XNP1A enb1 B1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B1, pdb)
XNP1B enb1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN1A enb1 B1  x1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN1B x1   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP1  en1  enb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en1 = B1 AND NOT PD
XIN1  en1  enb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS1   g1 en1 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g1 to the IREF line when enabled
XU1   g1 en1 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g1 to VDD when disabled
XL1_0 IOUT g1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL1_1 IOUT g1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
* Bit 2: 4 legs on gate line g2
XNP2A enb2 B2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B2, pdb)
XNP2B enb2 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN2A enb2 B2  x2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN2B x2   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP2  en2  enb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en2 = B2 AND NOT PD
XIN2  en2  enb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS2   g2 en2 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g2 to the IREF line when enabled
XU2   g2 en2 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g2 to VDD when disabled
XL2_0 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL2_1 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL2_2 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL2_3 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
* Bit 3: 8 legs on gate line g3
XNP3A enb3 B3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B3, pdb)
XNP3B enb3 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN3A enb3 B3  x3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN3B x3   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP3  en3  enb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en3 = B3 AND NOT PD
XIN3  en3  enb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS3   g3 en3 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g3 to the IREF line when enabled
XU3   g3 en3 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g3 to VDD when disabled
XL3_0 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL3_1 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL3_2 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL3_3 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL3_4 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL3_5 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL3_6 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
XL3_7 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
.ends kolvar_dac
