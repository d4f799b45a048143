Kolvar model bench, circuit: S-parameters and supply currents at every trim code, one session
* Run folder (prepared by kolvar/model_bench.py): stack.spice (sign-off header, sign-off netlist:
* the extracted core, top level) and dut.spice (fixture "sp" at F = 0, B = 0; it gives t_meas and
* v_meas, the corner's point). By hand: cd RUNDIR && ngspice -b model_ac.cir
* For F = 0..7 and B = 0..15 (the logic sources' gains altered, as the trim does): .sp from 1.0 to
* 3.0 GHz in 50 MHz steps into model_sp_F_B.txt, then its operating point, printed as
* `op_code F B ICORE ISUPPLY`.
* The model's small-signal fit reads 1.5 to 2.5 GHz; the row reads 2.0 GHz (the 21st point).
* Each plot is destroyed once written: with the extracted core a plot holds some 20,000 vectors.
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
* keepopinfo: each .sp keeps the operating point it solves first as a plot of its own (AC
* Operating Point, `setplot previous` after the .sp), and the supply currents are read there: the
* same solution, to the last digit, as a separate `op` before the .sp, which would solve it a
* second time (0.3 s a code on the extracted core, 40 s a corner).
option keepopinfo
option temp=$&t_meas
alter vdd dc=$&v_meas
foreach fc 0 1 2 3 4 5 6 7
  let k = $fc
  let kf2 = floor(k/4)
  let kf1 = floor(k/2) - 2*floor(k/4)
  let kf0 = k - 2*floor(k/2)
  alter ef2 gain=$&kf2
  alter ef1 gain=$&kf1
  alter ef0 gain=$&kf0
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
    sp lin 41 1.0e9 3.0e9
    wrdata model_sp_{$fc}_{$bc}.txt s_1_1 s_1_2 s_2_1 s_2_2
    setplot previous
    let icore = i(v.xdut.vcore)
    let isupply = i(vdd)
    echo "op_code $fc $bc $&icore $&isupply"
    destroy all
  end
end
.endc
.end
