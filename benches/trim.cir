Kolvar trim, step 1: the band sweep at 27 C, 1.8 V, PD = 0 ("Kolvar: the production trim")
* Run folder (prepared by kolvar/trim.py): stack.spice (sign-off header, sign-off netlist, top level)
* and dut.spice (fixture "sp", written at B = 8, F = 3). By hand: cd RUNDIR && ngspice -b trim.cir
* Writes: op_*_trim lines and ramp_trim.txt (op check, R10); trim_band_F.txt, S21 from 1.5 to
* 2.5 GHz in 5 MHz steps at B = 8 for F = 0..7. kolvar/trim.py keeps F from them, then runs
* benches/trim_bias.cir at that F. Each plot is destroyed once written: with the extracted core a
* plot holds some 20,000 vectors.
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
* Gear integration for the supply-ramp transients: trapezoidal integration rings on the IREF
* monitor, whose line carries the DAC's gate capacitance ("Kolvar design failures", benches).
option method=gear
option temp=27
alter vdd dc=1.8
alter @vdd[pwl] = [ 0 0 1e-6 1.8 ]

* Operating-point check at the trim point, B = 8, F = 3 (R10).
op
let op_core_trim = i(v.xdut.vcore)
let op_iref_trim = i(v.xdut.xmacro.viref)
print op_core_trim op_iref_trim
* only the two monitor currents are kept from the transient (the extracted core has thousands of
* nodes); `delete all` lets the .sp analyses keep their S-parameters again. 20 us at steps of at
* most 200 ns, as in benches/sp.cir (where the comment says why the settle test holds the same).
save i(v.xdut.vcore) i(v.xdut.xmacro.viref)
tran 200n 20u 0 200n
wrdata ramp_trim.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
delete all
destroy all

* Step 1: B = 8 (1000), each band code F = 0..7, S21 from 1.5 to 2.5 GHz in 5 MHz steps.
alter eb3 gain=1
alter eb2 gain=0
alter eb1 gain=0
alter eb0 gain=0
foreach fc 0 1 2 3 4 5 6 7
  let k = $fc
  let kf2 = floor(k/4)
  let kf1 = floor(k/2) - 2*floor(k/4)
  let kf0 = k - 2*floor(k/2)
  alter ef2 gain=$&kf2
  alter ef1 gain=$&kf1
  alter ef0 gain=$&kf0
  sp lin 201 1.5e9 2.5e9
  wrdata trim_band_{$fc}.txt s_2_1
  destroy all
end

.endc
.end
