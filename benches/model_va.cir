Kolvar model bench, model: S21, S11 and noise figure of the Verilog-A model at every trim code
* Run folder (prepared by kolvar/model_bench.py): kolvar.osdi (model/kolvar.va, compiled once by
* OpenVAF), cards.spice (one model card a code, from the fit) and codes.spice: for each code F, B an
* instance N_F_B of its card, fed from Vdd at the corner's supply, driven from its own source
* vs_F_B through Rsrc = 50 ohm held at 290 K (as the circuit's noise fixture) into in_F_B, loaded
* by a noiseless 50 ohm at o_F_B. By hand: cd RUNDIR && ngspice -b model_va.cir
* 1. AC from 1.0 to 3.0 GHz in 50 MHz steps, every instance at once (each source ac 1):
*    S21 = 2 v(o_F_B), S11 = 2 v(in_F_B) - 1, into model_ac_F_B.txt.
* 2. .noise from 1.83 to 2.17 GHz (35 points) at each code in turn into model_noise_F_B.txt.
.control
pre_osdi kolvar.osdi
.endc
.include cards.spice
.include codes.spice

.control
set wr_singlescale
set wr_vecnames
option temp=$&t_meas
ac lin 41 1.0e9 3.0e9
foreach fc 0 1 2 3 4 5 6 7
  foreach bc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    wrdata model_ac_{$fc}_{$bc}.txt v(o_{$fc}_{$bc}) v(in_{$fc}_{$bc})
  end
end
destroy all
foreach fc 0 1 2 3 4 5 6 7
  foreach bc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    noise v(o_{$fc}_{$bc}) vs_{$fc}_{$bc} lin 35 1.83e9 2.17e9
    setplot previous
    wrdata model_noise_{$fc}_{$bc}.txt inoise_spectrum
    destroy all
  end
end
.endc
.end
