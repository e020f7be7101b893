* One grid-cell centre of clkinv_8, A rising and Y falling, written out in full
* tests/centre_points.sh fills in the point that the characterisation checked (SLEW_NS ns
* from 20 to 80 %, LOAD_FF fF), the corner's aged subcircuit and the model library.
* Fixed 1 ps step ceiling and a tighter reltol than the benches.
.lib "PDK_MODELS" tt
.include "NETLIST"
.temp 25
.option noinit klu method=gear reltol=1e-4

vgnd gnd_rail 0 0
vdd vdd_rail 0 1.8

* A holds low from the DC operating point, then rises from 1 ns over RAMP_NS ns (0 to 100 %)
va a 0 pwl(0 0 1n 0 EDGE_END_NS 1.8)
xdut a gnd_rail gnd_rail vdd_rail vdd_rail y sky130_fd_sc_hd__clkinv_8
cy y 0 LOAD_FF

.control
tran 0.1p STOP_NS 0 1p
meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
print delay
print slew
quit
.endc
.end
