Kolvar bias alone: the settled IREF into one DAC unit's PMOS diode after a 1 us supply ramp
* kolvar_bias (drawn and extracted under signoff/kolvar_bias.toml) with its IREF drawn from VDD
* through one unit of the bias DAC, as in the core: XMD of kolvar_dac (pfet_01v8 w=40 l=2 nf=5,
* gate and drain on IREF, source and body on VDD). VMON (0 V) sits between the diode and the IREF
* pin: i(vmon) is IREF. PD low. VDD ramps from 0 in 1 us; the start-up branch must start the loop.
* Gear integration (trapezoidal rings on the bias's gate lines: "Kolvar benches: design and ngspice
* facts"). Prints iref_ua, the settled IREF (mean over 25 to 30 us), and t_on_us, the time from the
* start of the ramp at which IREF first reaches 90% of that value: it exists only if the loop started.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vpd pd 0 0
XMD ird ird vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=9.74 ps=9.74
Vmon ird iref 0
Xbias iref vdd 0 pd kolvar_bias
.control
option method=gear
save i(vmon)
tran 10n 30u 0 10n
meas tran iref_avg avg i(vmon) from=25u to=30u
let iref_ua = 1e6 * iref_avg
print iref_ua
let i_on = 0.9 * iref_avg
meas tran t_on when i(vmon)=$&i_on rise=1
let t_on_us = 1e6 * t_on
print t_on_us
.endc
.end
