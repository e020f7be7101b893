* a221oi_1 C1 falling, Y rising, what-if corner (every pfet 50 mV weaker), from the DC operating point
* Slew 0.01 ns (0 to 100 % in 16.6667 ps from 0.1 ns), load 0.0251042 pF, one cell for each of the
* nine side states that let C1 through (A1 A2 not both 1, B1 B2 not both 1). Every cell starts at
* the DC point with C1 high and sees only the measured edge. 1 ps step ceiling.
.lib "PDK_MODELS" tt
.include "NETLIST"
.temp 25
.option noinit SPICE_OPTIONS

vgnd gnd_rail 0 0
vdd vdd_rail 0 1.8
vhigh high 0 1.8
vlow low 0 0
vc1 c1 0 pwl(0 1.8 0.1n 1.8 0.1166667n 0)

* CELLS AND LOADS, PORTS A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y, NAMED BY A1 A2 B1 B2
x0000 low low low low c1 gnd_rail gnd_rail vdd_rail vdd_rail y0000 sky130_fd_sc_hd__a221oi_1
x0001 low low low high c1 gnd_rail gnd_rail vdd_rail vdd_rail y0001 sky130_fd_sc_hd__a221oi_1
x0010 low low high low c1 gnd_rail gnd_rail vdd_rail vdd_rail y0010 sky130_fd_sc_hd__a221oi_1
x0100 low high low low c1 gnd_rail gnd_rail vdd_rail vdd_rail y0100 sky130_fd_sc_hd__a221oi_1
x0101 low high low high c1 gnd_rail gnd_rail vdd_rail vdd_rail y0101 sky130_fd_sc_hd__a221oi_1
x0110 low high high low c1 gnd_rail gnd_rail vdd_rail vdd_rail y0110 sky130_fd_sc_hd__a221oi_1
x1000 high low low low c1 gnd_rail gnd_rail vdd_rail vdd_rail y1000 sky130_fd_sc_hd__a221oi_1
x1001 high low low high c1 gnd_rail gnd_rail vdd_rail vdd_rail y1001 sky130_fd_sc_hd__a221oi_1
x1010 high low high low c1 gnd_rail gnd_rail vdd_rail vdd_rail y1010 sky130_fd_sc_hd__a221oi_1
c0000 y0000 0 25.1042f
c0001 y0001 0 25.1042f
c0010 y0010 0 25.1042f
c0100 y0100 0 25.1042f
c0101 y0101 0 25.1042f
c0110 y0110 0 25.1042f
c1000 y1000 0 25.1042f
c1001 y1001 0 25.1042f
c1010 y1010 0 25.1042f

.control
tran 0.1p 4.5n 0 1p
foreach state 0000 0001 0010 0100 0101 0110 1000 1001 1010
  meas tran delay_$state trig v(c1) val=0.9 td=0.05n fall=1 targ v(y$state) val=0.9 td=0.05n rise=1
  meas tran slew_$state trig v(y$state) val=0.36 td=0.05n rise=1 targ v(y$state) val=1.44 td=0.05n rise=1
end
quit
.endc
.end
