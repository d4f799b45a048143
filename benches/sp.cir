Kolvar sp bench: S-parameters 0.1 to 10 GHz at the measure point, codes frozen by the trim
* Run folder (prepared by kolvar/sp.py): stack.spice (sign-off header, sign-off netlist, top level)
* and dut.spice (fixture "sp" at the frozen codes; it gives t_meas and v_meas, the run's measure
* point, as .csparam vectors). By hand: cd RUNDIR && ngspice -b sp.cir
* 1. Trim point (27 C, 1.8 V): the operating-point check (R10) and S21(2.0 GHz), which must equal
*    the trim run's value on the same die.
* 2. Measure point (t_meas, v_meas; a logic 1 follows the supply): the operating-point check, the
*    idle core current from the ramp transient, .sp from 0.1 to 10 GHz in 10 MHz steps, and .sp
*    from 0.01 to 20 GHz at 100 points a decade (the wide mu, R20).
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
* Gear integration for the supply-ramp transients: trapezoidal integration rings on the IREF
* monitor, whose line carries the DAC's gate capacitance ("Kolvar design failures", benches).
option method=gear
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
tran 20n 20u 0 20n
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
op
let op_core_meas = i(v.xdut.vcore)
let op_iref_meas = i(v.xdut.xmacro.viref)
print op_core_meas op_iref_meas
save i(v.xdut.vcore) i(v.xdut.xmacro.viref)
tran 20n 20u 0 20n
wrdata ramp_meas.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
delete all
destroy all
sp lin 991 0.1e9 10e9
wrdata sp_meas.txt s_1_1 s_1_2 s_2_1 s_2_2
destroy all
* mu far outside the row's range too (R20): 0.01 to 20 GHz, 100 points a decade
sp dec 100 0.01e9 20e9
wrdata sp_wide.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
