.include kolvar_band.spice
.include kolvar_dac.spice
* Kolvar: the LNA core (the cell that is drawn): inductively degenerated cascode with an added
* gate-source MIM Cex that sets the input Q, the reference mirror with its DAC, the band bank, the
* capacitive output tap with its stability loss, power-down clamps and local decoupling.
* Off-core: Lg (RF_IN to G, through RGATE), Ls (S to VSS), Ld (VDD to D), in the top level.
* First sizes come from the sizing script (python3 -m kolvar.sizing), refined by sp and noise runs
* of the top level at tt with the trim; the reason is beside each device.
* MIM units are at most 30 x 30 um (the kit's generator); larger capacitors are m units.
* MIM pins: top plate (metal4) first, bottom plate (metal3) second. The bottom plate carries
* its capacitance to the substrate, so it sits on the node that absorbs it (review R17): Cblk's on
* G (Lg absorbs it), Cex's on S, C1's on D (the bank absorbs it), the bank units' on their switch
* drains, and the grounded side of C2's branch, Cmu and the decoupling.
* Junctions: every contacted diffusion is 0.29 um long, so ad = as = 0.29 um x (width of the
* regions on that side) and pd, ps are their perimeters without the gate edge.
.subckt kolvar_core G S D OUT VDD VSS IREF PD B3 B2 B1 B0 F2 F1 F0

* --- input: DC block, added gate-source capacitor, bias feed
XCBLK g1 G sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=3 $ 3 x 1.667 pF = 5.0 pF (units <= 30 um): 16 ohm at 2 GHz, Lg absorbs it; bottom plate on G
XCEX g1 S sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.60 pF: Ct = Cgs + Cex = 0.81 pF (sp, tt), Qin = 1/(2 w Ct Rs) = 0.98
XRBIG nr g1 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm: adds < 0.02 dB NF (>= 50 kOhm, R12)

* --- cascode pair: M1 common source, M2 common gate (gate on VDD, decoupled below)
* M1: 264 um as 132 fingers of 2.0 um (gate contacted at both ends, R15), L = 0.15. At the tt
* trim (3.9 mA) gm/Id = 12.2 and gm = 48 mS (op), within 0.05 dB of the noise optimum of the
* sizing script's sweep (flat above about 250 um). 67 source and 66 drain regions (even nf).
XM1 x g1 S VSS sky130_fd_pr__nfet_01v8 w=264 l=0.15 nf=132 ad=38.3 as=38.9 pd=38.3 ps=42.9
* M2: same fingers as M1, drawn as one pair with it (x is shared diffusion, counted on M1);
* its gm near M1's keeps the Miller gain of M1's Cgd near 1.
XM2 D vc x VSS sky130_fd_pr__nfet_01v8 w=264 l=0.15 nf=132 ad=38.3 as=1 pd=38.3 ps=1

* --- reference mirror: Mref is an NMOS diode with M1's finger width, N = 132 / 3 = 44
* IOUT(B) = (6 + B) x 10 uA. Ls's series loss (1.26 ohm) degenerates M1 by 3 to 10 mV, so the
* mirror gives 43.5 at the tt trim (B = 3, 3.9 mA) and 38.7 at the top code (B = 15, 8.1 mA,
* under the 8.5 mA budget); the ss die trims at B = 13 (op and trim runs with kolvar_dac, kolvar_bias).
XMREF nm nr VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7
XMRC nr vc nm VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7
XDAC IREF nr vc VDD VSS PD B3 B2 B1 B0 kolvar_dac

* --- power-down clamps (PD = 1): M1's gate (g1) and Mref's gate/drain to VSS; M2's gate stays at VDD
XMCG g1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: adds < 2 fF at g1
XMCR nr PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- output tank: Ld is off-core; the band bank tunes it
XBAND D VDD VSS F2 F1 F0 kolvar_band

* --- capacitive tap to the 50 ohm output and the stability loss (review R2)
* C1 (D to OUT) sets the load seen by the tank: Rp = 72.5 ohm, loaded Q = Rp / (w Ld) = 1.56 at
* mid-code (tank analysis at tt); it also blocks DC from D.
XC1 OUT D sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF; bottom plate on D
* C2 with R2 in series (OUT to VSS): the high-frequency loss. A few ohms in series towards OUT
* would need about 20 res_high_po devices in parallel (59 ohm head at 5.73 um), so the loss sits
* in series with C2, where 100 ohm (one device) works: at 10 GHz C2 is 80 ohm and the branch is
* lossy; at 2 GHz C2 is 400 ohm and the branch costs about 0.1 dB.
XC2 OUT c2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF
XR2 c2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5 $ 101 ohm
* Rmu with CMU in series (OUT to VSS): the low-frequency loss (mu at 0.1 GHz). CMU keeps OUT
* DC-free: no DC path from RF_OUT to any rail (a mixer input biased at 0.9 V stays there).
XRMU OUT cmu VSS sky130_fd_pr__res_high_po_1p41 l=4.43 $ 1.30 kOhm (1.48 kOhm at ss, mu >= 1.07 there)
XCMU cmu VSS sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=6 $ 6 x 1.667 pF = 10 pF: 160 ohm at 0.1 GHz, << Rmu

* --- local decoupling: keeps VDD (M2's gate) an AC ground at the core
XCDEC vc VSS sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=6 $ 6 x 1.667 pF = 10 pF
.ends kolvar_core
