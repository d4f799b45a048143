Kolvar noise bench: NF over 1.83 to 2.17 GHz at the measure point, codes frozen by the trim
* Run folder (prepared by kolvar/sp.py): stack.spice and dut.spice (fixture "noise": source Vs,
* Rsrc = 50 ohm held at 290 K by dtemp, noiseless 50 ohm load). By hand: cd RUNDIR && ngspice -b noise.cir
* 1. Trim point (27 C, 1.8 V): S21(2.0 GHz) = 2 v(rfout) / v(vs), which must equal the trim run's.
* 2. Measure point: the operating-point currents (equal to the sp run's), then .noise with the
*    gate-resistance estimate RGATE in place, and again with RGATE altered to 1 mohm (R15).
*    NF = inoise^2 / (4 k T0 Rs), T0 = 290 K (kolvar/measure.py, R11).
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames

* --- 1. trim point
option temp=27
alter vdd dc=1.8
alter @vdd[pwl] = [ 0 0 1e-6 1.8 ]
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
noise v(rfout) vs lin 35 1.83e9 2.17e9
setplot previous
wrdata noise_meas.txt inoise_spectrum
alter r.xdut.rgate = 1e-3
noise v(rfout) vs lin 35 1.83e9 2.17e9
setplot previous
wrdata noise_norg.txt inoise_spectrum
.endc
.end
