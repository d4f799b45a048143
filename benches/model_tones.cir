Kolvar model bench, circuit part: IIP3 and input P1dB at every bias code, band code frozen by the trim
* Run folder (prepared by kolvar/model_large.py): stack.spice (the sign-off netlist with the
* schematic core, kolvar.ngspice.schematic_core), dut.spice (fixture "tones" at the trimmed codes)
* and levels.spice (the stepped tone levels in time: the two-tone plan while Vsel = 0, the one-tone
* plan while Vsel = 1; t_two and t_one). By hand: cd RUNDIR && ngspice -b model_tones.cir
* 1. Trim point (27 C, 1.8 V), trimmed codes: op check (R10), S21(2.0 GHz) = 2 v(rfout) / v(vs) (same die).
* 2. Measure point, for B = 0..15 one after another in this session (the kit loads once): the bias
*    code by altering the gains of the fixture's logic sources, as the trim's step 2 does; op check
*    (op against a supply-ramp transient, ramp_bB.txt); then, with the supply held at its dc
*    value, two transients of 5 ps steps: two tones at 2.00 and 2.02 GHz at two levels (two_B.txt),
*    and one tone stepped level by level (one_B.txt). kolvar/model_large.py reads them.
.include stack.spice
.include dut.spice
.include levels.spice

.control
set wr_singlescale
set wr_vecnames
* Gear integration for the supply-ramp transients (trapezoidal rings on the IREF monitor, "Kolvar
* design failures", benches); the tone transients are trapezoidal (no numerical damping). The
* ramps run 20 us at steps of at most 200 ns, as in benches/sp.cir (where the comment says why the
* settle test holds the same).
option method=gear
save i(v.xdut.vcore) i(v.xdut.xmacro.viref) v(vs) v(rfout)

* --- 1. trim point, trimmed codes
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
destroy all

* --- 2. measure point, every bias code
option temp=$&t_meas
alter vdd dc=$&v_meas
foreach bc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $bc
  let kb3 = floor(k/8)
  let kb2 = floor(k/4) - 2*floor(k/8)
  let kb1 = floor(k/2) - 2*floor(k/4)
  let kb0 = k - 2*floor(k/2)
  alter eb3 gain=$&kb3
  alter eb2 gain=$&kb2
  alter eb1 gain=$&kb1
  alter eb0 gain=$&kb0
  * op check of this code: op, then a 1 us supply ramp settled over 20 us (tones off)
  alter @vdd[pwl] = [ 0 0 1e-6 $&v_meas ]
  alter vton dc=0
  option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
  op
  let opc = i(v.xdut.vcore)
  let opi = i(v.xdut.xmacro.viref)
  echo "op_core_b$bc = $&opc"
  echo "op_iref_b$bc = $&opi"
  tran 200n 20u 0 200n
  wrdata ramp_b{$bc}.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
  destroy all
  * the tones, supply held. Two tones: IM3 lies 80 dB under the tones at the lower level, so
  * tight tolerances ("Kolvar benches: design and ngspice facts", the iip3 measurement).
  alter @vdd[pwl] = [ 0 $&v_meas 1 $&v_meas ]
  alter vton dc=1
  alter vsel dc=0
  option method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8
  tran 5p $&t_two 0 5p
  wrdata two_{$bc}.txt v(rfout)
  destroy all
  * One tone: its own amplitude only; the default tolerances read the gain within 0.01 dB of
  * reltol 1e-5 up to 2 dB past P1dB (tt, B = 6), in half the time.
  alter vsel dc=1
  option reltol=1e-3 abstol=1e-12 vntol=1e-6
  tran 5p $&t_one 0 5p
  wrdata one_{$bc}.txt v(rfout)
  destroy all
end
.endc
.end
