.include kolvar_band.spice
.include kolvar_dac.spice
* Kolvar: the LNA core (the cell that is drawn): inductively degenerated cascode with an added
* gate-source MIM Cex that sets the input Q, the reference mirror with its DAC, the band bank, the
* capacitive output tap with its stability loss, power-down clamps and VC's decoupling.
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
XCEX g1 S sky130_fd_pr__cap_mim_m3_1 w=15.18 l=15.18 $ 0.47 pF: sets Ct = Cgs + Cex + the drawn core's wiring at g1 near 0.81 pF, so Qin = 1/(2 w Ct Rs) stays near 0.98; the extraction adds about 0.13 pF at g1 (58 fF of it to S, over Cex's plates), so Cex gives it back (0.60 pF before R17 left the ss die no code; 0.52 pF on the R17 estimate: Kolvar design failures)
XRBIG nr g1 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm: adds < 0.02 dB NF (>= 50 kOhm, R12)

* --- cascode pair: M1 common source, M2 common gate (gate on VC, decoupled below)
* M1: 264 um as 132 fingers of 2.0 um (gate contacted at both ends, R15), L = 0.15. At the tt
* trim (3.9 mA) gm/Id = 12.2 and gm = 48 mS (op), within 0.05 dB of the noise optimum of the
* sizing script's sweep (flat above about 250 um). 67 source and 66 drain regions (even nf).
XM1 x g1 S VSS sky130_fd_pr__nfet_01v8 w=264 l=0.15 nf=132 ad=38.3 as=38.9 pd=38.3 ps=42.9
* M2: same fingers as M1, drawn as one pair with it (x is shared diffusion, counted on M1);
* its gm near M1's keeps the Miller gain of M1's Cgd near 1. Its gate is VC (from kolvar_dac), not
* VDD (review R16): x = VC - Vgs(M2) no longer follows the supply, and XMRC below copies it onto
* Mref's drain. x sits at 0.44 V at the tt trim (0.32 to 0.64 V over corners, codes, -40 to 105 C
* and 1.62 to 1.98 V; DC op runs with kolvar_dac and kolvar_bias), M1's Vds - Vdsat >= 0.20 V.
XM2 D vc x VSS sky130_fd_pr__nfet_01v8 w=264 l=0.15 nf=132 ad=38.3 as=1 pd=38.3 ps=1

* --- reference mirror (review R16, R18): a wide-swing cascode mirror, N = 132 / 7 = 18.9
* The DAC sources IOUT into nr. XMRC (a replica of M2: same 2 um fingers and L, fingers scaled with
* Mref by the mirror ratio, gate on VC) carries it down to nm, Mref's drain; Mref's gate is nr. So
* nm = VC - Vgs(XMRC) sits where M1's drain x = VC - Vgs(M2) sits, whatever VDD does: 0.05 V below
* it (XMRC's Vds is smaller than M2's, so its threshold is higher by drain-induced barrier lowering).
* The core current then follows IOUT, i.e. IREF: the mirror adds +-0.3 to 0.45% over 1.62 to
* 1.98 V, the rest is IREF's own supply sensitivity (kolvar_bias): core current -3.0 / +2.7% at
* 27 C and -3.7 / +3.3% at -40 C (tt, B = 4, extracted core, make signoff). Nr feeds M1's gate
* through Rbig (no DC current), so Mref's
* Vgs is M1's.
* Mref: 7 fingers (was 3) for matching: the mirror ratio's sigma over 30 mismatch samples falls from
* 5.9% to 3.4% (DC op at a fixed code, tt); larger costs DAC current (IOUT = core / 17.6 at the tt trim).
* Mref and XMRC are drawn as one pair like M1 and M2 (nm is shared diffusion, counted on Mref).
* XMRC's Vds = Vgs(Mref) - nm: >= 0.06 V over Vdsat at the worst point (ff, 105 C, 1.98 V, B = 0),
* >= 0.3 V at the codes the dies trim to; Mref's Vds - Vdsat >= 0.16 V (ff, -40 C, 1.62 V, B = 15).
XMREF nm nr VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=2.32 ps=6.32
XMRC nr vc nm VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=0.05 pd=2.32 ps=0.05
* Drawn with two dummy fingers (2 x 2.0 / 0.15, every terminal on VSS) at both ends of Mref's and
* XMRC's rows (review R28), so that their end fingers face a gate, not the guard ring; LVS drops
* them as shorted devices, so they are not listed here.
* IOUT(B) = (2 + B) x IREF, IREF = 42.5 uA (25 uA before the input was centred, review R27):
* 85 uA at B = 0 to 723 uA at B = 15. The tt die trims at B = 4 with 4.50 mA of core current
* (extracted core, make signoff); the top code gives 12.3 mA at tt with an ideal 42.5 uA IREF
* (benches/core.cir), over the first budget of 8.5 mA: only the slow dies, whose IREF is lower,
* trim near it. Ls's series loss
* degenerates M1 a little, so the ratio falls slightly with the code. VC comes from the DAC (its VC
* generator).
XDAC IREF nr vc VDD VSS PD B3 B2 B1 B0 kolvar_dac

* --- power-down clamps (PD = 1): M1's gate (g1) and Mref's gate (nr) to VSS; the DAC clamps VC to
* VSS, so M1, M2, Mref and XMRC are all off and x and nm sit between off devices (no DC path)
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
XR2 c2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51 $ 102 ohm; l = 0.51, since the generator draws l = 0.5 0.01 um under the poly rule
* Rmu with CMU in series (OUT to VSS): the low-frequency loss (mu at 0.1 GHz). CMU keeps OUT
* DC-free: no DC path from RF_OUT to any rail (a mixer input biased at 0.9 V stays there).
XRMU OUT cmu VSS sky130_fd_pr__res_high_po_1p41 l=3.5 $ 1.09 kOhm (about 1.24 kOhm at the high-resistance corner): mu >= 1.08 at ss, 105 C, 1.62 V, where mu is least (R20); 1.30 kOhm gave 1.068
XCMU cmu VSS sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=6 $ 6 x 1.667 pF = 10 pF: 160 ohm at 0.1 GHz, << Rmu

* --- local decoupling of VC, M2's gate: the core's 10 pF, moved from VDD (review R16)
* VC is a high-impedance node (the DAC's VC generator, about 40 kOhm), and M2's gate must be an AC
* ground at 2 GHz: 10 pF is 8 ohm there, against M2's Cgs of about 0.3 pF (265 ohm); 1 nF in a
* design-time AC run (ss, 27 C) gained only 0.02 dB of S21. VDD keeps no local capacitor: no RF
* current returns through the core's VDD pin (Ld, the tank's supply end, is off-core and decoupled
* by the receiver chip), and the DAC and the bit inverters on VDD are static. Top plates on VC,
* bottom plates on VSS. In two parts (review R26), both a few ohm from M2's gate fingers (the
* resistance left is the top level's RVC estimate): 9.6 pF in all, which charges to 1.3 V in about
* 0.3 us at 42.5 uA (the start-up bench's ramps).
XCDECA vc VSS sky130_fd_pr__cap_mim_m3_1 w=25.24 l=30 m=3 $ 3 x 1.536 pF = 4.6 pF beside M2 (kolvar_pair): a row along M2's gate straps, fed to them along the whole row; three units of 25.24 um fill M2's length west of D's riser, 30 um (the kit's largest side) across
XCDECB vc VSS sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=3 $ 3 x 1.671 pF = 5.0 pF in kolvar_out, next to the VSS pin: brings the total back to about 10 pF (VC's generator noise and start-up as before); joined to M2's east end by a 9 um metal4 route below the D bus
.ends kolvar_core
