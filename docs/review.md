# Kolvar: review table

The design review of the plan found R1 to R15 (the design review, by finding). Each has a test or a
run that shows it handled, named here with its result. Results are on the schematic netlist (the
core is not drawn yet), from `signoff run signoff/kolvar.toml` of 2026-12-24 unless a row names
another run; "tests" are `make pytest` (part of `make test`).

| finding | test or run | result |
|---|---|---|
| R1 gain window: band edge against S21(2.0 GHz), and drift | sp bench at every corner and every supply and temperature: prints s21_droop_db (S21(2.0 GHz) less the band's least S21) beside s21_min_db and s21_drift_db | tt 27 C 1.8 V: droop 0.35 dB, S21 least 10.75 dB; tt 105 C 1.62 V: droop 0.39 dB, S21 least 10.23 dB. Droop is 0.28 to 0.39 dB at tt and ss, 0.51 to 0.57 dB at ff (over the 0.4 dB design target there; the row holds: least S21 10.45 dB at ff). s21 row met everywhere, worst 10.04 dB (tt, -40 C, 1.62 V); drift at most 0.72 dB |
| R2 mu at both ends of 0.1 to 10 GHz | sp bench at every point: mu_min and mu_min_ghz (the frequency of the minimum) | mu row met at every point: 1.068 to 1.093, the minimum at 0.1 GHz everywhere; the high end is held by R2 in series with C2 at the output (Design: core) |
| R3 band bank centred on the S21 peak | trim at tt, ss and ff (every bench trims): band_code | tt F = 3 (peak 2.001 GHz), ss F = 1, ff F = 5: an inner code at each corner |
| R4 DAC reaches 11 dB at the slow corner | trim at ss: bias_code below 15 | ss B = 13 (two codes of margin); the datasheet's S21(2.0 GHz) against B is not built yet (pending: make datasheet) |
| R5 pfet only where no NMOS form exists | tests/test_devices.py: lists the devices of each block; the RF path uses nfet_01v8, cap_mim_m3_1 and res_high_po only, pfet only in the bias, the DAC and the band bank's bit inverters, no ideal element in a cell | passes (tests) |
| R6 power-down leaves nothing floating | startup bench, power-down phase: pd_ua read 18 to 25 us after PD rises, the bench fails when the current still moves (0.05 uA or 10%) | pd_ua 0.0006 uA at tt, 0.0003 uA at ss, 0.030 uA at ff (105 C); the slope check held at every corner |
| R7 band-bank hold resistors draw no current | startup bench: supply current at F = 0 against F = 7, powered (bank_dc_delta_ua) and in power-down (bank_pd_delta_ua) | differences of 0.0001 uA at tt, under 0.0001 uA at ss, 0.019 uA at ff (105 C): leakage only |
| R8 a die that fails trim is not measured | tests/test_trim.py: a response with no peak, one that never reaches 11 dB, an end code far from 2.0 GHz each raise TrimFailed, and the sp bench exits non-zero with no figures; `make bench` and `make trim` go through `signoff sim` (the sign-off's corner header) | passes (tests); the Makefile's bench and trim targets call `signoff sim` |
| R9 the start row sees a start-up branch that never turns off or never starts | the locked row is 0.9 to 1.1; the startup bench's reference run removes the start-up branch and kicks the loop, and exits non-zero when the kick leaves the loop off; it prints startup_branch_ua; the planted fault tests/faults/startup_disconnected.patch must fail spec:start (sign-off faults check) | start_ratio 1.000 for every event at every corner; startup_branch_ua 0.012 uA at tt, 0.054 uA at ff (under 1% of IREF); the fault is caught by spec:start (start_ratio down to 2.4e-7 at ss) |
| R10 the small-signal rows sit on a checked operating point | every bench compares op currents (core and IREF) with the settled values of a supply-ramp transient, within 2%, at the trim and at the measure point, and fails on ngspice's transient-op fallback line ("Transient op started"); tests/test_ngspice_output.py feeds the log check a log with the fallback line, and runs a deck whose op falls back | tests pass; the op check held in every run (worst 0.20%, tt at -40 C, 1.98 V); the start-up bench prints its op check as a row (op_start) so that a die that does not start still reaches the start row |
| R11 the attenuator NF test at T0 | tests/test_noise_figure.py: a matched 6 dB pad simulated at 16.85 C reads its loss; T0 = 290 K fixed in kolvar/measure.py; the benches hold the source resistor at 290 K with dtemp (Design: benches, noise fixture) | passes (tests): 6.000 dB |
| R12 input Q, noise and match | the sizing sweep (make sizing; docs/sizing, generated), and sp at ff with S11 over the band | the sweep keeps Qin = 0.95 (noise falls towards Qin = 1.0); S11 at ff -11.0 to -10.9 dB over its nine points (row -8, stretch -10: both met); Rbig = 100 kOhm |
| R13 the model bench must finish in CI | the sign-off's timing of the model bench | pending: part not built (the model and its bench, third in the architecture's order of issues) |
| R14 no stress limit; vmax reported | iip3 bench prints vmax_v, the largest voltage across two terminals of a core device at the input P1dB | vmax_v 3.20 V at tt (P1dB -0.6 dBm), 2.79 V at ss, 3.45 V at ff |
| R15 gate resistance carried as an estimate | the top level carries RGATE with its calculation; sp prints nf_max_db and nf_max_norg_db (RGATE near 0) | tt: 2.367 dB with, 2.365 dB without: fingers of 2 um contacted at both ends leave 0.025 ohm at G |

The second review's cases are in "Kolvar: cases from the second review of the plan".
