* Second simulation of clkinv_8 at nbti_10y_sine25C125C_p50, written out in full
* The charge that A draws from the start of a rising and of a falling ramp whose 20 to 80 % time
* is 0.1 ns, with 5 fF on Y, until Y crosses 0.9 V, over the voltage that A has swept by then.
* That is the output definition of the inputs' capacitance at the slew and load that
* decks/capacitance.toml gives. Fixed 1 ps step ceiling.
* Every pfet gate is A, so every pfet takes the shift of a pin that is high half the time, PD 0.5
* at P = 0.5, from the calibrated curve in its t^1/6 stage with the mission's equivalent time at
* 25 C: 22.56 mV * (0.5 * 2.46364e9 s / 1000 s)^(1/6) = 22.56 mV * 10.35360 = 233.5771 mV, the
* same as a221oi_1's A1 pfet.
.lib "PDK_MODELS" tt
.temp 25
.option noinit klu method=gear reltol=1e-4

* CLKINV_8, MAGIC'S C-ONLY EXTRACTION OF THE KIT'S LAYOUT, WITH ITS TEN-YEAR SHIFT IN SERIES WITH
* EACH PFET GATE. The transistors and capacitors are those that duty-corner extract writes for
* this cell (magic 8.3.629, ext2spice cthresh 0), in its order. Each source has its positive node
* on the device side, as in the aged netlists that duty-corner age writes.
.subckt clkinv_8_aged A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
VshiftX1 gX1 A DC 0.2335771
X1 VPWR gX1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
VshiftX4 gX4 A DC 0.2335771
X4 Y gX4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
VshiftX5 gX5 A DC 0.2335771
X5 VPWR gX5 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.135 ps=1.27 w=1 l=0.15
VshiftX6 gX6 A DC 0.2335771
X6 VPWR gX6 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
VshiftX8 gX8 A DC 0.2335771
X8 Y gX8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X9 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
VshiftX10 gX10 A DC 0.2335771
X10 Y gX10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.1375 ps=1.275 w=1 l=0.15
VshiftX11 gX11 A DC 0.2335771
X11 VPWR gX11 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X12 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
VshiftX13 gX13 A DC 0.2335771
X13 VPWR gX13 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
VshiftX14 gX14 A DC 0.2335771
X14 Y gX14 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X15 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
VshiftX16 gX16 A DC 0.2335771
X16 VPWR gX16 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
VshiftX17 gX17 A DC 0.2335771
X17 Y gX17 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
VshiftX18 gX18 A DC 0.2335771
X18 Y gX18 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X19 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 A VGND 0.18315f
C1 A VNB 0.82072f
C2 A VPB 0.37183f
C3 A VPWR 0.27908f
C4 A Y 1.25589f
C5 VGND VNB 0.71063f
C6 VGND VPB 0.01445f
C7 VGND VPWR 0.124f
C8 VGND Y 0.56763f
C9 VNB VPB 1.22494f
C10 VNB VPWR 0.5734f
C11 VNB Y 0.14322f
C12 VPB VPWR 0.15921f
C13 VPB Y 0.02868f
C14 VPWR Y 1.08213f
.ends

vgnd gnd_rail 0 0
vdd vdd_rail 0 1.8

* Capacitance of A on each edge: the starting level from the DC operating point, then the
* measured edge at 2 ns over 166.667 ps (20 to 80 % in 0.1 ns), through a 0 V ammeter per copy.
* The window runs from 2 ns until the copy's Y crosses 0.9 V.
* clkinv_8 has no side inputs, so each edge has one copy.
vcr cr_src 0 pwl(0 0 2n 0 2.1666667n 1.8)
vamr cr_src cr 0
xcr cr gnd_rail gnd_rail vdd_rail vdd_rail ycr clkinv_8_aged
ccr ycr 0 5f
vcf cf_src 0 pwl(0 1.8 2n 1.8 2.1666667n 0)
vamf cf_src cf 0
xcf cf gnd_rail gnd_rail vdd_rail vdd_rail ycf clkinv_8_aged
ccf ycf 0 5f

.control
tran 0.1p 8n 0 1p
meas tran tr when v(ycr)=0.9 td=2n fall=1
meas tran tf when v(ycf)=0.9 td=2n rise=1
meas tran qr integ i(vamr) from=2n to=$&tr
meas tran qf integ i(vamf) from=2n to=$&tf
meas tran er find v(cr) at=$&tr
meas tran ef find v(cf) at=$&tf
let rise_capacitance = qr / er
let fall_capacitance = -qf / (1.8 - ef)
print tr
print tf
print qr
print qf
print er
print ef
print rise_capacitance
print fall_capacitance
quit
.endc
.end
