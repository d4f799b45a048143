Kolvar sp bench: S-parameters 0.1 to 10 GHz at the measure point, codes frozen by the trim
* Run folder (prepared by kolvar/sp.py): stack.spice (sign-off header, sign-off netlist, top level)
* and dut.spice (fixture "sp" at the frozen codes; it gives t_meas and v_meas, the run's measure
* point, as .csparam vectors). By hand: cd RUNDIR && ngspice -b sp.cir
* 1. Trim point (27 C, 1.8 V): the operating-point check (R10) and S21(2.0 GHz), which must equal
*    the trim run's value on the same die.
* 2. Measure point (t_meas, v_meas; a logic 1 follows the supply): the operating-point check, the
*    idle core current from the ramp transient, .sp from 0.1 to 10 GHz in 10 MHz steps, and .sp
*    from 0.01 to 20 GHz at 100 points a decade (the wide mu, R20). When the measure point is the
*    trim point (27 C, 1.8 V), its op and ramp are part 1's: the deck prints meas_is_trim = 1 and
*    runs them once (kolvar/sp.py then takes part 1's check for both points).
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
* Gear integration for the supply-ramp transients: trapezoidal integration rings on the IREF
* monitor, whose line carries the DAC's gate capacitance ("Kolvar design failures", benches).
option method=gear
* Each ramp runs 20 us at steps of at most 200 ns: 1 us of supply ramp, then the loop's start and
* the settling of the bias lines (about 1 us time constants; within 1e-6 by 10 us at tt), so the
* settle test's last two tenths (16-18 and 18-20 us, 10 points each) lie on a DC state. The step
* bound only limits the flat part: ngspice's truncation-error control sets shorter steps wherever
* the currents move (the ramp, the loop's start), and a current still drifting at 20 us drifts the
* same at any step, so the settle test fails as before. The settled currents are those of the
* former 20 ns bound to 1e-9 and better, at a third of the time ("Kolvar benches: design and
* ngspice facts", Run times).
* The transients keep only their two monitor currents (`save`, then `delete all` for the .sp
* analyses), and each plot is destroyed once written: the extracted core has thousands of nodes.

* --- 1. trim point
option temp=27
alter vdd dc=1.8
alter @vdd[pwl] = [ 0 0 1e-6 1.8 ]
op
let op_core_trim = i(v.xdut.vcore)
let op_iref_trim = i(v.xdut.xmacro.viref)
print op_core_trim op_iref_trim
save i(v.xdut.vcore) i(v.xdut.xmacro.viref)
tran 200n 20u 0 200n
wrdata ramp_trim.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
delete all
destroy all
sp lin 1 2e9 2e9
let s21_trim_db = db(s_2_1)
print s21_trim_db

* --- 2. measure point
option temp=$&t_meas
alter vdd dc=$&v_meas
alter @vdd[pwl] = [ 0 0 1e-6 $&v_meas ]
if t_meas = 27 and v_meas = 1.8
  * The trim point again (tt's point, the mismatch samples of s21_mismatch): the same circuit, codes
  * and point as part 1, whose op and ramp would repeat to the last digit. Not run twice: part 1's
  * op check stands for this point too (kolvar/sp.py reads ramp_trim.txt and op_*_trim for it).
  echo "meas_is_trim = 1"
else
  echo "meas_is_trim = 0"
  op
  let op_core_meas = i(v.xdut.vcore)
  let op_iref_meas = i(v.xdut.xmacro.viref)
  print op_core_meas op_iref_meas
  save i(v.xdut.vcore) i(v.xdut.xmacro.viref)
  tran 200n 20u 0 200n
  wrdata ramp_meas.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
  delete all
  destroy all
end
sp lin 991 0.1e9 10e9
wrdata sp_meas.txt s_1_1 s_1_2 s_2_1 s_2_2
destroy all
* mu far outside the row's range too (R20): 0.01 to 20 GHz, 100 points a decade
sp dec 100 0.01e9 20e9
wrdata sp_wide.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
