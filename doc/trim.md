# Kolvar: the production trim

One tester insertion at 27 C and 1.8 V sets the band code F (3 bits) and the bias code B (4 bits).
Every row of the specification is taken after it, with both codes frozen. The steps are those of
the architecture ("The trim, as tester steps"); `kolvar/trim.py` carries them out, and each bench
runs them itself on its own die before it measures.

## Tester steps

1. 27 C, 1.8 V, PD = 0, B = 8. For F = 0 to 7: S21 from 1.5 to 2.5 GHz in 5 MHz steps (201 points).
   The peak is the largest sample, refined by the parabola through it and its two neighbours:
   f = f_i + (h / 2) (y_i-1 - y_i+1) / (y_i-1 - 2 y_i + y_i+1), with y in dB and h = 5 MHz.
   A largest sample on the first or last point of the sweep is no peak.
   Keep the F whose peak lies closest to 2.0 GHz. Distances equal to within 1 kHz are a tie, and a
   tie keeps the lower F.
2. With that F, for B = 0 to 15: S21 at 2.0 GHz. Keep the first B with S21 >= 11.0 dB.
3. Freeze F and B.
4. Print the S21 peak at the final codes (R22); a die whose final peak lies more than half a band
   step (half the smaller distance from the kept F's peak to a neighbour's, in step 1) from
   2.0 GHz is reported (`final_peak_reported = 1`), not failed.
5. The die fails trim and is scrapped (R8) when:
   - no F has a peak;
   - the kept F is an end code (0 or 7) whose peak lies more than half a step from 2.0 GHz. The
     step is the band step of this die: the distance from the end code's peak to the peak of its
     neighbour code (1 or 6). An end code with no neighbour peak fails too;
   - no B reaches 11.0 dB;
   - the kept codes' sweep has no peak.
   A failed trim raises `TrimFailed`; a bench then exits non-zero and prints no figures.

## How the benches run it

Two ngspice runs on the die of the sign-off header (process corner, mismatch sample, seed):
`benches/trim.cir` writes step 1's eight sweeps (`trim_band_F.txt`, B = 8); `kolvar/trim.py` keeps
F; then `benches/trim_bias.cir`, at that F, writes a sweep from 1.5 to 2.5 GHz at each B = 0 to 15
(`trim_bias_B.txt`). Step 2 reads each sweep's 2.0 GHz sample (the 101st point, 1.5 GHz + 100 x
5 MHz); step 4's final peak is the kept B's sweep's peak. So the deck measures step 2 at the kept F
only, as the tester does. (The first cut measured S21(2.0 GHz) at every F and B in one run: 137 .sp
analyses, whose plots filled 4.8 GB once the core was extracted; Kolvar design failures.) The codes
are applied by altering the gains of the fixture's logic sources (VCVS from VDD with gain 0 or 1),
so the circuit stays the same. Every plot is destroyed once written.

The trim run also checks its operating point at B = 8, F = 3 (R10): the core current and IREF from
`op` against the settled values of a 20 us supply-ramp transient, within 2%; a log with ngspice's
transient operating-point fallback ("Note: Transient op started") fails.

Every later run of the same bench uses the same header (same seed) and the same macro; the
terminations are ideal elements that draw no mismatch. Each measurement run first re-measures
S21(2.0 GHz) at 27 C and 1.8 V with the frozen codes; it must equal the trim run's value within
0.01 dB, or the bench fails (not the same die). Only then does it move to its own temperature
(`option temp`) and supply (an alter of VDD, which the logic 1 levels follow).

`make trim DIE=...` and `make bench` go through `signoff sim`, so the trim sees the sign-off's own
corner header: the kit's ss and ff library sections carry nominal resistors and capacitors (R8).
Outside the sign-off (no SIGNOFF_HEADER) the trim refuses to run.

## Functions (kolvar/trim.py)

| function | does | raises |
|---|---|---|
| `sweep_frequencies()` | the 201 frequencies of step 1 | |
| `peak(freq, s21_db)` | the refined peak, or None on the sweep's edge | |
| `choose_band(peaks_hz)` | step 1's F | TrimFailed |
| `choose_bias(s21_2g_db)` | step 2's B | TrimFailed |
| `decide_band(freq, band_s21_db)` | step 1: a `Trim` with F, the peaks and the half band step | TrimFailed |
| `decide_bias(trim, freq, bias_s21_db)` | steps 2 and 4 from the sweeps at the kept F: B, S21(2.0 GHz), the final peak | TrimFailed |
| `decide(freq, band_s21_db, bias_s21_db)` | both | TrimFailed |
| `run_trim(rundir, strict_op, inductors, netlist)` | runs benches/trim.cir and benches/trim_bias.cir and decides: (`Trim`, op-check error) | TrimFailed, NgspiceError |
| `check_same_die(trim, s21_2g_db, where)` | the measurement run's same-die check | NgspiceError |

`python3 -m kolvar.trim` is the trim as a sign-off command bench; it prints `band_code`,
`bias_code`, `trim_peak_ghz`, `s21_2g_trim_db` and `trim_op_err_pct`.
