* kolvar_dac: 4-bit binary PMOS current DAC in the Kolvar LNA's bias mirror
*
* XMD, a PMOS diode, takes IREF (10 uA at tt, sunk by kolvar_bias) from VDD; its gate line is the
* IREF node. Legs are copies of XMD's unit, each its own instance (separate mismatch draws, placed
* common-centroid with dummies when drawn): 6 base units always on, then 1, 2, 4 and 8 units for
* B0..B3, so IOUT = (6 + B) * IREF: 60 uA at B = 0 to 210 uA at B = 15, sourced into the core's
* NMOS diode Mref (0.72 to 0.95 V over the codes, tt to ss at -40 C and ff at 105 C).
* Unit w=32 l=4 nf=4: W/L = 8 puts the unit in moderate inversion at 10 uA (Vsg about 1.2 V at 27 C,
* 1.3 V at -40 C), so its Vsd,sat is small and a leg keeps its current with 0.65 V across it (1.62 V,
* Mref at 0.95 V); L = 4 keeps the output conductance low, since the legs' Vsd (VDD - V(Mref))
* differs from the diode's (Vsg): the ratio error stays under 0.5% at tt, ss and ff. The area
* (128 um2) gives about 0.5% sigma in IOUT/IREF over 30 mismatch samples.
* Switching is on the gates: an enabled group's gate line g<k> is joined to the IREF line by an NMOS
* pass device (that line sits 0.3 to 1 V above VSS, too low for a PMOS pass device); a disabled
* group's gate line is pulled to VDD. No switch sits in a leg's drain path to eat the compliance.
* en<k> = B<k> AND NOT PD, from a NAND2 and an inverter per bit. The logic, pass and pull-up devices
* are narrow with L = 0.5: static, so speed does not matter, and L = 0.5 cuts their off-state leakage
* (75 nA per minimum-length inverter at ff, 105 C) to well under 1 nA.
* PD = 1: every gate line, the diode's included, goes to VDD: IOUT = 0, IREF = 0, no DC path.

.subckt kolvar_dac IREF IOUT VC VDD VSS PD B3 B2 B1 B0
XLVC VC IREF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
XMVC VC VC vcs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRVC vcs VSS VSS sky130_fd_pr__res_high_po_0p35 l=36
XMCV VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* PD inverter
XMIP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ PMOS twice as wide: mid-rail trip point
XMIN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* Diode and its power-down pull-up
XMD  IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7  $ the unit; takes IREF
XMPU IREF pdb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ PD: IREF gate line to VDD
* Base: 6 units on the IREF line (off in PD through XMPU)
XLB0 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XLB1 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XLB2 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
XLB3 IOUT IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
* Bit 0: 1 unit on gate line g0
XNP0A enb0 B0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ NAND2(B0, pdb)
XNP0B enb0 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN0A enb0 B0  x0  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  $ stacked: twice the width
XNN0B x0   pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XIP0  en0  enb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  $ en0 = B0 AND NOT PD
XIN0  en0  enb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS0   g0 en0 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  $ pass: g0 to the IREF line when enabled
XU0   g0 en0 VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  $ pull-up: g0 to VDD when disabled
XL0_0 IOUT g0 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.60 as=13.92 pd=82.90 ps=99.48
* Bit 1: 2 units on gate line g1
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
* Bit 2: 4 units on gate line g2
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
* Bit 3: 8 units on gate line g3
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
