* nand4b_4 D rising, Y falling, fresh tt corner, from the DC operating point and after one earlier edge
* Slew 0.0230506 ns (0 to 100 % in 38.4177 ps from 60.1 ns), load 0.0404918 pF, side state A_N=0 B=1 C=1.
* Cell xdc starts at the DC point with D low and sees only the measured edge. Cells xh051 to xh60
* see D fall over 83.333 ps, as in the arc bench, ending 0.511, 1.389, 8.5, 20 and 60 ns before the
* measured edge. 1 ps step ceiling.
.lib "PDK_MODELS" tt
.include "NETLIST"
.temp 25
.option noinit SPICE_OPTIONS

vgnd gnd_rail 0 0
vdd vdd_rail 0 1.8
vhigh high 0 1.8
vlow low 0 0

* STIMULI
vdc ddc 0 pwl(0 0 60.1n 0 60.1384177n 1.8)
vh051 dh051 0 pwl(0 1.8 59.505667n 1.8 59.589n 0 60.1n 0 60.1384177n 1.8)
vh139 dh139 0 pwl(0 1.8 58.627667n 1.8 58.711n 0 60.1n 0 60.1384177n 1.8)
vh85 dh85 0 pwl(0 1.8 51.516667n 1.8 51.6n 0 60.1n 0 60.1384177n 1.8)
vh20 dh20 0 pwl(0 1.8 40.016667n 1.8 40.1n 0 60.1n 0 60.1384177n 1.8)
vh60 dh60 0 pwl(0 1.8 0.016667n 1.8 0.1n 0 60.1n 0 60.1384177n 1.8)

* CELLS AND LOADS, PORTS A_N B C D VGND VNB VPB VPWR Y
xdc low high high ddc gnd_rail gnd_rail vdd_rail vdd_rail ydc sky130_fd_sc_hd__nand4b_4
xh051 low high high dh051 gnd_rail gnd_rail vdd_rail vdd_rail yh051 sky130_fd_sc_hd__nand4b_4
xh139 low high high dh139 gnd_rail gnd_rail vdd_rail vdd_rail yh139 sky130_fd_sc_hd__nand4b_4
xh85 low high high dh85 gnd_rail gnd_rail vdd_rail vdd_rail yh85 sky130_fd_sc_hd__nand4b_4
xh20 low high high dh20 gnd_rail gnd_rail vdd_rail vdd_rail yh20 sky130_fd_sc_hd__nand4b_4
xh60 low high high dh60 gnd_rail gnd_rail vdd_rail vdd_rail yh60 sky130_fd_sc_hd__nand4b_4
cdc ydc 0 40.4918f
ch051 yh051 0 40.4918f
ch139 yh139 0 40.4918f
ch85 yh85 0 40.4918f
ch20 yh20 0 40.4918f
ch60 yh60 0 40.4918f

.control
tran 0.1p 63n 0 1p
foreach cell dc h051 h139 h85 h20 h60
  meas tran delay_$cell trig v(d$cell) val=0.9 td=60n rise=1 targ v(y$cell) val=0.9 td=60n fall=1
  meas tran slew_$cell trig v(y$cell) val=1.44 td=60n fall=1 targ v(y$cell) val=0.36 td=60n fall=1
end
meas tran stack_dc find v(xdc.a_991_47#) at=60.1n
meas tran stack_h051 find v(xh051.a_991_47#) at=60.1n
meas tran stack_h139 find v(xh139.a_991_47#) at=60.1n
meas tran stack_h85 find v(xh85.a_991_47#) at=60.1n
meas tran stack_h20 find v(xh20.a_991_47#) at=60.1n
meas tran stack_h60 find v(xh60.a_991_47#) at=60.1n
quit
.endc
.end
