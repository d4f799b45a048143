# Kolvar benches: design and ngspice facts

Each bench is a Python driver (kolvar/) around plain ngspice decks (benches/) that a designer can
also run by hand in the bench's run folder (`ngspice -b DECK`). Benches run through `signoff sim`
(`make bench`, `make trim`), so they see the sign-off's own corner header and netlist. Every bench
trims its own die first, as the tester does (Kolvar: the production trim), freezes the codes, then
measures at its point (SIGNOFF_TEMP, SIGNOFF_VDD). A failed trim, a failed run or a failed check
makes the bench exit non-zero and print no figures.

| bench | driver | decks | prints |
|---|---|---|---|
| trim | kolvar/trim.py | trim.cir | band_code, bias_code, trim_peak_ghz, s21_2g_trim_db, trim_op_err_pct |
| sp | kolvar/sp.py | trim.cir, sp.cir, noise.cir | s21_min_db, s21_2g_db, s21_drift_db, s21_droop_db, nf_max_db, nf_max_norg_db, s11_max_db, mu_min, mu_min_ghz, core_ma, band_code, bias_code, op_err_pct |
| iip3 | kolvar/iip3.py | trim.cir, iip3.cir | iip3_dbm, iip3_hi_dbm, im3_slope, p1db_dbm, vmax_v, gain_db, abs_max_dbm, abs_max_below_sweep, abs_max_above_sweep, band_code, bias_code, op_err_pct |
| startup | kolvar/startup.py | trim.cir, startup.cir, startup_ref.cir | start_ratio (once per event), iref_ua, iref_reference_ua, core_ma, power_mw, pd_ua, startup_branch_ua, port_dc_shift_mv, bank_dc_delta_ua, bank_pd_delta_ua, band_code, bias_code, op_err_pct |

## The runner (kolvar/ngspice.py)

- The deck stack is $SIGNOFF_HEADER, $SIGNOFF_NETLIST (kolvar_core with band bank and DAC,
  kolvar_bias), then spice/kolvar.spice; without SIGNOFF_HEADER there is no stack and the run fails.
- One ngspice process on one thread a run (`set num_threads=1`).
- A run fails on a non-zero exit, an error line, a failed `meas`, the transient operating-point
  fallback ("Transient op started"), a missing, empty or garbled output, and more rows than allowed.
- No run is bounded in seconds. ngspice has no total step limit, so runs are bounded by counts: a
  fixed largest step in every transient, the iteration limits, ngspice's own abort on a too-small
  step, and the row count checked afterwards (`run(max_rows=...)`).
- The ramp of the op check (trim.cir, sp.cir, iip3.cir, model_tones.cir) is
  `tran 200n 20u 0 200n` with gear: 20 us, of which the settle test's tenths are 16 to 18 and 18 to
  20 us (10 points each), as with the 20 ns bound it had until the issue "Integration margins"
  (part 6). The bound limits only the flat part: ngspice's truncation-error control takes shorter
  steps where the currents move (about 60 points in the first microsecond, 60 more while the loop
  starts), and a current that still drifts at 16 to 20 us drifts the same at either bound, so the
  settle test fails as before (test_ramp_settle_test_at_the_decks_step runs both bounds on an RC of
  0.5 us, settled, and of 5 us, not settled). The settled currents equal the 20 ns bound's to 1e-9
  at tt and 1.3e-7 at ss, -40 C, 1.62 V (where the bias lines settle slowest). The sp bench's
  figures at the 27 points did not move: `signoff sim signoff/kolvar.toml sp` at the 27 points with
  the 20 ns bound and the sign-off run of the CI run of commit 5ce2b86 with the 200 ns bound agree
  to the printed digits (S21 least 10.476 dB, NF worst 3.275 dB, S11 worst -12.688 dB, every
  code; CI's cost, below).
- The sp deck at the trim point: when the measure point is the trim point (27 C, 1.8 V: each
  corner's point there and the 30 mismatch samples of s21_mismatch), part 2's op and ramp would be
  part 1's to the last digit (the same circuit, codes and point; the 2026-12-25 runs wrote equal
  ramp files). The deck compares the point itself (`if t_meas = 27 and v_meas = 1.8`), prints
  `meas_is_trim = 1` and runs them once; kolvar/sp.py then takes part 1's check and ramp (core_ma,
  mirror_gain) for the measure point, and fails the run when the deck's word disagrees with the
  run's point (dut.measure_is_trim).

## The noise fixture

- The source is `Vs` with `Rsrc vs rfin 50 dtemp={16.85-t_meas}`, t_meas being the noise run's
  temperature: the source resistor makes noise at 290 K at every run temperature. The load is
  `Rload rfout 0 50 noisy=0`.
- NF = 10 log10(inoise^2 / (4 k T0 Rs)) with T0 = 290 K fixed (kolvar/measure.py; the design review,
  R11). The port sources of `.sp` carry a noiseless 50 ohm, so NF is not taken with the ports.
- The source is held at 290 K by `dtemp`, not by an instance `temp=16.85` as the architecture
  (Benches and sign-off) writes it: in ngspice 45 an instance temp does not set the noise
  temperature (see ngspice 45 facts). The tests test_fixture_source_is_at_t0_at_every_temperature
  and test_instance_temp_is_no_noise_temperature_in_ngspice run both forms.
- The noise run alters RGATE to 1 mohm for a second sweep: nf_max_norg_db is NF without the
  gate-resistance estimate (R15).

## The iip3 measurement

- One transient with a 5 ps largest step (100 points a period at 2 GHz): two tones at 2.00 and
  2.02 GHz at -35 and -25 dBm per tone (each 10 ns of settling, then one 50 ns beat period), then one
  tone from -30 to +6 dBm in 1 dB steps (each 3 ns of settling, then a 5 ns window). Input powers are
  the available power of the 50 ohm source per tone.
- The tones sit on FFT bins (20 MHz bins over 50 ns, 200 MHz over 5 ns), so no window function is
  used. The two-tone windows must have even steps (2% spread allowed), since IM3 lies 80 dB under
  the tones at the lower level; the one-tone windows (one strong tone, its own amplitude only) may
  have uneven steps near compression and are interpolated onto an even grid.
- IIP3 is read at the lower level; the IM3 slope between the two levels must lie in 2 to 4 dB/dB or
  the bench fails (not the cubic term).
- The stepped P1dB reads compression 3 ns after each step: the slow shift of M1's gate bias through
  Rbig (about 0.5 us) is not in it.
- The tone transient alone runs at reltol 1e-5, abstol 1e-14, vntol 1e-8. The tones are off (Vton)
  until that transient, so the op-check ramps do not run at RF steps. The row bound is
  2 x t_stop / 5 ps.
- vmax_v is the largest voltage between any two terminals of M1, M2, Cex, Cblk and C1 at the input
  1 dB compression point (R14).
- abs_max_dbm, the absolute maximum RF input, is the one-tone level at which that largest voltage
  (one value a level, over the level's window) first reaches 1.98 V, interpolated between the 1 dB
  steps (`abs_max_level`). When the lowest level (-30 dBm) reaches it already, abs_max_dbm is that
  level, an upper bound, and abs_max_below_sweep = 1: at 1.98 V supply M2's drain sits at VDD less
  Ld's DC drop, so a few tens of millivolts of swing reach the limit (R14). When +6 dBm does not
  reach it, abs_max_dbm is +6 dBm, a lower bound, and abs_max_above_sweep = 1.

## The start-up bench (kolvar/startup.py)

- Events run (benches/startup.cir) on a copy of the sign-off netlist in which XSTART's ground return
  passes through `VSUMON`, a 0 V monitor: `i(v.xdut.xbias.vsumon)` is the start-up branch's current.
  In order, with gear integration, at the measure point: `op`; a 1 us supply ramp (0 to 20 us:
  settled IREF, core and supply current, start-up branch current, the RF ports' DC); a 100 us ramp
  (0 to 130 us); a power-down cycle (1 us ramp, PD high from 20 to 45 us, then released; the ports'
  DC read at 43 to 45 us); `op` with PD = 1 at the trimmed codes, whose supply current is pd_ua
  (R6: in power-down the cascode node between M1 and M2 is held only by leakage and a transient
  reaches the settled current only slowly, so the current is taken where it settles, not at a time
  in the transient); and the supply current at band codes F = 0 and F = 7, powered and in
  power-down (the design review, R7).
- The reference run (benches/startup_ref.cir) removes the XSTART line and kicks node `kick` with
  +10 uA for 2 us from 10 us, after a 1 us ramp (Kolvar bias and bias DAC: design, The kick node and
  the reference run).
- start_ratio (R9) is IREF settled after each event (1 us ramp, 100 us ramp, power-down release)
  over IREF settled in the reference run. A kick that leaves the loop off leaves no reference and
  the bench exits non-zero.

## ngspice 45 facts

- **Transient operating-point fallback.** A current source into a lone capacitor (`i1 0 1 1`,
  `c1 1 0 1n`, `op`) has no DC solution. ngspice prints on stderr, in order: "Warning: singular
  matrix", the notes and warnings of dynamic gmin, true gmin and source stepping failing, then
  "Note: Transient op started", "Note: Transient op finished successfully", prints v(1) = 1e4 and
  exits 0. The runner fails on "Transient op started"; test_fallback_of_a_real_run_fails runs that
  deck.
- **A failed meas.** `meas tran x when v(2)=5 rise=1` that never happens: stdout has
  "meas tran x when ... failed!", stderr "Error: measure  x  when(WHEN) : out of interval", exit 0,
  and later uses of the vector give "Warning from checkvalid: vector x is not available". The
  runner fails on the first two and on any line with the word "error".
- **No total step limit.** ITL5 (total transient iterations) is documented as not implemented.
- **A resistor's instance temp is no noise temperature.** A resistor with `temp=X` takes its value
  at X deg C (tc1 honoured), but its thermal noise is computed at X + 300.15 K whatever the circuit
  temperature, with or without ngbehavior=hsa: `Rsrc 50 temp=16.85` into a noiseless 50 ohm load
  gives F = 1.0931 (317.0 / 290, 0.39 dB) at -40, 27 and 105 C. `dtemp=D` gives noise at the
  circuit temperature plus D, so `dtemp = 16.85 - T` gives F = 1.0000 at -40, 27 and 105 C (the two
  tests named in The noise fixture).
- **Port sources** (`portnum`, `z0`) carry their 50 ohm in every analysis (op, ac, noise, tran), and
  that resistance makes no noise.
- **Element names are case-insensitive:** `Rl` and `RL` in one deck is "device already exists", an
  error line, and the run fails. The same holds for nodes: an inner node `g` of a subcircuit with a
  port `G` is that port.
- **nutmeg variables in file names:** `wrdata trim_band_{$fc}.txt` works; `trim_band_$fc.txt` reads
  a variable "fc.txt" (an error), and `trim_band_${fc}.txt` writes a file literally named
  "trim_band_$fc.txt".
- **After `noise`** the current plot is the integrated-noise plot; `setplot previous` reaches the
  spectral densities (inoise_spectrum).
- **`.csparam` values** reach `.control` as vectors ($&t_meas) after any number of analyses;
  `alter @vdd[pwl] = [ 0 0 1e-6 $&v_meas ]`, `alter eb3 gain=1` (a VCVS) and
  `alter r.xdut.rgate = 1e-3` all work.
- **`set appendwrite`** with wrdata repeats the header for each append; the reader skips a repeated
  header.
- **Trapezoidal integration** rings on a current into a capacitive node (the DAC's IREF line): a
  point sample can be 6% off while the window mean is right. The start-up decks use
  `option method=gear`.

## Run times

CI's cost (issue "Integration margins", part 6). The clean-clone CI run of commit 5ce2b86 (empty
HOME, 8 cores, 2026-12-25) took 27 min 59 s and 166 CPU-minutes (user + sys of `time .ci/run`;
203 before), against the issue's 130; on two cores (`taskset -c 6,7 .ci/run`, the same commit)
73 min 54 s and 143 CPU-minutes. By run folder (the ngspice runs' wall time under 8 busy
cores, from their files' times): the sp bench's trim 11 s, step 2 of the trim 13 s, sp.cir 12 s,
noise.cir 4 s a run, 186 such runs (150 in signoff/kolvar.toml, 27 shielded, 9 in the returns
bench); the model bench's tone transients 8 minutes a corner; iip3 2 minutes a corner; startup
under 1 minute. Kept: the ramps at 200 ns steps (above), the sp deck's trim-point check run once
where it would repeat (above), and the model bench's supply currents read from each .sp run's own
operating point (`option keepopinfo`, the same solution as a separate `op`). Tried and not kept:
step 2 of the trim at one .sp point a code (7.55 s against 8.05 s a run alone: the operating point
at each code, not the sweep, costs the time), and a reuse of the trim's runs across benches within a
sign-off run (each bench trims its own die, and benches share no results). The miss stands on
signoff/pending.

From `signoff sim signoff/kolvar.toml BENCH --corner tt --at temp=27 --at vdd=1.8 --samples 0` on
the schematic: trim about 2 s, sp about 7 s, iip3 about 77 s. The figures of these runs are in
Kolvar core: design, Figures from the benches.

## First-cut figures from design-time scratch runs (decks not kept in the repository)

Not sign-off figures. Both at tt, 27 C, 1.8 V, on the schematic.

- Same-die check, run by hand through kolvar/sp.py with a mismatch-sample model header (tt, seed 1)
  that is not in the repository: the sp and noise runs each re-measured S21(2.0 GHz) at 27 C, 1.8 V
  within 0.01 dB of the trim run and the bench passed (s21_2g_db = 11.0429 dB). The same noise deck
  with the header's seed set to 2 read S21(2.0 GHz) = 11.1239 dB against 11.0429 dB.
- IIP3 against the transient's tolerances, same tt die and deck: reltol 1e-3 read 5.67 / 4.43 dBm
  at -35 / -25 dBm per tone; reltol 1e-5 (abstol 1e-14, vntol 1e-8), the tolerances the deck now
  sets for the tone transient, read 5.49 / 4.33 dBm.

## Open points

- The bench figures of this page are at tt; those of every corner, from the sign-off run, are in
  Kolvar core: design (Figures at the corners) and Kolvar: review table.
- The iip3 bench's P1dB leaves out the slow shift of M1's gate bias through Rbig (about 0.5 us).
- The noise of the bias and the DAC is inside the sp bench's NF but is not reported on its own.

## On the extracted core (second issue)

Once the core is drawn, `signoff/kolvar.toml` gives kolvar_core its layout key: the sign-off
netlist every command bench includes holds the core as Magic extracted it (capacitance only, about
480 finger devices and 270 capacitors; its nets keep the schematic's names: g1, x, vc, nr, S, D).
The strap resistances that a C-only extraction leaves out stay as estimates in the top level
(RGATE, RSTRAP), and the wire-load estimate (kolvar_wires) has left it. What changed in the benches:

- Memory. A plot of the extracted core holds some 20,000 vectors. Transients `save` only the
  currents they write and then `delete all` (a save list also drops the S-parameters of later .sp
  analyses); every plot is destroyed once written. The sp bench at tt then needs 0.56 GB and 46 s
  (trim 28 s in two runs, sp 16 s, noise 2 s), from 4.8 GB and 69 s for the first cut's trim deck
  alone, which nine parallel runs turned into kills (Kolvar design failures).
- The trim measures step 2 at the kept band code only, in a second run (Kolvar: the production trim).
- Gear integration for every supply-ramp transient (trim, sp, iip3, startup): trapezoidal ramps rang
  on the IREF monitor once the DAC's legs grew. The iip3 tone transient stays trapezoidal.
- The specification takes IIP3 on the schematic: the iip3 bench gives its trim and its tone run
  their own netlist copy with spice/kolvar_core.spice in place of the extracted core
  (kolvar.ngspice.schematic_core), so the die it trims is the die it measures. On the extracted
  core the tone transient had run over 10 minutes at tt before it was stopped.

## The shielded extraction (review R25)

What it changes. Magic's sky130A deck puts the MIM plane (cap1) after metal4 in its extraction's
`planeorder`, so metal4 over a MIM's top plate gets metal4-to-metal3 overlap capacitance across the
whole MIM, although the top plate lies between the two metals and the kit's MIM model (area only)
already holds the plates' capacitance. The sign-off's extraction keeps the deck as it is. The
project's own shielded extraction (kolvar/shielded_extraction.py with
kolvar/shielded_extraction.tcl) copies the kit's deck into build/shielded/sky130A.tech with one
change, cap1 ranked between metal3 and metal4 (cap1 7, the planes from metal4 to comment one higher;
the script prints this diff and fails when the planeorder lines are not as expected), and extracts
the flattened core with it in batch Magic (the kit's magicrc, then that deck): capacitance only, as
the sign-off's. It writes build/shielded/kolvar_core.spice: `.subckt kolvar_core` with the
schematic's ports in its order, the same 649 device cards as the sign-off's netlist (checked),
capacitors sorted by their nets so that the file is the same every run. Net names: a label in a
block that the schematic instantiates is flattened as the sign-off does (XDAC's net becomes
xdac_NET), a label in the pair or the output block is the core's own net (g1, x, vc, nr, nm), and
the nets the benches probe (g1, x, vc) are checked. Nets with no label in the layout (all of the
DAC's and band bank's inner nets, cmu, c2) keep Magic's generated names (a_X_Y#): the sign-off names
them from its own LVS match, which this script does not repeat; no bench probes them. As a control,
the same flow runs once more with the kit's deck unchanged and must give the sign-off's total within
2%, so the difference between the two extractions is the plane order's alone.

How it runs. `make extract-shielded` (after `make extract`, which it calls; any failure exits
non-zero), then `signoff run signoff/kolvar_shielded.toml`: a configuration of kind models whose
kolvar_core has `extracted = "build/shielded/kolvar_core.spice"` (the sign-off checks that it
matches the schematic and holds at least half of Magic's capacitance), with the sp bench and the sp
rows of the locked limits at each corner's nine points, same limits, named *_shielded. `make
signoff` runs it last, after the drawn cells' runs and the specification's.

Figures of the design as it now stands (`make signoff` of 2026-12-25, after review R29: the bias
drawn and extracted, listed with its layout in both configurations, the macro's routes in the top
level, Ld 2.74 nH at the D pad): the core's extractions as below (3185.5 fF against 2017.3 fF
shielded); `signoff run signoff/kolvar_shielded.toml` ends SIGNOFF PASS, every row and the stretch
row met; worst over the 27 points (the sign-off's extraction beside it, from `signoff run
signoff/kolvar.toml` of the same `make signoff`):

| row | limit | shielded | where | sign-off's extraction |
|---|---|---|---|---|
| s21_shielded | >= 10 dB | 10.441 dB | ff, 105 C, 1.62 V | 10.314 dB (ff, -40 C, 1.62 V) |
| nf_shielded | <= 4.0 dB | 3.225 dB | ss, 105 C, 1.62 V | 3.145 dB |
| s11_shielded | <= -8 dB | -12.080 dB | ff, -40 C, 1.98 V | -12.920 dB |
| mu_shielded | >= 1.05 | 1.0816 | ss, 105 C, 1.62 V | 1.0817 |
| s21_drift_shielded | <= 1.5 dB | 0.285 dB | ss, -40 C, 1.98 V | 0.302 dB |
| s11_stretch_shielded (stretch) | <= -10 dB | -12.080 dB (met) | ff, -40 C, 1.98 V | -12.920 dB (met) |

The figures of the run before (2026-12-24, the bias from its schematic, no routes), kept for the
record:

Figures of that design (`make signoff` of 2026-12-24, after reviews R25 to R28:
the input centred, VC decoupled beside M2; the core 222.3 x 173.0 um): `make extract-shielded`
gives 2017.3 fF of wiring against the sign-off's 3185.5 fF (control 3184.5 fF); Cblk 18.2 against
225.6 fF, C1 4.0 against 78.7 fF, g1-S 36.5 against 55.8 fF. `signoff run
signoff/kolvar_shielded.toml` ends SIGNOFF PASS, every row and the stretch row met; worst over the
27 points (the sign-off's extraction beside it, from `signoff run signoff/kolvar.toml` of the same
`make signoff`):

| row | limit | shielded | where | sign-off's extraction |
|---|---|---|---|---|
| s21_shielded | >= 10 dB | 10.482 dB | ff, 105 C, 1.62 V | 10.335 dB (ff, -40 C, 1.62 V) |
| nf_shielded | <= 4.0 dB | 3.064 dB | ss, 105 C, 1.62 V | 3.153 dB |
| s11_shielded | <= -8 dB | -11.729 dB | ff, -40 C, 1.98 V | -12.556 dB |
| mu_shielded | >= 1.05 | 1.0815 | ss, 105 C, 1.62 V | 1.0817 |
| s21_drift_shielded | <= 1.5 dB | 0.278 dB | ff, -40 C, 1.62 V | 0.286 dB |
| s11_stretch_shielded (stretch) | <= -10 dB | -11.729 dB (met) | ff, -40 C, 1.98 V | -12.556 dB (met) |

The shielded extraction has less capacitance at g1, so its input resonates about 30 MHz higher
(2.04 GHz at tt against 2.02 GHz); at ff its die keeps the band code F = 5 (4 on the sign-off's),
with more droop (0.56 to 0.63 dB).

Earlier figures, before the input was centred (the core as layout/ drew it at commit c2ad6c1), kept
for the record:

`make extract-shielded` (the core as layout/ draws it at commit c2ad6c1), wiring
capacitance, every C card summed:

| extraction | total | Cblk (g1-G) | C1 (D-OUT) | g1-S |
|---|---|---|---|---|
| shielded (cap1 between metal3 and metal4) | 1928.9 fF | 18.2 fF | 4.0 fF | 36.4 fF |
| this flow with the kit's deck (control) | 3112.8 fF | 225.6 fF | 78.7 fF | 55.7 fF |
| the sign-off's (`make extract`) | 3112.4 fF | 225.6 fF | 78.7 fF | 55.7 fF |

`signoff run signoff/kolvar_shielded.toml -j 2` (27 sp runs, about 5 minutes on two cores;
kolvar_bias from its schematic, so the sign-off labels every row "on the schematic"): SIGNOFF PASS.
Worst figures over the 27 points:

| row | limit | worst | where |
|---|---|---|---|
| s21_shielded | >= 10 dB | 10.444 dB | tt, -40 C, 1.62 V |
| nf_shielded | <= 4.0 dB | 2.974 dB | ss, 105 C, 1.62 V |
| s11_shielded | <= -8 dB | -8.076 dB | ff, -40 C, 1.98 V |
| mu_shielded | >= 1.05 | 1.0815 | ss, 105 C, 1.62 V |
| s21_drift_shielded | <= 1.5 dB | 0.293 dB | ff, -40 C, 1.62 V |
| s11_stretch_shielded (stretch) | <= -10 dB | -8.076 dB (18 of 27 points miss) | ff, -40 C, 1.98 V |

S11 at ff is -8.08 to -8.21 dB over the nine points: the row holds by 0.08 dB. The same points on
the sign-off's extraction, `signoff sim signoff/kolvar.toml sp --corner ff --at temp=-40 --at
vdd=1.98 --samples 0`: S11 -8.573 dB (shielded -8.076 dB), same codes (F = 4, B = 4); `--corner tt
--at temp=-40 --at vdd=1.62`: S21 10.619 dB (shielded 10.444 dB), S11 -10.107 dB (shielded -9.512
dB), codes F = 3, B = 7 (shielded: F = 3, B = 6). At both points the shielded extraction reads the
worse S11 and S21: it has less capacitance at g1, so the input resonance, already above the band
(review R27), sits higher still (these runs print no frequency of the worst S11).
