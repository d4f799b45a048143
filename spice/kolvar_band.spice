* Kolvar: band bank of the output tank (3-bit binary, F = 0 is the least capacitance, highest band).
* Each bit: MIM units from D to a switch drain dK, an nfet switch from dK to VSS (gate = FK), and a
* res_high_po hold resistor from dK to the bit's inverted drive fKb. Switch on: fKb = 0, dK = 0,
* no current. Switch off: fKb = VDD holds dK at VDD (junction reverse biased, switch kept off under
* swing), no current: no DC path in any state (review R7). The bit inverters are the bank's own.
* Sizes: unit MIM 0.165 pF (2 fF/um^2 (w + 0.15)(l + 0.15)); unit switch 24 um, Ron about 33 ohm
* (780 ohm um at Vgs = 1.8 V), so a unit branch has Q = 1/(w Cu Ron) near 15 at 2 GHz and its off
* capacitance (about 11 fF, drain at VDD) leaves 94% of the unit switchable. The unit sets the
* S21-peak steps at tt: 39 to 57 MHz (1.8 to 2.9 %), range 2.145 GHz (F = 0) to 1.782 GHz (F = 7),
* F = 3 at 2.001 GHz (trim runs at tt); ss trims at F = 1 and ff at F = 5, inner codes (R3).
.subckt kolvar_band D VDD VSS F2 F1 F0
* --- bit inverters: drive the hold resistors only (no RF current, static): narrow, L = 0.5 to keep
*     their off-state leakage (the PD current at ff, 105 C) low; PMOS twice as wide for a mid-rail trip
XPI0 f0b F0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI0 f0b F0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI1 f1b F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI1 f1b F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI2 f2b F2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI2 f2b F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- bit 0: one unit
XC0A D d0 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93     $ unit 0.165 pF
XS0 d0 F0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.1  $ unit switch
XR0 d0 f0b VSS sky130_fd_pr__res_high_po_0p35 l=50     $ 51 kOhm hold, >> 1/(w Coff)
* --- bit 1: two units
XC1A D d1 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
XC1B D d1 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
XS1 d1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=55 ps=59.6  $ 2 units
XR1 d1 f1b VSS sky130_fd_pr__res_high_po_0p35 l=50
* --- bit 2: four units
XC2A D d2 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
XC2B D d2 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
XC2C D d2 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
XC2D D d2 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
XS2 d2 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48 ad=13.9 as=14.5 pd=110 ps=115  $ 4 units
XR2 d2 f2b VSS sky130_fd_pr__res_high_po_0p35 l=50
.ends kolvar_band
