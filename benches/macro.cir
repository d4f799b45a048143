Kolvar macro: S21 at 2.0 GHz at the top bias code, the macro with its own bias between ideal inductors
* The hard macro (kolvar_macro: the core and the bias; drawn and extracted under
* signoff/kolvar_macro.toml) with what the receiver chip puts round it: Lg, Ls and Ld as an inductor
* with a series resistor for a Q of 10 at 2 GHz (as the core-alone bench), 50 ohm ports, the supply
* ideal. IREF is the macro's own: kolvar_bias sinks it from the DAC's diode over the drawn,
* shielded line.
* Codes F = 3 (mid band; the tt die keeps F = 3) and B = 15 (top bias code). The row asks that
* S21(2.0 GHz) reaches the trim's 11 dB there at every corner: the drawn macro, with its routes'
* capacitance and its bias's own spread, keeps the gain the production trim looks for. Prints
* s21_top_db and core_ma (the current through Ld into D).
Vdd vdd 0 {vdd}
Vcore vdd vdl 0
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
Xmacro g s d out vdd 0 pd b3 b2 b1 b0 f2 f1 f0 kolvar_macro
.control
op
let core_ma = 1000 * i(vcore)
print core_ma
sp lin 1 2e9 2e9
let s21_top_db = db(s_2_1)
print s21_top_db
.endc
.end
