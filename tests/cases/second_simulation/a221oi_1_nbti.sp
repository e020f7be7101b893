* Second simulation of a221oi_1 at nbti_10y_sine25C125C_p50, written out in full
* Rise delay of Y from A1 falling at slew 0.122474 ns and load 0.00524126 pF, over the three side
* states that let A1 through (A2=1, C1=0, B1 B2 not both 1); and the greatest charge that A1 draws
* over the same three states at slew 0.01 ns and load 0.0005 pF. Fixed 1 ps step ceiling.
* Each pfet's shift is worked out here from the calibrated curve in its t^1/6 stage,
* 22.56 mV * (PD * 2.46364e9 s / 1000 s)^(1/6), with the mission's equivalent time at 25 C and
* the paper's PD at P = 0.5 on every pin: 0.5 for A1 and A2, 0.25 for B1 and B2, 0.125 for C1.
.lib "PDK_MODELS" tt
.temp 25
.option noinit klu method=gear reltol=1e-4

* A221OI_1 WITH ITS TEN-YEAR SHIFT IN SERIES WITH EACH PFET GATE
.subckt a221oi_1_aged A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 VGND B2 a_204_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_465_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
VshiftX2 gX2 A1 DC 0.2335771
X2 VPWR gX2 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_204_47# B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A1 a_465_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
VshiftX5 gX5 B1 DC 0.2080936
X5 a_193_297# gX5 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
VshiftX7 gX7 C1 DC 0.1853903
X7 Y gX7 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VshiftX8 gX8 A2 DC 0.2335771
X8 a_193_297# gX8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VshiftX9 gX9 B2 DC 0.2080936
X9 a_109_297# gX9 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

vgnd gnd_rail 0 0
vdd vdd_rail 0 1.8
vhigh high 0 1.8
vlow low 0 0

* A1 holds high from the DC operating point, then falls over 0.2041233 ns (20 to 80 % in
* 0.122474 ns) from 2 ns
va1 a1 0 pwl(0 1.8 2n 1.8 2.2041233n 0)
xs00 a1 high low low low gnd_rail gnd_rail vdd_rail vdd_rail y00 a221oi_1_aged
xs01 a1 high low high low gnd_rail gnd_rail vdd_rail vdd_rail y01 a221oi_1_aged
xs10 a1 high high low low gnd_rail gnd_rail vdd_rail vdd_rail y10 a221oi_1_aged
cy00 y00 0 5.24126f
cy01 y01 0 5.24126f
cy10 y10 0 5.24126f

* Capacitance of A1 in each of the three side states: the starting level from the DC operating
* point, then the measured edge at 2 ns over 16.667 ps (20 to 80 % in 0.01 ns), through a 0 V
* ammeter per copy
vcr cr_src 0 pwl(0 0 2n 0 2.016667n 1.8)
vamr00 cr_src cr00 0
vamr01 cr_src cr01 0
vamr10 cr_src cr10 0
xcr00 cr00 high low low low gnd_rail gnd_rail vdd_rail vdd_rail ycr00 a221oi_1_aged
xcr01 cr01 high low high low gnd_rail gnd_rail vdd_rail vdd_rail ycr01 a221oi_1_aged
xcr10 cr10 high high low low gnd_rail gnd_rail vdd_rail vdd_rail ycr10 a221oi_1_aged
ccr00 ycr00 0 0.5f
ccr01 ycr01 0 0.5f
ccr10 ycr10 0 0.5f
vcf cf_src 0 pwl(0 1.8 2n 1.8 2.016667n 0)
vamf00 cf_src cf00 0
vamf01 cf_src cf01 0
vamf10 cf_src cf10 0
xcf00 cf00 high low low low gnd_rail gnd_rail vdd_rail vdd_rail ycf00 a221oi_1_aged
xcf01 cf01 high low high low gnd_rail gnd_rail vdd_rail vdd_rail ycf01 a221oi_1_aged
xcf10 cf10 high high low low gnd_rail gnd_rail vdd_rail vdd_rail ycf10 a221oi_1_aged
ccf00 ycf00 0 0.5f
ccf01 ycf01 0 0.5f
ccf10 ycf10 0 0.5f

.control
tran 0.1p 8n 0 1p
meas tran d00 trig v(a1) val=0.9 td=1.5n fall=1 targ v(y00) val=0.9 td=1.5n rise=1
meas tran d01 trig v(a1) val=0.9 td=1.5n fall=1 targ v(y01) val=0.9 td=1.5n rise=1
meas tran d10 trig v(a1) val=0.9 td=1.5n fall=1 targ v(y10) val=0.9 td=1.5n rise=1
let rise_delay = max(max(d00, d01), d10)
meas tran qr00 integ i(vamr00) from=2n to=8n
meas tran qr01 integ i(vamr01) from=2n to=8n
meas tran qr10 integ i(vamr10) from=2n to=8n
meas tran qf00 integ i(vamf00) from=2n to=8n
meas tran qf01 integ i(vamf01) from=2n to=8n
meas tran qf10 integ i(vamf10) from=2n to=8n
let rise_capacitance = max(max(qr00, qr01), qr10) / 1.8
let fall_capacitance = max(max(-qf00, -qf01), -qf10) / 1.8
print d00
print d01
print d10
print rise_delay
print qr00
print qr01
print qr10
print qf00
print qf01
print qf10
print rise_capacitance
print fall_capacitance
quit
.endc
.end
