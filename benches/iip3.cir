Kolvar iip3 bench: two-tone IIP3 and input P1dB at the measure point, codes frozen by the trim
* Run folder (prepared by kolvar/iip3.py): stack.spice, dut.spice (fixture "tones": Vac in series
* with Btone, whose tones follow v(lev) and v(two) once Vton is 1; Rsrc = Rload = 50 ohm) and
* levels.spice (Vlev, Vtwo: the stepped levels in time, and t_stop). By hand: cd RUNDIR && ngspice -b iip3.cir
* 1. Trim point (27 C, 1.8 V): op check (R10), S21(2.0 GHz) = 2 v(rfout) / v(vs) (same die).
* 2. Measure point: op check; then with the supply held at its dc value one transient of 5 ps
*    steps: two tones at 2.00 and 2.02 GHz at two levels, then one tone stepped level by level.
*    kolvar/iip3.py reads tones.txt: FFTs over whole 50 ns beat periods (two tones) or 5 ns
*    (one tone), and the largest voltage between terminals of M1, M2, Cex, Cblk and C1 (R14).
.include stack.spice
.include dut.spice
.include levels.spice

.control
set wr_singlescale
set wr_vecnames
* Gear integration for the supply-ramp transients: trapezoidal integration rings on the IREF
* monitor, whose line carries the DAC's gate capacitance ("Kolvar design failures", benches).
option method=gear
* The supply ramps: 20 us at steps of at most 200 ns, as in benches/sp.cir (where the comment says
* why the settle test holds the same).
save i(v.xdut.vcore) i(v.xdut.xmacro.viref) v(vs) v(lev) v(rfout) v(rfin) v(xdut.ro) v(xdut.g) v(xdut.xmacro.xcore.g1) v(xdut.s) v(xdut.xmacro.xcore.x) v(xdut.d) v(xdut.xmacro.xcore.vc) v(vdd) v(xdut.vsm)

* --- 1. trim point
option temp=27
alter vdd dc=1.8
alter @vdd[pwl] = [ 0 0 1e-6 1.8 ]
op
let op_core_trim = i(v.xdut.vcore)
let op_iref_trim = i(v.xdut.xmacro.viref)
print op_core_trim op_iref_trim
tran 200n 20u 0 200n
wrdata ramp_trim.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
ac lin 1 2e9 2e9
let s21_trim_db = db(2 * v(rfout) / v(vs))
print s21_trim_db

* --- 2. measure point
option temp=$&t_meas
alter vdd dc=$&v_meas
alter @vdd[pwl] = [ 0 0 1e-6 $&v_meas ]
op
let op_core_meas = i(v.xdut.vcore)
let op_iref_meas = i(v.xdut.xmacro.viref)
print op_core_meas op_iref_meas
tran 200n 20u 0 200n
wrdata ramp_meas.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
alter @vdd[pwl] = [ 0 $&v_meas 1 $&v_meas ]
alter vton dc=1
* IM3 lies 80 dB under the tones at the lower level: tighter tolerances for this transient only
* (reltol 1e-3 read IIP3 0.18 dB higher than 1e-5 at tt; "Kolvar benches: design and ngspice facts").
* trtol = 1 (ngspice's default 7): the truncation-error step control seven times tighter, so that
* the steps stay short where the cascode node x swings between two nearly-off devices at the top
* one-tone levels: with 7 the ff die (IREF 40 uA, B = 2) stopped at +5 dBm with "timestep too
* small" at x ("Kolvar design failures"). Smaller steps, no damping: the integration stays trap.
* abstol = 1e-12 A: IM3 currents at the lowest level are near 0.1 uA, far above it; 1e-14 A (the
* first choice) let the ff die's step control stall at a DAC logic node that carries only leakage
* (xdac.x0, "timestep too small" at a level step), once the macro's routes were in the top level
* ("Kolvar design failures").
option reltol=1e-5 abstol=1e-12 vntol=1e-8 trtol=1
* the tones: trapezoidal integration, which adds no numerical damping at 100 points a period
option method=trap
tran 5p $&t_stop 0 5p
wrdata tones.txt v(lev) v(rfout) v(xdut.ro) v(xdut.g) v(xdut.xmacro.xcore.g1) v(xdut.s) v(xdut.xmacro.xcore.x) v(xdut.d) v(xdut.xmacro.xcore.vc) v(vdd) v(xdut.vsm)
.endc
.end
