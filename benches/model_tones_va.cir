Kolvar model bench, model part: the Verilog-A model's IIP3 and P1dB, every card of one run at once
* Run folder (prepared by kolvar/model_large.py): kolvar.osdi (model/kolvar.va compiled by openvaf),
* instances.spice (instance k: model card lna<k>, from the tone source vs through its own 50 ohm to
* i<k>, output o<k> into its own 50 ohm; n_inst) and levels.spice (the same plan as the circuit's
* run, benches/model_tones.cir). By hand: cd RUNDIR && ngspice -b model_tones_va.cir
* Two transients of 5 ps steps, with the circuit's run's tolerances: two tones at 2.00 and 2.02 GHz
* at two levels (model_two_K.txt: time, v(oK), for every instance K), and one tone stepped level by
* level (model_one_K.txt).
.control
pre_osdi kolvar.osdi
.endc
.include instances.spice
.include levels.spice
* The tones: open-circuit amplitude v(lev) each, the second one times v(two), as the circuit's fixture.
Btone vs 0 v = v(lev) * (sin(6.283185307179586*2.00e9*time) + v(two)*sin(6.283185307179586*2.02e9*time))
Vdd vdd 0 dc 1.8

.control
set wr_singlescale
set wr_vecnames
alter vsel dc=0
option method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8
tran 5p $&t_two 0 5p
let k = 0
while k < n_inst
  wrdata model_two_{$&k}.txt v(o{$&k})
  let k = k + 1
end
destroy all
alter vsel dc=1
option reltol=1e-3 abstol=1e-12 vntol=1e-6
tran 5p $&t_one 0 5p
let k = 0
while k < n_inst
  wrdata model_one_{$&k}.txt v(o{$&k})
  let k = k + 1
end
.endc
.end
