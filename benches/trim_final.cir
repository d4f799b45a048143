Kolvar trim, step 4: the S21 peak at the final codes, 27 C, 1.8 V ("Kolvar: the production trim")
* Run folder (prepared by kolvar/trim.py after the decision): stack.spice and dut.spice (fixture "sp"
* at the frozen codes F and B). By hand: cd RUNDIR && ngspice -b trim_final.cir
* Writes trim_final.txt: S21 from 1.5 to 2.5 GHz in 5 MHz steps (the 2.0 GHz point is the 101st,
* which must equal the trim run's S21(2.0 GHz) at these codes: same die). The peak moves with the
* bias code (R22), so the one found at B = 8 in step 1 is not the die's final peak.
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
option temp=27
alter vdd dc=1.8
alter @vdd[pwl] = [ 0 0 1e-6 1.8 ]
sp lin 201 1.5e9 2.5e9
wrdata trim_final.txt s_2_1
.endc
.end
