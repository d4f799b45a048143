# Kolvar: review table

The design review of the plan found R1 to R15, and its review of the first cut R16 to R24 (the
design review, by finding). Each has a test or a run that shows it handled, named here with its
result. Results are from `make signoff` of 2026-12-24 (second issue): `signoff run
signoff/kolvar_core.toml`, then `signoff run signoff/kolvar.toml`, whose benches simulate the drawn
core as Magic extracted it (capacitance only) with kolvar_bias from its schematic, unless a row
names another run; IIP3 is on the schematic core, as the specification takes it. "tests" are
`make pytest` (part of `make test`).
The rows of R1 to R24 keep the figures of that run (before the input was centred, IREF 25 uA,
Lg 6.6 nH); the design since then (reviews R25 to R29) and its figures are in the last table,
which supersedes them where they differ (codes, S11, NF, currents). R25 to R28 keep the figures of
the run that closed them (2026-12-24, bias from its schematic); R29's run (2026-12-25) has the bias
drawn and extracted and the macro's routes in the top level, and the README's table its figures.

| finding | test or run | result |
|---|---|---|
| R1 gain window: band edge against S21(2.0 GHz), and drift | sp bench at every corner and every supply and temperature: prints s21_droop_db (S21(2.0 GHz) less the band's least S21) beside s21_min_db and s21_drift_db | s21 row met everywhere, least 10.614 dB (ss, 105 C, 1.62 V), over the 10.3 dB design target; droop 0.32 to 0.36 dB at ss, 0.42 to 0.48 dB at tt and ff (over the 0.4 dB target there); drift at most 0.293 dB (ff, -40 C, 1.62 V) |
| R2 mu at both ends of 0.1 to 10 GHz | sp bench at every point: mu_min and mu_min_ghz (the frequency of the minimum) | mu row met at every point: 1.0817 (ss, 105 C, 1.62 V) to 1.1115, the minimum at 0.1 GHz everywhere; the high end is held by R2 in series with C2 at the output (Kolvar core: design) |
| R3 band bank centred on the S21 peak | trim at tt, ss and ff (every bench trims): band_code | tt F = 3, ss F = 1, ff F = 4 on the extracted core: inner codes; the mismatch dies at -40 C, 1.62 V kept F = 1 to 4 (stretch row band_code_mismatch) |
| R4 DAC reaches 11 dB at the slow corner | trim at ss: bias_code below 15 | ss B = 13 on the extracted core; its 30 mismatch dies kept B = 11 to 14. After the R17 estimate the ss die had no code at all; the input network's fix is in Kolvar design failures. The datasheet ("Kolvar: datasheet", `make datasheet`) plots S21(2.0 GHz) against B at each corner's kept F from the model bench's circuit runs: the ss die reaches 11.37 dB at B = 15 (extracted core, -40 C, 1.62 V) |
| R5 pfet only where no NMOS form exists | tests/test_devices.py: lists the devices of each block; the RF path uses nfet_01v8, cap_mim_m3_1 and res_high_po only, pfet only in the bias, the DAC (its legs, diode, VC leg and logic) and the band bank's bit inverters, no ideal element in a cell | passes (tests) |
| R6 power-down: the core's gates are clamped, and the cascode node between M1 and M2 is held only by leakage, so the current is read once it has settled | startup bench: pd_ua is the supply current at the operating point with PD = 1 at the trimmed codes, the value the current settles to | pd_ua 0.00075 uA at tt, 0.00060 uA at ss, 0.0151 uA at ff (105 C) (extracted leaves, `signoff sim signoff/kolvar.toml startup --corner tt,ss,ff --samples 0`, 2026-12-25) |
| R7 band-bank hold resistors draw no current | startup bench: supply current at F = 0 against F = 7, powered (bank_dc_delta_ua) and in power-down (bank_pd_delta_ua) | differences of 0.0001 uA at tt, under 0.0001 uA at ss, 0.019 uA at ff (105 C): leakage only |
| R8 a die that fails trim is not measured | tests/test_trim.py: a response with no peak, one that never reaches 11 dB, an end code far from 2.0 GHz each raise TrimFailed, and the sp bench exits non-zero with no figures; `make bench` and `make trim` go through `signoff sim` (the sign-off's corner header) | passes (tests); the Makefile's bench and trim targets call `signoff sim` |
| R9 the start row sees a start-up branch that never turns off or never starts | the locked row is 0.9 to 1.1; the startup bench's reference run removes the start-up branch and kicks the loop, and exits non-zero when the kick leaves the loop off; it prints startup_branch_ua; the planted fault tests/cases/startup_disconnected.patch must fail spec:start (sign-off faults check) | start_ratio 1.000 for every event at every corner; startup_branch_ua 0.012 uA at tt, 0.054 uA at ff (IREF 25 uA); the fault is caught by spec:start (faults check passed) |
| R10 the small-signal rows sit on a checked operating point | every bench compares op currents (core and IREF) with the settled values of a supply-ramp transient, within 2%, at the trim and at the measure point, and fails on ngspice's transient-op fallback line ("Transient op started"); tests/test_ngspice_output.py feeds the log check a log with the fallback line, and runs a deck whose op falls back | tests pass; the op check held in every run (worst 0.20%, tt at -40 C, 1.98 V); the start-up bench prints its op check as a row (op_start) so that a die that does not start still reaches the start row |
| R11 the attenuator NF test at T0 | tests/test_noise_figure.py: a matched 6 dB pad simulated at 16.85 C reads its loss; T0 = 290 K fixed in kolvar/measure.py; the benches hold the source resistor at 290 K with dtemp (Design: benches, noise fixture) | passes (tests): 6.000 dB |
| R12 input Q, noise and match | the sizing sweep (make sizing; doc/sizing, generated), and sp at every point with S11 over the band | Cex gives back the wiring's capacitance so that Ct stays near 0.81 pF (Qin near 0.98); after R27 the input resonates inside the band (2.00 to 2.05 GHz) and S11 is -12.47 dB at worst (ff) on the sign-off's extraction, -11.65 dB on the shielded one: row and stretch met (last table); Rbig = 100 kOhm |
| R13 the model bench must finish in CI | the sign-off's timing of the model bench (one thread a corner, `minutes = 30` in signoff/kolvar.toml, the three corners run beside the other benches) | `make signoff` of 2026-12-24: the bench took 11.1, 11.3 and 11.5 minutes at tt, ss and ff (its run folders' first and last files); the spec check took 1222 s with it, against 1048 s (17 min 28 s) before it; the whole CI run (`.ci/run`, clean clone, empty HOME, commit 6217a4b) took 23 min 39 s and ended green, its spec check 1277 s |
| R14 no stress limit; vmax reported | iip3 bench prints vmax_v, the largest voltage across two terminals of a core device at the input P1dB | schematic core: vmax_v 2.57 V at tt (P1dB -5.4 dBm), 2.14 V at ss (-8.1 dBm), 3.22 V at ff (-1.5 dBm) |
| R15 gate resistance carried as an estimate | the top level carries RGATE with its calculation (poly and g1 strap scaled by (Cgs/Ct)^2, the G strap whole) and RSTRAP; sp prints nf_max_db and nf_max_norg_db (RGATE at 1 mohm) | tt, 27 C, 1.8 V: 2.329 dB with, 2.294 dB without; worst point 2.919 dB with, 2.879 dB without (ss, 105 C, 1.62 V) |

The second review's cases are in "Kolvar: cases from the second review of the plan".

## Review of the first cut: R16 to R24

| finding | test or run | result |
|---|---|---|
| R16 the reference mirror made gain follow the supply | wide-swing cascode mirror: M2's and XMRC's gates on VC, which does not follow VDD (Kolvar core: design, Reference mirror); sp at the nine supply and temperature points of each corner prints core_ma and s21_drift_db | drift at most 0.293 dB (target 0.5, first cut 0.72); core current over 1.62 to 1.98 V: -2.5 / +2.3% to -3.1 / +2.8% at 27 and 105 C, -3.6 / +3.3% to -3.8 / +3.4% at -40 C, over the +-3% target there: IREF itself moves about that much (kolvar_bias; on pending) |
| R17 the extraction would take the S21 margin | MIM bottom plates on the absorbing node, g1 and x in the wire-load estimate, RGATE and RSTRAP with their calculation; then sp at every point on the extracted core | S21 least 10.614 dB on the extracted core (target 10.3); the extraction added about 0.13 pF at g1, given back by Cex (0.52 -> 0.47 pF) so that tt, ss and ff keep the schematic's codes (3/7, 1/13, 4/4) |
| R18 the DAC range was not centred on where dies trim | trim codes of 30 mismatch dies at each corner at -40 C, 1.62 V (project rows s21_mismatch_cold, bias_code_mismatch, band_code_mismatch); a larger Mref (7 fingers) | nominal dies: tt B = 7, ss 13, ff 4 (target tt 6 to 9: met); mismatch dies: tt B = 5 to 8, ss 11 to 14, ff 3 to 4, every die a code to spare each way (the 2 to 13 target is missed by ss dies at 14: on pending); least S21 of the 90 dies 10.24 dB (ff, sample 22), row met; core current sigma/mean 4.0% after trim at tt (the trim's steps spread dies over 4 codes; IREF's own mismatch 1.9%): the "near 1%" target is missed (on pending) |
| R19 the off-core inductors' tolerance | the inductors bench: trim and sp with each of Lg, Ls and Ld at -5% and +5%, at tt and ss, measured at -40 C, 1.62 V | every case trims (`signoff sim signoff/kolvar.toml inductors --corner tt|ss --at temp=-40 --at vdd=1.62 --samples 0`, extracted core): S21 least 10.37 dB at tt (Ld -5%) and 10.58 dB at ss (Lg -5%), over the 10 dB design target; S11 worst -9.15 dB (tt, Lg -5%); codes tt F = 2 to 3, B = 7; ss F = 1 to 2, B = 11 to 14. The macro holds +-5% on each off-core inductor after trim (Kolvar core: design, Inductor tolerance) |
| R20 mu rests on one resistor, at the sweep's edge | Rmu sized at the high-resistance corner (1.30 -> 1.09 kOhm); sp prints mu_min (0.1 to 10 GHz) and mu_wide_min (0.01 to 20 GHz) | mu_min 1.0817 at worst (ss, 105 C, 1.62 V; target 1.08 met); mu_wide_min 1.025 to 1.037, always at 0.01 GHz, where Cmu (10 pF, 1.6 kOhm) no longer lets Rmu load OUT: above 1 everywhere, but close to it below 0.1 GHz |
| R21 the output port is poorly matched | sp prints s22_max_db (the worst S22 over the band); no row | S22 worst -2.88 dB (ss), -4.13 dB (tt), -4.48 dB (ff); in the README, with the reason: matching it would cost the S21 window about 2 dB |
| R22 the band was searched at B = 8 while dies finish elsewhere | the trim measures step 2 as a sweep at each B and prints the final peak and final_peak_reported; tests/test_trim.py | tt, 27 C: final peak 1.971 GHz (half a band step is 29 MHz: not reported); ss 2.023 GHz, ff 1.990 GHz; 12 of the 30 tt mismatch dies were reported (their final peak more than half a step from 2.0 GHz, 30 to 40 MHz off) and 0 of the ss and ff dies; the typical die trims at B = 7, next to the search code 8 |
| R23 the two-tone reading depended on the time-step pattern | kolvar.measure.tones fits the mixing products by least squares on ngspice's own time points; tests/test_im3.py: cut steps the way ngspice cuts them (3 seeds), even steps that do not divide the window with phase-shifted products and strong harmonics, a window too sparse to resolve its terms | passes (tests): every amplitude within 0.1% |
| R24 the S-parameter reader accepted repeated or unordered frequencies | read_sp refuses frequencies that do not rise strictly; read_wrdata accepts a repeated header only where a deck appends on purpose; tests/test_sparameters.py: two sweeps appended to one file, a repeated frequency, unordered frequencies | passes (tests) |

## Review of the drawn core: R25 to R30

Results from `make signoff` of 2026-12-24 after the issue on the input match with margin:
`signoff run signoff/kolvar_core.toml`, `signoff run signoff/kolvar.toml` (the sign-off's
extraction) and `signoff run signoff/kolvar_shielded.toml` (the project's shielded extraction), all
three SIGNOFF PASS; "Figures on the extracted core" in "Kolvar core: design" has the tables.

| finding | test or run | result |
|---|---|---|
| R25 the sign-off's extraction counts every MIM's plate capacitance a second time | `make extract-shielded` (kolvar/shielded_extraction.py: a copy of the kit's Magic deck with the MIM plane between metal3 and metal4, a control extraction with the deck as it is, which must match the sign-off's total within 2%); signoff/kolvar_shielded.toml runs the sp bench on that netlist at every corner's nine points with the locked rows' limits; tests/test_shielded_extraction.py | wiring 2017 fF shielded against 3186 fF (Cblk 18 against 226 fF, C1 4 against 79 fF, g1-S 36 against 56 fF); every sp row met on both: S21 least 10.34 / 10.47 dB, NF worst 3.16 / 3.22 dB, S11 worst -12.47 / -11.65 dB, mu least 1.082 / 1.082, drift at most 0.28 / 0.27 dB (sign-off's / shielded); s11_stretch met on both |
| R26 M2's gate decoupling 40 ohm away from M2 | VC's decoupling in two parts (4.6 pF beside M2's gate straps in kolvar_pair, fed along the row; 5.0 pF at kolvar_out's west edge), VC wide with via arrays, away from D; RVC (2.7 ohm, its calculation in the top level) put between VC and M2's gates in every bench's netlist (kolvar.ngspice.split_vc, tests/test_split_vc.py); RGATE recomputed as drawn (0.56 ohm) | the rows above are taken with RVC and RGATE in place; at the design stage, 43 ohm in RVC's place cost 0.09 dB of NF and 0.4 dB of S11 at tt against none |
| R27 the input match above the band for want of the slow die's gain | IREF 25 -> 42.5 uA (the DAC's unit current), then Lg 7.8 nH, Ls 1.1 nH, Ld 3.10 nH; the attempts on the failures page (core input centred); sp at every point on both extractions; the mismatch rows at -40 C, 1.62 V; the inductor-tolerance run (R19) | input resonance 2.00 GHz at tt (2.01 ss, 2.05 ff; 2.00 to 2.07 GHz shielded), Re(Zin) 46 to 53 ohm; S11 -10 dB met everywhere on both extractions; codes tt 3/4, ss 1/11, ff 4/2, the 90 mismatch dies B = 2 to 12 and F = 1 to 4 (a code each way); power 8.74 mW at tt; model_s21 0.035 dB at worst after the refit. Missed targets, on pending: NF at tt 2.58 dB (target 2.3), S21 least 10.34 dB (target 10.5) |
| R28 the drawn mirror and DAC break the netlist's matching | the DAC's array 5 x 5 with the diode in its centre slot, every group point-symmetric about it, the VC leg beside it; two dummy fingers at both ends of Mref's and XMRC's rows; the stretch rows bias_mismatch (core current after trim) and mirror_mismatch (core current over IREF x (2 + B): the mirror with its DAC alone), 30 samples at tt | 4.8% after trim, 4.4% for the mirror alone (on pending against "near 1%"); the kit's mismatch draws carry no gradient, so the placement itself moves no simulated figure (Kolvar bias and bias DAC: design, the array as drawn) |
| R29 the bias is not drawn | kolvar_bias drawn (layout/kolvar_bias.tcl: XMN1 in the middle of a common-centroid row with XMN2A..D and end dummies, XMNO's 17 fingers in two halves about it, the PMOS mirror ABBA with dummy fingers, RS in its own ring, the start-up branch, PD inverter and clamps); `signoff run signoff/kolvar_bias.toml` (DRC, LVS, extraction, rows iref_tt, iref_ss, iref_ff: IREF into one DAC unit's diode after a 1 us ramp within 3% of the schematic's at each corner); the macro kolvar_macro as one drawn cell (layout/kolvar_macro.tcl) with its LEF, `signoff run signoff/kolvar_macro.toml` (DRC, LVS, lef, row s21_top); Magic's antenna check in `make layout`; kolvar_bias listed with its layout in signoff/kolvar.toml and signoff/kolvar_shielded.toml, so every bench simulates its extraction, the start-up bench included; the planted start-up fault drawn in the layout and the schematic alike; the macro's routes carried in the top level (Kolvar macro: design) | `make signoff` of 2026-12-25, all five runs SIGNOFF PASS. IREF extracted / schematic: 42.484 / 42.484 uA (tt), 28.738 / 28.833 (ss), 63.686 / 63.570 (ff). Macro alone S21(2.0 GHz) at F = 3, B = 15: 12.98 / 12.18 / 13.71 dB (tt / ss / ff; row >= 11). Antenna check: 0 violations. The specification's rows on both leaves' extraction (no row "on the schematic"): start ratio 1.000 at every corner and event; the fault is caught (start_ratio 1.5e-6 at tt); every locked row met on both extractions (S21 least 10.31 / 10.44 dB, NF worst 3.14 / 3.23 dB, S11 worst -12.92 / -12.08 dB, sign-off's / shielded; the README's table); the macro's routes, which the sign-off does not see (it extracts the leaves), carried in the top level, and Ld 2.74 nH at the D pad so that the ss die keeps F = 1 (B = 12) and every inductor case of R19 trims (the failures page, macro) |
| R30 the model cannot stand in for the macro | planned: the issue on the model as a stand-in for the macro | not built yet; the model bench's rows of this run: model_s21 0.030 / 0.026 / 0.035 dB (tt / ss / ff) |

## Review of the drawn bias and macro: R31 to R34

Runs of 2026-12-25 on the sign-off's extraction of both leaves with the macro's routes as redrawn:
`signoff sim signoff/kolvar.toml sp --corner tt,ss,ff --at temp=-40,27,105 --at vdd=1.62,1.8,1.98
--samples 0`, `signoff sim signoff/kolvar.toml returns --corner tt,ss,ff --at temp=-40 --at
vdd=1.62 --samples 0` and `signoff run signoff/kolvar_macro.toml`; the README's table has the
sign-off run's figures (rows returns_*, ss_bias_code, band_centred).

| finding | test or run | result |
|---|---|---|
| R31 a little ground-return inductance scraps the slow die | the top level's lgnd (Q = 10, 0 by default) between the macro's VSS and the ports' ground, common to both returns; the returns bench: every corner's nominal die trimmed on its own with 0.1 nH, with Ls -10% and with Ls +10%, measured at -40 C, 1.62 V (rows returns_s21, returns_s11, returns_mu, returns_bias_low/high, returns_band_low/high); row ss_bias_code (the nominal ss die at B <= 11); Ls 1.1 -> 0.95 nH (Kolvar core: design, Ground return) | every case trims: B 2 to 11, F 1 to 5; S21 least 10.29 dB (ff, Ls +10%), S11 worst -11.81 dB (ff, 0.1 nH), mu least 1.087; the nominal ss die keeps B = 9 (B = 12 with Ls 1.1 nH, where the ss die with Ls +10% had no code: 10.97 dB at B = 15) |
| R32 the D and RF_OUT lanes couple magnetically | layout/kolvar_macro.tcl: a VSS lane between the RF_OUT and D lanes and one east of D's, tied to the core's VSS riser beside its D bus by a VSS run over D's run, so the band bank's return runs beside D's route; the remaining coupling as KRDO (K = 0.17, its partial-inductance calculation beside it) with the routes' L, R and C recomputed in the top level; sp at the worst S21 point (ff, -40 C, 1.62 V) with K | the tank loop's flux through RF_OUT's route -0.008 nH per A (-0.058 before); D-RF_OUT capacitance none (5.4 fF before); D's route 0.120 nH (0.25 before); the ff die keeps F = 4 at every point with Ld 2.80 nH; `signoff run signoff/kolvar_macro.toml` SIGNOFF PASS ("Kolvar macro: design") |
| R33 the LEF lets a chip's router run over the RF core | Magic's `lef write -hide -pinonly` with the cell's OBS_BBOX set to the macro's box, li1 and metal1 rewritten to the box; tests/test_lef.py reads the built LEF (`make pytest` builds it) and fails on any open area of li1 and metal1 to metal5 beyond the pins and the writer's spacing round them, and on small LEF texts with a layer left open | passes (tests); the sign-off's LEF check passes (SIGNOFF PASS, kolvar_macro.toml); open before: li1 98%, metal1 96%, metal2 95%, metal3 63%, metal4 61%, metal5 89% of the macro; the datasheet says no routing runs over the macro |
| R34 the nominal slow die is already a reported die | row band_centred (final_peak_reported = 0 for the nominal die of tt, ss and ff); Ld 2.74 -> 2.80 nH after the lanes and Ls changed (its trials beside Ld in the top level) | final peaks 1.977 / 2.015 / 2.001 GHz at tt / ss / ff against half steps of 25.5 / 20.3 / 25.2 MHz: none reported (the ss die was at 2.023 GHz with 21.9 MHz) |

## Review of the mixer plan: M1 to M5

Planned: the issue on the mixer that shares the bias (after the issue on the model as a stand-in
for the macro) takes each of these; nothing of the mixer is built yet, so no test or run stands
for them here.

| finding | test or run | result |
|---|---|---|
| M1 the mixer's noise figure was taken from an unterminated source | planned: the mixer's own DSB NF with a 50 ohm source and RT across the port | not built yet |
| M2 at 1.62 V and 105 C the stack had no room for the LO range | planned: the mixer's rows at its corners, with the LO's divider bounding the gate swing | not built yet |
| M3 the LNA's trim and rows did not carry over to the chain's load | planned: kolvar_rx's trim at IF, as tester steps, each chain bench on its own die | not built yet |
| M4 the chain's gain and power did not add up | planned: the chain's gain and the front end's power as rows of signoff/kolvar_rx.toml | not built yet |
| M5 averaging frozen-LO noise is wrong for flicker and misses a white term | planned: the noise method term by term on the mixer's design page, checked against injected tones | not built yet |
