* Kolvar: estimated wire capacitance of the core's RF nets, until the core is drawn.
* Kept out of kolvar_core so that LVS never sees it; it leaves the top level once the core's
* extracted netlist is used. First estimate, not yet checked against a layout: straps of 50 to
* 100 um on the upper metals within a core of 250 x 250 um, tens of fF per net.
.subckt kolvar_wires G S D OUT VSS
CWG G VSS 30f    $ input strap from the Lg pad to Cblk
CWS S VSS 40f    $ M1's source strap to the Ls pad, wide for low resistance
CWD D VSS 40f    $ M2's drain strap to Ld, the band bank and C1
CWO OUT VSS 30f  $ tap to the RF_OUT pad
.ends kolvar_wires
