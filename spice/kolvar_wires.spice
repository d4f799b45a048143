* Kolvar: estimated wire and bottom-plate capacitance of the core's RF nets, until the core is drawn.
* Kept out of kolvar_core so that LVS never sees it; it leaves the top level once the core's
* extracted netlist is used. G1 and X are nets inside the core (M1's gate, the cascode node): the
* top level reaches them by their hierarchical names (xcore.g1, xcore.x).
* Sources of the figures (review R17): a 132-finger M1 drawn and extracted alone carried G-VSS 42 fF,
* D-G 13 fF and D-VSS 54 fF of wiring ("Tool notes", Magic); a MIM's metal3 bottom plate carries
* about 0.018 fF/um2 to the substrate (46 fF for Cblk's three 28.72 um units, 16 fF for C1, 7 fF for
* Cex); straps of 50 to 100 um on the upper metals within a core of 250 x 250 um, tens of fF a net.
.subckt kolvar_wires G G1 X S D OUT VSS
CWG G VSS 76f      $ Cblk's bottom plate (46 fF) and the strap from the G pin (30 fF)
CWG1 G1 VSS 55f    $ M1's gate bars and strap (42 fF, as on M1 alone) and the plates' top strap (13 fF)
CWG1X G1 X 13f     $ gate bars to the drain stripes of M1 (as on M1 alone)
CWX X VSS 40f      $ M1 drain to M2 source straps, short: the pair sits side by side
CWS S VSS 50f      $ M1's source strap to the S pin (40 fF) and Cex's bottom plate (7 fF)
CWD D VSS 60f      $ M2's drain strap to Ld, the band bank and C1 (40 fF), C1's bottom plate (16 fF)
CWO OUT VSS 30f    $ tap to the RF_OUT pin, C2's top plate and Rmu
.ends kolvar_wires
