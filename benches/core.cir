Kolvar core alone: S21 at 2.0 GHz at the top bias code, between ideal parts
* The core (kolvar_core; drawn and extracted under signoff/kolvar_core.toml) with what the macro
* puts round it replaced by ideal parts: Lg, Ls and Ld as an inductor with a series resistor for a Q
* of 10 at 2 GHz, an ideal 42.5 uA IREF sink in place of kolvar_bias, 50 ohm ports, no wire loads.
* Inductors and IREF as in the macro (spice/kolvar.spice, kolvar_bias at tt).
* Codes F = 3 (mid band; the tt die keeps F = 3) and B = 15 (top bias code). The row asks that S21(2.0 GHz) reaches the
* trim's 11 dB there at every corner: the core has the gain the production trim looks for, with
* the drawn core's parasitics and before the bias's own spread. Prints s21_top_db and core_ma.
Vdd vdd 0 {vdd}
Vcore vdd vdl 0
Iref iref 0 42.5u
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 0 portnum 2 z0 50
Lg rfin lgm 7.8n
Rlg lgm g 9.802
Ls s lsm 0.95n   $ as the top level (review R31)
Rls lsm 0 1.194
* Ld as the top level has it (2.80 nH, Q = 10) with D's route in the macro (0.120 nH, 0.52 ohm; the
* C-only extraction drops both; spice/kolvar.spice carries them the same way)
Ld vdl ldm 2.80n
Rld ldm ldr 3.519
LRD ldr ldt 0.120n
RRD ldt d 0.52
Vpd pd 0 0
Vb3 b3 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 {vdd}
Xcore g s d out vdd 0 iref pd b3 b2 b1 b0 f2 f1 f0 kolvar_core
.control
op
let core_ma = 1000 * i(vcore)
print core_ma
sp lin 1 2e9 2e9
let s21_top_db = db(s_2_1)
print s21_top_db
.endc
.end
