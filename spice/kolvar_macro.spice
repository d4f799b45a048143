* kolvar_macro: the Kolvar LNA's hard macro as the receiver chip takes it, one drawn cell
* (layout/kolvar_macro.tcl): the core (kolvar_core, with its band bank and bias DAC) and the bias
* (kolvar_bias), with no inductors. Lg, Ls and Ld are the integrator's parts, wired at G, S and D
* (spice/kolvar.spice holds them with the design's values).
* IREF is internal: kolvar_bias sinks 42.5 uA from the DAC's PMOS diode over a shielded line.
.include kolvar_core.spice
.include kolvar_bias.spice

.subckt kolvar_macro G S D RF_OUT VDD VSS PD B3 B2 B1 B0 F2 F1 F0
Xcore G S D RF_OUT VDD VSS IREF PD B3 B2 B1 B0 F2 F1 F0 kolvar_core
Xbias IREF VDD VSS PD kolvar_bias
.ends kolvar_macro
