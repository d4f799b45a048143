Kolvar start-up bench, reference run: the start-up branch removed, the loop kicked on
* Run folder (prepared by kolvar/startup.py): stack.spice with the sign-off netlist's XSTART line
* (kolvar_bias's start-up branch) replaced by an ideal current pulse IKICK into the bias's node
* kick (+10 uA, 2 us wide, from 10 us), and dut.spice as in startup.cir. Supply ramp of 1 us, at
* the measure point; the settled IREF is the reference of start_ratio (R9).
.include stack.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
option method=gear
* Only the vectors written or printed are kept: the extracted core has thousands of nodes,
* and every node of every transient step would fill ngspice's memory.
save i(v.xdut.vcore) i(v.xdut.xmacro.viref)
option temp=$&t_meas
alter vdd dc=$&v_meas
alter @vdd[pwl] = [ 0 0 1e-6 $&v_meas ]
tran 20n 30u 0 20n
wrdata kick.txt i(v.xdut.vcore) i(v.xdut.xmacro.viref)
.endc
.end
