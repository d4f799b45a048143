Kolvar start-up bench: supply ramps, power-down and its release, on the trimmed die
* Run folder (prepared by kolvar/startup.py): stack.spice (sign-off header, the sign-off netlist
* with a 0 V monitor VSUMON in the start-up branch's ground return, top level) and dut.spice
* (fixture "startup" at the frozen codes: RF ports tied to 0.9 V through 10 kOhm, PD = v(pdctl)
* times the supply). By hand: cd RUNDIR && ngspice -b startup.cir
* All at the measure point (t_meas, v_meas); gear integration (trapezoidal rings on the bias).
* 1. op: the operating point, checked against the 1 us ramp's settled currents (R10).
* 2. Supply ramp of 1 us (0 to 20 us): settled IREF and core current, supply current (power), the
*    start-up branch's settled current, the RF ports' DC (powered).
* 3. Supply ramp of 100 us (0 to 130 us): settled IREF.
* 4. PD cycle: 1 us ramp, PD high from 20 us to 45 us (port DC read 23 to 25 us after PD rose),
*    released at 45 us: settled IREF.
* 5. Power-down current (R6): op supply current with PD = 1 at the frozen codes, the settled value
*    (in power-down the cascode node between M1 and M2 is held by leakage alone, and a transient
*    reaches that value only slowly).
* 6. Band bank (R7): op supply current at F = 0 and F = 7, powered and in power-down.
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
option method=gear
* Only the vectors written or printed are kept: the extracted core has thousands of nodes,
* and every node of every transient step would fill ngspice's memory.
save i(v.xdut.vcore) i(v.xdut.xmacro.viref) i(vdd) i(v.xdut.xmacro.xbias.vsumon) v(rfin) v(rfout)
option temp=$&t_meas
alter vdd dc=$&v_meas

* --- 1. operating point at the measure point
op
let op_core_meas = i(v.xdut.vcore)
let op_iref_meas = i(v.xdut.xmacro.viref)
print op_core_meas op_iref_meas

* --- 2. supply ramp of 1 us
alter @vdd[pwl] = [ 0 0 1e-6 $&v_meas ]
tran 10n 20u 0 10n
wrdata ramp_meas.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref) i(vdd) i(v.xdut.xmacro.xbias.vsumon) v(rfin) v(rfout)
destroy all

* --- 3. supply ramp of 100 us
alter @vdd[pwl] = [ 0 0 100e-6 $&v_meas ]
tran 100n 130u 0 100n
wrdata ramp100.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
destroy all

* --- 4. power-down and its release
alter @vdd[pwl] = [ 0 0 1e-6 $&v_meas ]
alter @vpdctl[pwl] = [ 0 0 20e-6 0 20.01e-6 1 45e-6 1 45.01e-6 0 ]
tran 20n 75u 0 20n
wrdata pdcycle.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref) i(vdd) v(rfin) v(rfout)
destroy all

* --- 5. power-down at the frozen codes: the settled supply current
alter @vpdctl[pwl] = [ 0 0 1 0 ]
alter vpdctl dc=1
op
let pd_kept = -i(vdd)
print pd_kept

* --- 6. band bank at its end codes: the supply current, powered and in power-down
alter vpdctl dc=0
alter ef2 gain=0
alter ef1 gain=0
alter ef0 gain=0
op
let bank_f0_pd0 = -i(vdd)
print bank_f0_pd0
alter ef2 gain=1
alter ef1 gain=1
alter ef0 gain=1
op
let bank_f7_pd0 = -i(vdd)
print bank_f7_pd0
alter vpdctl dc=1
alter ef2 gain=0
alter ef1 gain=0
alter ef0 gain=0
op
let bank_f0_pd1 = -i(vdd)
print bank_f0_pd1
alter ef2 gain=1
alter ef1 gain=1
alter ef0 gain=1
op
let bank_f7_pd1 = -i(vdd)
print bank_f7_pd1
.endc
.end
