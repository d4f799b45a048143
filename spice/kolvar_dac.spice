* kolvar_dac: 4-bit binary PMOS current DAC in the Kolvar LNA's bias mirror, with the cascode bias VC
*
* XMD, a PMOS diode, takes IREF (10 uA at tt, sunk by kolvar_bias) from VDD; its gate line is the
* IREF node. Every leg is its own instance (separate mismatch draws, placed common-centroid with
* dummies when drawn): 4 base legs always on, then 1, 2, 4 and 8 legs for B0..B3, so
* IOUT = (4 + B) x 2.5 x IREF: 100 uA at B = 0 to 475 uA at B = 15, sourced into the core's reference
* branch (XMRC and Mref; nr at 0.75 to 0.95 V over the codes, ff at 105 C to ss at -40 C).
* Centring (review R18): the tt die trims at B = 8 (core 5.29 mA), ff at B = 3; steps are 0.21 to
* 0.24 dB of S21(2.0 GHz) near B = 8; the top code gives 8.15 mA of core current at tt (budget
* 8.5 mA). The ss die needs about twice the tt current and does not trim (Kolvar design failures).
* XMD's unit w=32 l=4 nf=4: W/L = 8 puts it in moderate inversion at 10 uA (Vsg about 1.2 V at 27 C,
* 1.3 V at -40 C). A leg is 2.5 units (w=80 l=4 nf=10: the same 8 um fingers and L, so the same
* inversion level and Vsd,sat, 0.13 V at -40 C): with Mref 7 fingers the reference branch needs 2.5
* times the current of the first cut's 3-finger Mref per code. A leg keeps its current with 0.69 V
* across it (ss, -40 C, 1.62 V, B = 15); L = 4 keeps the output conductance low, since the legs' Vsd
* (VDD - nr) differs from the diode's (Vsg): IOUT / IREF moves +-0.14% over 1.62 to 1.98 V.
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
* VC generator: VC = Vgs(XMVC) + IREF x R(XRVC) = 1.30 V at tt, 27 C, so that the core's cascode
* node x = VC - Vgs(M2) sits at 0.44 V (0.32 to 0.64 V over corners, codes, temperature and
* supply): M1 and Mref keep Vds - Vdsat >= 0.20 and 0.16 V, XMRC (Vds = Vgs(Mref) - x) >= 0.06 V.
* A single diode of low W/L (the first choice) needs strong inversion for 1.3 V, so VC rose about
* 1.9 mV/K with the constant-gm current (W = 0.42, L = 1.85: x 0.21 to 0.62 V); at its best length
* it left Mref 0.07 V, XMRC 0.09 V and the VC leg 0.02 V over Vdsat (design-time DC runs with the
* first cut's DAC). Here XMVC has M2's length and sits near M2's current density, so its Vgs follows
* M2's over process and is nearly flat in temperature; only the resistor's drop rises with IREF:
* VC 1.23 / 1.30 / 1.39 V at -40 / 27 / 105 C (+1.1 mV/K), x 0.37 / 0.44 / 0.52 V (tt, B = 8).
XLVC VC IREF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7  $ one unit, IREF into VC; off in PD with the other legs; Vsd - Vsd,sat 0.23 V at -40 C, 1.62 V (0.02 V at 105 C, where a small loss only lowers x and Mref's drain together)
XMVC VC VC vcs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.0 ps=1.0  $ diode: M2's L, 24 uA/um at 10 uA (M2: 20 uA/um at the tt trim), Vgs 0.93 V at tt, 27 C
XRVC vcs VSS VSS sky130_fd_pr__res_high_po_0p35 l=36  $ 36.5 kOhm: 0.37 V at 10 uA sets x's level; res_high_po like the bias loop's resistor
XMCV VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ PD clamp: VC to VSS at once (through XMVC alone it would hang near its threshold); L = 0.5 for low leakage off
* PD inverter
XMIP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ PMOS twice as wide: mid-rail trip point
XMIN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* Diode and its power-down pull-up
XMD  IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7  $ the unit; takes IREF
XMPU IREF pdb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ PD: IREF gate line to VDD
* Base: 4 legs on the IREF line (off in PD through XMPU); a leg is 2.5 units (w=80 l=4 nf=10)
XLB0 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XLB1 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XLB2 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XLB3 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
* Bit 0: 1 leg on gate line g0
XNP0A enb0 B0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B0, pdb)
XNP0B enb0 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN0A enb0 B0  x0  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN0B x0   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP0  en0  enb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en0 = B0 AND NOT PD
XIN0  en0  enb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS0   g0 en0 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g0 to the IREF line when enabled
XU0   g0 en0 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g0 to VDD when disabled
XL0_0 IOUT g0 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
* Bit 1: 2 legs on gate line g1
XNP1A enb1 B1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B1, pdb)
XNP1B enb1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN1A enb1 B1  x1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN1B x1   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP1  en1  enb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en1 = B1 AND NOT PD
XIN1  en1  enb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS1   g1 en1 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g1 to the IREF line when enabled
XU1   g1 en1 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g1 to VDD when disabled
XL1_0 IOUT g1 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL1_1 IOUT g1 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
* Bit 2: 4 legs on gate line g2
XNP2A enb2 B2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B2, pdb)
XNP2B enb2 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN2A enb2 B2  x2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN2B x2   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP2  en2  enb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en2 = B2 AND NOT PD
XIN2  en2  enb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS2   g2 en2 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g2 to the IREF line when enabled
XU2   g2 en2 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g2 to VDD when disabled
XL2_0 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL2_1 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL2_2 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL2_3 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
* Bit 3: 8 legs on gate line g3
XNP3A enb3 B3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B3, pdb)
XNP3B enb3 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN3A enb3 B3  x3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN3B x3   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP3  en3  enb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en3 = B3 AND NOT PD
XIN3  en3  enb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS3   g3 en3 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g3 to the IREF line when enabled
XU3   g3 en3 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g3 to VDD when disabled
XL3_0 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL3_1 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL3_2 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL3_3 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL3_4 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL3_5 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL3_6 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XL3_7 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
.ends kolvar_dac
