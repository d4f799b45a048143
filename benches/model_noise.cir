Kolvar model bench, circuit: noise figure over the band at every trim code, one session
* Run folder (prepared by kolvar/model_bench.py): stack.spice and dut.spice (fixture "noise": source
* Vs, Rsrc = 50 ohm held at 290 K, noiseless 50 ohm load; F = 0, B = 0). By hand:
* cd RUNDIR && ngspice -b model_noise.cir
* For F = 0..7 and B = 0..15: .noise from 1.83 to 2.17 GHz (35 points, as the sp bench's noise run)
* into model_noise_F_B.txt; NF = inoise^2 / (4 k T0 Rs), T0 = 290 K (kolvar/measure.py).
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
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
    noise v(rfout) vs lin 35 1.83e9 2.17e9
    setplot previous
    wrdata model_noise_{$fc}_{$bc}.txt inoise_spectrum
    destroy all
  end
end
.endc
.end
