# Kolvar design failures, by block: what failed, its cause, its fix

Figures are those of the design-time runs that met each failure. Where they name ss or ff, those
runs used design-time corner headers built from the same kit sections as the sign-off's ss and ff
corners (the kit's ss or ff devices with high or low resistors and capacitors).

## Core: M1's gate shorted to the G port
- **What failed:** M1's gate was tied to the G port (Cblk bypassed; DC current in Lg).
- **Cause:** the inner node was named `g`; SPICE names are case-insensitive, so it was the port `G`.
- **Fix:** inner gate node `g1`.

## Core input: input Q far below target
- **What failed:** with Cex = 0.86 pF, Qin (vgs/vs at 2 GHz) was 0.59 and S21 3 dB low.
- **Cause:** the device's part of Ct was guessed as Cgs + 2 Cgd = 0.5 pF; the stage's Zin gives about 0.21 to 0.27 pF.
- **Fix:** Ct read from Zin (AC), Cex = 0.60 pF; the sizing script corrects Cex with an AC run of the stage until Ct meets the kept Qin.

## Core input: a lower input Q made the noise worse
- **What failed:** Cex = 0.70 pF (Qin near 0.88) raised the worst NF from 2.30 to 2.45 dB and the trimmed current to 5.0 mA.
- **Cause:** the device term grows as 1/Qin^2 faster than the Lg loss falls (the optimum is near Qin = 1).
- **Fix:** back to Cex = 0.60 pF.

## Core reference mirror: top code short of its current
- **What failed:** with N = 41 the top code gave 7.6 mA, not about 8.5 mA.
- **Cause:** Ls's series loss (1.26 ohm) degenerates M1 by up to 10 mV.
- **Fix:** N = 44 (132 : 3 fingers): 8.12 mA.

## Output tank: band centred on the tank
- **What failed:** with the tank at 2.0 to 2.2 GHz, the mid-code S21 peak was at 1.84 to 1.90 GHz.
- **Cause:** the input network's slope pulls the peak 12 to 15% below the tank at Qin near 1 (more than the 7 to 11% of the design review, R3).
- **Fix:** Ld 4.0 -> 3.25 nH and C1 tuned; the tank sits at 2.28 GHz at F = 3 for a 2.0 GHz peak.

## Band bank: the ss die failed the trim
- **What failed:** with 0.15 pF units and C1 = 2.0 pF the ss die kept the end code F = 0 (peak 2.01 GHz) and reached only 10.57 dB at B = 15 (no trim).
- **Cause:** the high-F codes are compressed (the input network sets the peak when the tank is far above it), the ss MIM corner (+11.5%) moves the peak down about 5%, and the constant-gm IREF is 14% low at ss.
- **Fix:** 0.165 pF units (S21-peak range +-9%), C1 1.8 pF, Ld 3.25 nH: ss trims at F = 1, B = 13; ff at F = 5.

## Core reference mirror: the ss die no longer trims (found after the R17 estimates)
- **What failed:** `signoff sim signoff/kolvar.toml trim --corner ss --samples 0` exits with "no bias code reaches 11.0 dB at 2.0 GHz": best 10.44 dB at F = 0, B = 15 on the first cut with the R17 estimates (commit 9f52982), 10.24 dB after the wide-swing mirror and the re-centred DAC. Every bench at ss then fails its trim.
- **Cause:** at its band code (F = 0, the bank's end code, where the input network rather than the tank sets the S21 peak) the ss die needs about 11.7 mA of core current for 11.0 dB at 27 C (design-time AC runs with extra current into nr), 2.2 times the tt die's trimmed 5.29 mA; IREF is 15% lower at ss, so 2.6 times in DAC steps. The constant-gm bias lowers gm with the high resistors, and the high MIM corner lowers Qin, at the same corner. The architecture's budget (core at most 8.5 mA at the top code at tt) allows 1.54 times the tt trim at B = 15 (8.15 mA at tt, 7.0 mA at ss); with a mid-code tt die and 0.3 dB steps no linear 4-bit DAC spans 2.6 times.
- **Fix (lead, after a split by corner):** a design-time trim of the tt die with the ss devices alone kept B = 6 (tt B = 5), and with the high resistors and capacitors alone B = 12: the passive corner is the cause. The high MIM corner lowers the untrimmed input network's resonance below the band; the band rule (peak closest to 2.0 GHz) then picks a higher tank, and the stagger costs 0.7 to 1 dB where S21 per bias code is already flat. Cex 0.60 -> 0.52 pF (Ct back near 0.81 pF with the R17 wiring) and Lg 7.4 -> 6.6 nH put the input resonance at 2.15 GHz at tt and about 2.1 GHz at the high MIM corner; the ss die then needs 1.7 times the tt die's legs, and 2 base legs (4 before) put tt at B = 7, ss at B = 13, ff at B = 4 (`signoff sim signoff/kolvar.toml trim --corner tt|ss|ff`, schematic). Lg 6.2 nH or Cex 0.56 pF moved nothing further.

## Core reference mirror: the VC generator as one low-W/L diode tracked temperature the wrong way
- **What failed:** with VC from a single nfet_01v8 diode of w = 0.42 and l = 1.85 on one DAC unit, the cascode node x moved from 0.21 to 0.62 V over corners, codes, temperature and supply, leaving Mref 0.07 V, XMRC 0.09 V and the VC leg 0.02 V over Vdsat at their worst points (design-time DC op runs of the macro with the first cut's DAC).
- **Cause:** 1.3 V from one diode at 10 uA needs strong inversion, and under the constant-gm current its Vgs rises about 1.9 mV/K, while the limits on x (XMRC's saturation, the VC leg's compliance) fall with temperature.
- **Fix:** a diode of M2's length (w = 0.42, l = 0.15) near M2's current density, whose Vgs follows M2's and is nearly flat in temperature, on a res_high_po of 36.5 kOhm: VC +1.1 mV/K, x 0.32 to 0.64 V, margins 0.16 V (Mref), 0.06 V (XMRC, at B = 0), 0.02 V (VC leg at 105 C, 1.62 V; 0.23 V at -40 C).

## Core reference mirror: a low cascode node costs gain, noise and compression
- **What failed:** with x at 0.39 V (VC resistor 32 um) the ss die read 0.19 dB less S21 at equal current than with x at 0.58 V, and the tt die's input P1dB fell from -2.25 dBm (first cut, x 0.88 V) to -7.15 dBm, NF +0.1 dB.
- **Cause:** M1 at a lower Vds has less gm at a given current and leaves the saturation region sooner under a large gate swing.
- **Fix:** VC raised as far as XMRC's saturation and the VC leg's compliance allow (resistor 36 um, x 0.44 V at the tt trim): P1dB -6.47 dBm, NF 2.70 dB at tt. The rest is the wide-swing topology's: x must stay under Vgs(Mref) - Vdsat(XMRC).

## Core reference mirror: the core current still moves over 3% at -40 C
- **What failed:** over 1.62 to 1.98 V at -40 C the core current moves -3.6 / +3.2% (tt) and -3.7 / +3.3% (ff), over the +-3% target; at 27 C and 105 C it holds (ff at 27 C: -3.05%).
- **Cause:** IREF itself moves -3.1 / +2.7% at -40 C (output conductance in kolvar_bias, where no cascode fits at 1.62 V); the wide-swing mirror adds +-0.3 to 0.45% and the DAC +-0.14%.
- **Fix:** none in the core or the DAC; open (kolvar_bias). S21 drift stays at most 0.29 dB.

## Core reference mirror: the core current's mismatch after trim stays near 3%
- **What failed:** a 7-finger Mref (3 before) left the core current's sigma/mean over 30 trimmed samples at tt at 2.8% (3.1% before), not near 1%.
- **Cause:** IREF's own mismatch (1.9%) reaches the core unchanged, and the trim's step (about 8% of current) spreads the dies over three codes; the mirror's part falls only as 1/sqrt(fingers) (3.4% at 7 fingers) and each finger costs DAC current (0.30 mA at the tt trim).
- **Fix:** none beyond 7 fingers; open.

## Core output loss: mu short at ss
- **What failed:** mu was 1.065 at 0.1 GHz at ss with Rmu = 1.40 kOhm.
- **Cause:** the high-resistance corner raises Rmu and lowers the output loss.
- **Fix:** Rmu = 1.30 kOhm (mu 1.079 at tt, 1.072 at ss).

## Core MIM capacitors: above the generator's size
- **What failed:** Cblk, Cmu and the decoupling were single MIMs of 50 to 70 um.
- **Cause:** the kit's cap_mim_m3_1 generator stops at 30 x 30 um.
- **Fix:** units of 28.72 um with m.

## Band bank, bias and bias DAC: minimum-length logic leaked in power-down
- **What failed:** in power-down the bank's bit inverters at L = 0.15 drew 0.35 uA (ff, 105 C, F = 7); in the bias and DAC each PD and bit inverter at L = 0.15 leaked 75 nA (ff, 105 C, 1.98 V), six of them 0.45 uA.
- **Cause:** off-state leakage of minimum-length devices at 105 C (the PMOS in the bank's inverters; subthreshold nfet leakage in the bias and DAC, where the same leakage in the clamps XMND, XMPD, XMPU and the pull-ups XU<k> would also have pulled on the running loop).
- **Fix:** L = 0.5 on the bank's inverters (24 to 43 nA) and on every logic, clamp, pass and pull-up device of the bias and DAC (0.87 nA for bias + DAC at ff, 105 C, 1.98 V; XMND's leakage into the running loop 9 pA).

## Bias loop: IREF moved 9% over supply
- **What failed:** the first loop (NMOS unit w=4 l=1, PMOS w=16 l=2) moved IREF 9% over 1.62 to 1.98 V at tt, the loop itself 6%.
- **Cause:** output conductance: XMP1's Vsd and XMN2's Vds follow VDD, and XMNO's Vds swings from 0.33 to 0.83 V.
- **Fix:** L = 4 on all loop devices (NMOS w=16, PMOS w=32, the same W/L): -2.4 / +2.2%. A cascode does not fit at 1.62 V (pfet_01v8 needs 1.25 to 1.3 V of Vsg at -40 C).

## Bias start-up branch: a pfet of l=40 did not load
- **What failed:** the start-up pull-up written as one w=0.42 l=40 pfet stopped ngspice with "could not find a valid modelname".
- **Cause:** the kit's pfet_01v8 bins stop at L = 20.
- **Fix:** L = 20 devices in series.

## Bias start-up branch: thin margin on its settled current
- **What failed:** with two L = 20 pull-ups in series the settled start-up branch current was 82 nA at ff, 105 C, 1.98 V, within 20% of the 0.1 uA target.
- **Cause:** the pull-up's Vsg is VDD - V(kick), 1.4 V there.
- **Fix:** three in series (L = 60): 54 nA at worst; start-up at ss, -40 C, 1.62 V, run again, still takes 1.6 us.

## Benches: trapezoidal integration rang on the IREF monitor (a bench hazard, not a circuit fault)
- **What failed:** in a transient, the IREF monitor current alternated sample by sample between 9.46 and 10.59 uA while v(kick) and v(pg) were constant; the window average (10.02 uA) was right, a point sample 6% off.
- **Cause:** trapezoidal ringing on the current into a capacitive node (the DAC's IREF line, about 25 pF of gate).
- **Fix:** gear integration (`option method=gear`) in the start-up decks; the other benches read op-check currents as the mean of the ramp's last tenth, never a point sample.

## Trim bench: no per-band-code output file
- **What failed:** the trim deck wrote no trim_band_F.txt.
- **Cause:** `wrdata trim_band_$fc.txt` takes "fc.txt" as the variable's name, and `${fc}` is not substituted.
- **Fix:** `trim_band_{$fc}.txt`. The runner caught it (an error line, then "no such output").

## iip3 bench: tones on during the supply ramps
- **What failed:** the first iip3 run (with an ideal stand-in bias) took 8 minutes and failed its row bound (1.37 M rows).
- **Cause:** the tone source was on during the supply-ramp transients of the op check, so those 20 us ran at RF steps.
- **Fix:** the tones are gated by Vton, set to 1 only before the tone transient.

## iip3 bench: uneven time steps with the tighter tolerances
- **What failed:** with the tighter tolerances the bench failed "uneven time steps in the FFT window" in a one-tone window near compression (steps of 2.1 to 5 ps).
- **Cause:** ngspice cuts its step where the waveform bends hard.
- **Fix:** one-tone windows (one strong tone, its own amplitude only) accept uneven steps and are interpolated onto an even grid; two-tone windows must still be even; the tone run's row bound went from 1.2 to 2 times t_stop / 5 ps.

## Noise-figure test: expected value of the attenuator at 27 C
- **What failed:** the 27 C attenuator test's expected value was written as 10 log(1 + (L - 1) T/T0) = 6.11 dB; ngspice gave 6.149 dB.
- **Cause:** the source resistor is at T too, so inoise^2 = 4 k T Rs L and NF = 10 log(L T / T0) = 6.149 dB.
- **Fix:** the test's formula (the 6.13 dB of the design review, R11, is the other form).

## Noise fixture: the source resistor was not at 290 K
- **What failed:** the noise fixture's source at instance `temp=16.85` read 0.39 dB of NF by itself.
- **Cause:** ngspice 45 takes a resistor's instance temp X as X + 300.15 K for its noise, whatever the circuit temperature.
- **Fix:** `dtemp = 16.85 - t_meas`, with t_meas the noise run's temperature (kolvar/dut.py).

## iip3 bench: no column for M2's gate after it moved to VC
- **What failed:** the iip3 bench stopped with "tones.txt: no column v(xdut.xcore.vc)".
- **Cause:** the bench reads the terminals of M1, M2, Cex, Cblk and C1 from the core's netlist, and M2's gate is now the inner node vc, which the deck did not save.
- **Fix:** benches/iip3.cir saves and writes v(xdut.xcore.vc).

## Core input: S11 at the ff corner short of its -10 dB target (three attempts on Ls and Lg alone)
- **What failed:** with Lg 6.6 nH the input resonance sits at 2.15 GHz (tt) to 2.2 GHz (ff) and Re(Zin) at 37 to 42 ohm, so S11 is worst at 1.83 GHz: -8.5 dB at ff, -10.1 dB at tt (sp at the nine points of each corner, schematic); the row (-8 dB) holds, the stretch and the design target (-10 dB) do not.
- **Cause:** the resonance is placed above the band for the ss die's gain (entry above); Re(Zin) = gm Ls / Ct plus the inductors' loss stays under 50 ohm.
- **Attempts (design-time sp at tt, ss, ff, schematic):** 1. Lg 6.9 nH, Ls 1.15 nH: S11 -11.2 (tt), -9.7 dB (ff), but the ss die has no code (10.93 dB at B = 15). 2. Lg 6.6, Ls 1.15: ff -8.8 dB, ss no code. 3. Lg 6.6 or 6.9, Ls 1.3: ff -8.7 and -9.6 dB, ss no code (10.43 dB). Every step towards 50 ohm costs the ss die the gain it trims for.
- **Fix:** none kept then; met by the entry below (review R27), which gives the slow die its headroom first.

## Core input: centred in the band, with the slow die's headroom from the DAC (review R27)
- **What failed:** the entry above: the input resonance at 2.15 (tt) to 2.2 GHz (ff), S11 -8.57 dB at ff on the extracted core, and -7.58 dB with the double-counted MIM capacitance (R25) and VC's dropped wiring (R26) as they physically are.
- **Cause:** the slow die had no gain to spare at B = 15 (IREF 25 uA), while the macro drew 7.8 of its 16 mW: every step of the input towards the band centre and 50 ohm cost it its trim.
- **Fix, part 1 (headroom):** IREF 25 -> 35 uA (kolvar_bias's output 2.5 -> 3.5 units; the DAC's VC generator scaled with it). With Lg 7.5 nH, Ls 1.2 nH the ss die, which had no code at 25 uA (10.25 dB at B = 15), trims at B = 13 (`signoff sim signoff/kolvar.toml sp --corner tt,ss,ff --at temp=27 --at vdd=1.8 --samples 0`, extracted core).
- **Attempts at the centre (same command, extracted core, IREF 35 uA; NF is at tt, the worst over the band):**
  1. Cex 0.47 pF, Lg 7.8, Ls 1.0 nH: resonance 1.98 GHz at tt (1.96 ss, 2.02 ff), S11 -14.8 / -14.8 / -12.4 dB (tt / ss / ff); NF 2.57 dB, the worst at 2.17 GHz (2.07 dB at 1.83 GHz).
  2. Cex 0.40 pF, Lg 8.6, Ls 1.1 nH (a higher Qin): resonance 1.97 GHz, S11 -14.4 / -14.4 / -14.0 dB, 4.34 mA at tt; NF 2.56 dB.
  3. Cex 0.535 pF, Lg 7.5, Ls 1.2 nH (a lower Qin): resonance 2.05 GHz, NF 2.52 dB at 6.0 mA, and the ss die has no code again (10.49 dB at B = 15).
- **Then, on both extractions (R25) with VC's and the gate's wiring as drawn (RVC 2.7 ohm, RGATE 0.56 ohm, R26):** Lg 7.6 nH left the ff die on the shielded extraction at the band code F = 5 with its S21 peak at 1.97 GHz: S21 least 10.06 dB at 105 C, 1.62 V (droop 0.68 dB). Lg 7.8 nH puts the resonance a little lower (2.02 GHz at tt): that die keeps F = 4 and 10.89 dB. With IREF 35 uA one ss mismatch die of 30 (sample 25, -40 C, 1.62 V) had no code: its band peaks at F = 0 and 1 lay 20 MHz either side of 2.0 GHz, the rule kept the end code F = 0, where the tank stands above the ss input's resonance and costs 0.45 dB, and B = 15 gave 10.74 dB (`make signoff`, first run). Ld 3.15 -> 3.10 nH alone left it at B = 15, out of the one-code margin. IREF 40 uA (4 units) put the ss dies at B = 10 to 13, but then the inductor-tolerance run (R19, with its design values mended: entry below) left the ss die with Lg +5% no code (10.93 dB at B = 15: the band rule kept a tank staggered against the lower input resonance). IREF 42.5 uA (4.25 units) trims all six cases at ss (B = 9 to 12).
- **Kept:** Cex 0.47 pF, Lg 7.8, Ls 1.1, Ld 3.10 nH, IREF 42.5 uA (the figures are in "Kolvar core: design", Input network centred).
- **What stays (the NF target at tt, 2.3 dB; 2.58 dB kept):** the NF rises across the band (2.07 dB at 1.83 GHz to 2.54 dB at 2.17 GHz at tt, attempt 1): above the input resonance the front end's gain falls while the device's noise rises as f^2, and Lg's own loss (Q = 10, about 9.8 ohm) is the largest single term (a hand noise run of the tt die with Lg lossless: 1.67 dB at 2.17 GHz). A resonance higher in the band lowers the NF at 2.17 GHz and raises S11 at 1.83 GHz: Lg 7.1 nH gave 2.31 dB with S11 -10.1 dB at ff, no margin for the shielded extraction (R25), whose resonance sits about 25 MHz higher. Neither Qin (attempts 2 and 3) nor a doubled Cblk (10 pF, which saves 0.6 nH of Lg: -0.07 dB on the schematic core) gives the 0.2 dB. The target stands on signoff/pending with its best figure.

## iip3 bench: the ff die stopped at +5 dBm
- **What failed:** with IREF 40 uA the iip3 bench at ff (schematic core, F = 6, B = 2) stopped with "Timestep too small; trouble with node xdut.xcore.x" at 401 ns, the one-tone level of +5 dBm (`make signoff`, second run of this issue); tt and ss ran.
- **Cause:** at that drive the cascode node x swings between two nearly-off devices; with ngspice's default truncation-error control (trtol = 7) and the sign-off's HSPICE-compatible behaviour the step collapsed there. A 1e12 ohm rshunt on every node did not help; the same deck without the sign-off's start-up file ran.
- **Fix:** trtol = 1 for the tone transient (shorter steps, integration still trapezoidal, no damping): every corner runs, IIP3 at tt and ss moves by 0.01 dB (`signoff sim signoff/kolvar.toml iip3 --corner tt,ss,ff --samples 0`).

## Inductor-tolerance bench: its design values were the old ones
- **What failed:** after Lg, Ls and Ld changed (review R27), `make datasheet`'s inductor-tolerance run at ss stopped: "end band code 0 kept with its peak at 1.9755 GHz" in the Ld +5% case, and at tt the Lg -5% case read S11 -9.14 dB.
- **Cause:** kolvar/inductors.py held its own copy of the design values (6.6, 1.0, 3.25 nH), so its cases were +-5% of the old inductors: Ld +5% was 3.41 nH, 10% over the new 3.10 nH, past the bank's range; Lg -5% was 6.27 nH, 20% under 7.8 nH.
- **Fix:** the bench reads the values from the top level's `.subckt kolvar` line (kolvar.inductors.design_values, which the datasheet's pin table uses too), with a test.

## Core output loss: mu short of 1.08 at the high-resistance corner
- **What failed:** mu least 1.068 at ss, 105 C, 1.62 V, at 0.1 GHz, with Rmu 1.30 kOhm (R20's target is 1.08).
- **Cause:** at 0.1 GHz C1 looks into Ld, nearly a short, and only Rmu loads OUT; the high-resistance corner raises it 14%.
- **Fix:** Rmu 1.09 kOhm (l = 3.5): mu 1.082 there, for 0.05 dB of S21.

## Bias DAC: legs of 2.5 units shared no unit with the diode
- **What failed:** the re-centred DAC had legs of w = 80, nf = 10 beside a diode and VC leg of w = 32, nf = 4: no one unit for a common-centroid array, and 19 legs of 320 um2 of gate (about 50 pF on the IREF line).
- **Cause:** the larger Mref needed 2.5 times the leg current, taken by widening the legs only.
- **Fix:** one unit for the diode, the VC leg and every leg, w = 40, l = 2, nf = 5 (W/L 20 at 25 uA: the first cut's inversion level), with the bias's output device at 2.5 of its units so that IREF = 25 uA; the array is a quarter of the area and of the IREF line's capacitance.

## Bias DAC layout: the diode off its legs' centroid (review R28)
- **What failed:** the DAC's 5 x 4 unit array had no centre slot: the diode sat 4.83 um south of every group's centroid (IOUT's 5.37 um off at the tt code B = 7), and the VC leg in a corner 31.7 um from the diode.
- **Cause:** an even number of rows; the placement put the diode and bit 0's leg in the innermost slot pair, so the point symmetry that cancels a gradient was about a point between them.
- **Fix:** a 5 x 5 array (six inner dummies), the diode in the centre slot, every group in point-symmetric pairs about it, bit 0's leg and the VC leg in the two slots beside it; the layout script refuses an array without a centre slot. The cell grows one unit row north (88.8 x 79.3 um), its terminals in place (Kolvar bias and bias DAC: design, the array as drawn).

## Benches: the ramp transient's IREF did not settle at ss, -40 C, 1.98 V
- **What failed:** `sp` at ss, -40 C, 1.98 V stopped with "i(v.xdut.viref) still moves at the end of the ramp transient": IREF read 9.4 falling to 8.8 uA over 14 us against 7.20 uA from `op`, while the start-up bench (gear) settled at 7.204 uA.
- **Cause:** trapezoidal ringing on the IREF monitor (the entry above), made larger by the DAC's wider legs on the IREF line.
- **Fix:** gear integration for the supply-ramp transients of the trim, sp and iip3 decks; the iip3 tone transient stays trapezoidal.

## Benches: the extracted core filled ngspice's memory
- **What failed:** on the extracted core nine of 27 sp runs were killed (exit -9) and others warned "approaching max data size: 4185 MB"; the trim alone took 69 s and 4.8 GB.
- **Cause:** the trim deck kept every plot of its 137 .sp analyses, each with some 20,000 vectors of the extracted core's nodes and device internals, and the ramp transients kept every node.
- **Fix:** transients `save` only the currents they write (then `delete all` for the .sp analyses), every plot is destroyed once written, and step 2 is measured as the tester does, at the kept band code only (16 sweeps, which also give step 4's peak): the sp bench takes 46 s and 0.56 GB at tt.

## Core input: the extraction left the ss die at the top bias code
- **What failed:** on the first extracted core the ss die trimmed at F = 1, B = 15 (tt 2/8, ff 4/4).
- **Cause:** the extraction put 58 fF between g1 and S (over Cex's plates and the g1 straps over the S plate), which the wire-load estimate did not carry, and 18 fF g1-x: Ct rose about 0.05 pF more than estimated.
- **Fix:** Cex 0.52 -> 0.47 pF, given back as the technique intends: tt F = 3, B = 7; ss 1, 13; ff 4, 4 on the extracted core.

## Layout: a smaller Cex broke the pair block's wiring
- **What failed:** Cex redrawn at 15.97 um on its old centre: LVS "port S lacks 1 cap_mim_m3_1 bottom plate", g1 split in two nets, and met4, capm spacing errors.
- **Cause:** the straps meet Cex at fixed coordinates on its east and south edges, which moved 0.6 um inwards.
- **Fix:** the centre moves by half the change in side, so the east and south edges stay put, and the west g1 link reaches 1.5 um further; DRC and LVS pass at 15.97 and 15.18 um (14.5 um opens g1 again: not used).

## Layout: Cex under 14.5 um still opened g1
- **What failed:** with the VC decoupling beside M2 (review R26) drawn, Cex at 11.0 um failed LVS: g1 in three nets (Cblk's top plate and Rbig on one, Cex and M1 on another).
- **Cause:** the west g1 link ended at a fixed 5.5 um, while Cex's west edge moves east as its side shrinks (its east and south edges stay put).
- **Fix:** the link ends 2.2 um past Cex's top plate's west edge, and the hub's metal4 reaches down to 0.4 um over S's plate: `make layout && signoff run signoff/kolvar_core.toml` passes at 11.0, 15.18 and 17.2 um.

## Layout: D's band beside VC's band
- **What failed:** the first drawing of R26's VC band (metal3 + metal4, 0.35 um north of D's metal3 + metal4 band over M2's drains) had 8 Magic DRC errors (met4.5a, met4.5b: 0.4 um next to wide metal4); moved to 0.9 um, the extracted D-to-VC was still 34 fF (28 fF before R26).
- **Cause:** D's metal4 band ran 64 um beside VC's metal4 (sidewall capacitance).
- **Fix:** D's band over M2 is metal3 only (metal3 + metal4 from its riser on) and VC's band lies 0.9 um from it: D-to-VC 30 fF on the whole core (D's band adds about 1 ohm of drain resistance, in series with a current source).

## Layout: the kit's generator draws res_high_po l = 0.5 under its rule
- **What failed:** XR2 (res_high_po_5p73, l = 0.5) gave one Magic DRC error (P+ poly.1a asks 0.35 um of body, the generator draws 0.34).
- **Cause:** the generator's rounding at the shortest length.
- **Fix:** l = 0.51 in the schematic and the layout (R2 up about 1%).

## Layout (macro): G's pad too close to the core's corner MIM
- **What failed:** the macro's first cut gave two Magic DRC errors, capm.11 (MIM spacing to unrelated metal3 < 1.34 um), at the core's south-west corner.
- **Cause:** G's pad (metal3 + metal4 + metal5) west of the core had its east edge 1.0 um west of the core, 1.27 um from Cblk's corner unit, whose cap layer starts 0.27 um inside the core.
- **Fix:** the pad's east edge 1.5 um west of the core; a 2.2 um metal3 strip joins it to the core's G pin along its length.

## Model: the compiled model lost the tank capacitance
- **What failed:** the first model bench run at tt read the model's S21 at 2.0 GHz up to 3.0 dB under the circuit's, while the fit's own equations (kolvar/model.py) were within 0.24 dB; S11 agreed to 1e-8 dB.
- **Cause:** in the compiled module the contribution `I(d, vss) <+ cd * ddt(V(d, vss))` had next to no effect: the model with cd read about what the equations give with cd = 0 (1.60 against 1.66 dB at F = 4, B = 0), and with cd set to 1e-18 F model and equations agreed. Seen with OpenVAF and ngspice 45 here; not traced further.
- **Fix:** cd from d to VDD (an AC ground, as VSS): the model then equals its equations to 1e-5 dB at 2.0 GHz (F = 4, B = 0), as it is and with cd, cout, gd, rmu, c2, cf, and cgp with css, varied in turn. The model bench compares the simulated model, not its equations, with the circuit, so a loss like this shows in its figure.

## Model: a loss resistor fitted to nearly 0 ohm
- **What failed:** the fit drove r2 (in series with c2 at the output) to 5e-13 ohm.
- **Cause:** the fit's bound was 0; the equations do not mind, a simulator's matrix does.
- **Fix:** r2 >= 10 ohm and rmu >= 100 ohm in the fit.

## Model: S21 at the low bias codes missed by 0.4 dB at ss
- **What failed:** the first fit (gm, Ct and the cascode's loss per bias code) left S21 at 2.0 GHz 0.41 dB under the circuit's at B = 0, ss, -40 C, 1.62 V (0.24 dB at tt), and weighting S21 by its own size did not help (0.43 dB).
- **Cause:** the transconductance has a phase of its own: M1's current reaches the drain through the cascode node's pole, gm2 against that node's capacitance, lower at low current.
- **Fix:** a time constant tau per bias code (fitted 23 to 40 ps at ss): the worst S21 error fell to 0.03 dB at tt, ss and ff.

## Model: tau as a derivative inside the limiting term took the drain noise away
- **What failed:** with tau written as y = tanh(gm (v - tau dv/dt) / imax), the model's NF in ngspice read up to 0.8 dB under its equations' (0.98 against 1.75 dB at tt, F = 0, B = 15).
- **Cause:** not traced further: the drain noise on the branch d-s came out short in the compiled model once that branch's current held a time derivative.
- **Fix:** the pole on a node of its own (x: V(x) + tau dV(x)/dt = V(g, s)), which the limiting term reads: model and equations agree (NF error against the circuit 0.11 dB at tt, worst over the band and the codes).

## Model: IIP3 and P1dB missed by 1.5 dB at the code where the circuit's IIP3 peaks
- **What failed:** the model bench's first sign-off run (`make signoff`, 2026-12-24) read model_iip3 and model_p1db 1.54 dB at ss, -40 C, 1.62 V, B = 5 (circuit IIP3 +13.8 dBm, P1dB -4.8 dBm: a gap of 18.5 dB); tt and ff kept 0.30 and 0.68 dB.
- **Cause:** two. The fit held k3 at most 0.30 on the compressive branch, where the bare limiting function's IIP3 - P1dB is about 14.7 dB; and the fit set imax by scaling, which holds only while the IM3 at the two-tone levels is cubic: near a3 = 0 the fifth-order term takes over, and moving imax moved the gap by 1.4 dB.
- **Fix:** k3 up to 0.325 (a3 still below 0; the bare function's gap near 20 dB) and, after the fit, up to three runs of Newton steps on both errors at once with every instance measured (kolvar/model_large.py, refine): 0.13 dB at ss B = 5 (`signoff sim signoff/kolvar.toml model --corner ss --samples 0`); tt and ff unchanged, where the middle codes' error is the limiting form's floor on IIP3 - P1dB.

## Layout (bias): a via1 array on a ring strap had no room for its cuts
- **What failed:** the first build of kolvar_bias ended with Magic's "CIF error in cell kolvar_bias, layer VIA1: no room for contacts in area" while writing the GDS; DRC and LVS say nothing of a cut that is never written.
- **Cause:** the via1 area from XMNO north half's VSS strap to the VSS riser was drawn as tall as the guard-ring strip under it (0.17 um); a via1 cut needs 0.26 um with its enclosure.
- **Fix:** one via1 array over the riser's whole metal1 and metal2 block; the build (layout/kolvar_bias.tcl) now writes its GDS with no feedback entry.

## Layout (bias): metal1 notches beside the start-up stack's stripes
- **What failed:** DRC m1.2 / met1.2 (4 in KLayout's deck, 12 in Magic's rules) where XMSP2's and XMSP4's end stripes meet their vias.
- **Cause:** the bridges from the 0.42 um tall stripes to the via squares were 0.3 um tall, which left notches of 0.06 to 0.1 um between stripe, bridge and via square.
- **Fix:** bridges as tall as the stripes, over the via squares: DRC clean.

## Layout (bias): the risers crossed one side of the matched pair
- **What failed:** the first drawn cut (commit ebbe8be, DRC and LVS clean) took ns, pg, kick and IREF north on metal3 over XMN2B and nothing over XMN2C: the metal over the pair row was not symmetric about XMN1. No bench can show it (the kit's mismatch model has no such term; IREF was the same to 5 digits).
- **Cause:** the risers started from the pair's tracks and gate bar at the nearest free x, west of XMNO's north half.
- **Fix:** ns and pg leave their tracks over the west dummy, kick leaves from the plate north of the row, IREF runs west past the row's end to its pin; the only metal3 over active units is the two VSS risers, mirrored about XMN1 (Kolvar bias and bias DAC: design, Layout).

## Macro: D's route took the tank's inductance and the slow die's gain
- **What failed:** drawn as one cell, the macro brings D from the core's north edge to its south pad over 334 um (metal4 + metal5, 12 um): 0.25 nH and 0.53 ohm in series with Ld and 81.8 fF more on D (the macro's extraction against the core's). The sign-off simulates the leaves, so none of it reached a row; a copy of the macro's bench moved the S21 peak 3.6% down (1.96 to 1.89 GHz at tt).
- **Cause:** the tank's inductance and capacitance both grew; with Ld cut to give the same resonance, the tank's larger C asks for a smaller L, and the gain at 2.0 GHz falls with it: the top level with the routes and Ld 2.70 nH (sp, 27 C, 1.8 V, extracted) kept the band codes (F = 3 / 1 / 4 at tt / ss / ff) but the ss die needed B = 13 of 15 (B = 11 before), too near the top code for its mismatch dies.
- **Fix:** the top level carries each route's R and L and the macro's added C (spice/kolvar.spice), and Ld at the D pad is 2.74 nH (2.99 nH with the route). On the way: 2.85 nH put the ss die's peak at F = 1 to 1.99 GHz, towards F = 0, the window's edge; 2.78 nH kept the ss die at F = 1, B = 11 with its peak at 2.01 GHz, but the inductor-tolerance bench (R19, `make datasheet` after `make signoff`) then left the ss die with Lg +5% at F = 0 with no code (10.98 dB at B = 15): its band peak at F = 0 (2.015 GHz) lay nearer 2.0 GHz than F = 1's (1.975 GHz). 2.74 nH keeps F = 3 / 1 / 4 and B = 5 / 12 / 2 (tt / ss / ff, 27 C, 1.8 V), every inductor case trims (ss B = 9 to 13), and the 30 ss mismatch dies at -40 C, 1.62 V keep F = 1, B = 10 to 13 (`signoff sim signoff/kolvar.toml sp --corner ss --at temp=-40 --at vdd=1.62 --samples 30`).

## Benches: the planted start-up fault on the drawn bias left a floating net
- **What failed:** with the bias drawn and its extraction simulated, the planted fault (the start-up branch disconnected) first drew the start-up bench's reference run into an operating-point fallback ("Transient op started"), so the start row had no value rather than a failing one (a crash is no catch).
- **Cause:** the fault, drawn in the layout and the schematic alike, leaves the injector's drain on a net of its own (su_open); the reference run removes the start-up branch's devices and the capacitors on its xstart_* nets, which left su_open with five capacitors and no DC path.
- **Fix:** the reference run also drops the capacitors of a net that the removal leaves with capacitors alone (kolvar/startup.py, without_start; a pytest case): the faulty die reads start_ratio 1.5e-6 at tt and the start row fails, as it must.

## Core input: the slow die against a ground return (review R31)
- **What failed:** with 0.1 nH (Q = 10) between the macro's VSS and the ports' ground (the top level's lgnd), or with Ls at +10%, the nominal ss die could not trim: with Ls +10% it reached 10.97 dB at B = 15, short of the trim's 11 dB (`signoff sim signoff/kolvar.toml returns --corner tt,ss,ff --at temp=-40 --at vdd=1.62 --samples 0`, sign-off's extraction, 2026-12-25, Ls 1.1 nH). The nominal ss die itself kept B = 12 of 15 with its final peak reported (R34).
- **Cause:** the stage's transconductance is bounded: Id = gm Vs / (j w Ct (Rs + gm Ls / Ct)) tends to Vs / (j w Ls) as gm grows, so S21 flattens at the top codes (ss: 0.07 dB a code at B = 15) and more current buys nearly nothing. A ground return in series with Ls lowers that bound further. The DAC's range was not the limit.
- **Attempts (trim at 27 C, 1.8 V in each case, nominal dies; the cases' codes from the same trim):** 1. Ls 1.0 nH: ss B = 10, every case trims (ss B = 8 to 12), but the tt die's final peak is reported (1.964 GHz, 36 MHz from 2.0 GHz against a half step of 26 MHz). 2. Ls 0.95 nH: tt F = 2, B = 4, ss 1, 9, ff 4, 2; final peaks 2.007 / 1.997 / 1.986 GHz, none reported; every case trims (B 2 to 11, F 1 to 5). 3. Ls 0.95 nH with Lg 7.6 nH (to put the input resonance back at 2.0 GHz, 1.971 GHz at tt with 7.8 nH): the tt die's final peak is reported again (1.971 GHz) for 0.05 dB of NF.
- **Fix:** Ls 0.95 nH, Lg 7.8 nH kept. At the nine points of each corner (`signoff sim signoff/kolvar.toml sp --corner tt,ss,ff --at temp=-40,27,105 --at vdd=1.62,1.8,1.98 --samples 0`, before the output lanes were redrawn): S21 least 10.43 dB (tt, -40 C, 1.62 V; 10.31 dB with 1.1 nH), S11 worst -12.70 dB, mu least 1.082, NF at tt 2.61 dB (2.55 dB with 1.1 nH: the tt die trims one code lower, 4.54 mA against 5.19 mA). Re(Zin) falls to 41 to 46 ohm.

## Macro: a VSS lane between D and RF_OUT was no return by itself (review R32)
- **What failed:** the first plan for R32, a VSS lane between the RF_OUT and D lanes, took nothing away on paper. Partial inductances of the lanes (layout/kolvar_macro.tcl's geometry, the calculation beside KRDO in spice/kolvar.spice): with the band's return down that one lane, the loops' mutual was 0.030 to 0.033 nH, k 0.3, against 0.058 nH for the lanes' mutual before; and as drawn, the core's VSS reached the macro only at its south bar, so no return current would run up any lane at all and the lanes' mutual (0.046 nH at the wider spacing) would stay whole.
- **Cause:** one return lane shared by both routes couples them through its own inductance; and a lane carries return current only if it joins the core's VSS at the far end too, where the tank's current enters the core.
- **Fix:** the tie (the core's VSS riser, beside its D bus where the band bank's VSS joins, carried up into the VSS run over D's run) and a second VSS lane on D's east side, the two lanes joined on the south edge and in the run: the return splits 44 / 33 / 26% (lane between, east lane, the core's south bar), the tank current's flux through RF_OUT's route is -0.008 nH per A (was -0.052 to -0.058), D-RF_OUT capacitance 0 (was 5.4 fF). In the top level: LRD 0.120 nH, LRO 0.142 nH, K 0.17 (Kolvar macro: design, RF routes).

## Macro LEF: `lef write -hide` obstructed each layer only where it is painted (review R33)
- **What failed:** the LEF written with `-pinonly` left, of the whole macro, li1 98%, metal1 96%, metal2 95%, metal3 63%, metal4 61%, metal5 89% unobstructed (tests/test_lef.py's check). With `-hide` instead, metal5 stopped at y 200.5 (the highest metal5), metal1 and li1 at the core's extent, metal2 at x 221.8.
- **Cause:** Magic's `-hide` obstructs, layer by layer, the bounding box of that layer's paint less the pins; `-hide` without `-pinonly` also turned each logic pin into its whole metal2 line.
- **Fix:** `-hide -pinonly` with the cell's OBS_BBOX property set to the macro's box (set after the .mag and GDS are written), which widens the obstruction to the whole macro on the layers with pins; li1 and metal1, which have none, rewritten as the macro's box by layout/kolvar_macro.tcl, which fails the build if a routing layer is missing from the OBS. tests/test_lef.py finds every layer closed but the pins and their spacing; the macro's sign-off passes its lef check.
