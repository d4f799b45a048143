Kolvar trim, steps 2 and 4: S21 at every bias code at the kept band code, 27 C, 1.8 V
* ("Kolvar: the production trim"). Run folder (prepared by kolvar/trim.py after step 1): stack.spice
* and dut.spice (fixture "sp" at the kept F, B = 8). By hand: cd RUNDIR && ngspice -b trim_bias.cir
* Writes trim_bias_B.txt for B = 0..15: S21 from 1.5 to 2.5 GHz in 5 MHz steps. Its 2.0 GHz sample
* (the 101st) is step 2's S21; the kept B's peak is step 4's final peak (R22), since the peak moves
* with the bias code. The bias code is set by altering the gains of the fixture's logic sources.
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
option temp=27
alter vdd dc=1.8
alter @vdd[pwl] = [ 0 0 1e-6 1.8 ]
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
  sp lin 201 1.5e9 2.5e9
  wrdata trim_bias_{$bc}.txt s_2_1
  destroy all
end
.endc
.end
