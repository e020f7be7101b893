* Second simulation of a221oi_1 at nbti_10y_sine25C125C_p50, written out in full
* Rise delay of Y from A1 falling at slew 0.122474 ns and load 0.00524126 pF, over the three side
* states that let A1 through (A2=1, C1=0, B1 B2 not both 1); and the greatest charge that A1 draws
* over the same three states from the start of a ramp whose 20 to 80 % time is 0.1 ns, with 5 fF
* on Y, until Y crosses 0.9 V, over the voltage that A1 has swept by then, the output definition
* of the inputs' capacitance at the slew and load that decks/capacitance.toml gives. Fixed 1 ps
* step ceiling.
* Each pfet's shift is worked out here from the calibrated curve in its t^1/6 stage,
* 22.56 mV * (PD * 2.46364e9 s / 1000 s)^(1/6), with the mission's equivalent time at 25 C and
* the paper's PD at P = 0.5 on every pin: 0.5 for A1 and A2, 0.25 for B1 and B2, 0.125 for C1.
.lib "PDK_MODELS" tt
.temp 25
.option noinit klu method=gear reltol=1e-4

* A221OI_1, MAGIC'S C-ONLY EXTRACTION OF THE KIT'S LAYOUT, WITH ITS TEN-YEAR SHIFT IN SERIES WITH
* EACH PFET GATE. The transistors and capacitors are those that duty-corner extract writes for
* this cell (magic 8.3.629, ext2spice cthresh 0). Magic numbers the devices afresh, so each pfet's
* shift follows its gate net and its place in the stack, not its name.
.subckt a221oi_1_aged A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 a_465_47# A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.09912 pd=0.955 as=0.169 ps=1.82 w=0.65 l=0.15
VshiftX1 gX1 B1 DC 0.2080936
X1 a_109_297# gX1 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
VshiftX2 gX2 B2 DC 0.2080936
X2 a_193_297# gX2 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X3 a_204_47# B2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06988 pd=0.865 as=0.10563 ps=0.975 w=0.65 l=0.15
X4 VGND A2 a_465_47# VNB sky130_fd_pr__nfet_01v8 ad=0.19825 pd=1.91 as=0.09912 ps=0.955 w=0.65 l=0.15
VshiftX5 gX5 A1 DC 0.2335771
X5 a_193_297# gX5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1525 pd=1.305 as=0.26 ps=2.52 w=1 l=0.15
X6 Y B1 a_204_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.06988 ps=0.865 w=0.65 l=0.15
VshiftX7 gX7 A2 DC 0.2335771
X7 VPWR gX7 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.305 pd=2.61 as=0.1525 ps=1.305 w=1 l=0.15
VshiftX8 gX8 C1 DC 0.1853903
X8 a_109_297# gX8 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X9 VGND C1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.10563 pd=0.975 as=0.169 ps=1.82 w=0.65 l=0.15
C0 VPB a_193_297# 0.00936f
C1 VPWR B2 0.00878f
C2 C1 Y 0.08242f
C3 VGND a_193_297# 0.00415f
C4 Y VPB 0.03004f
C5 B1 A1 0.06432f
C6 VGND a_465_47# 0.00236f
C7 VGND Y 0.37229f
C8 Y a_193_297# 0.14141f
C9 C1 B2 0.07306f
C10 VPWR a_204_47# 0
C11 VPB B2 0.02555f
C12 Y a_465_47# 0.01161f
C13 VGND B2 0.01758f
C14 B2 a_193_297# 0.00304f
C15 Y B2 0.09754f
C16 VPWR a_109_297# 0.14881f
C17 B1 A2 0
C18 VGND a_204_47# 0.00173f
C19 VPWR B1 0.00982f
C20 C1 a_109_297# 0.00739f
C21 Y a_204_47# 0.00786f
C22 VPB a_109_297# 0.00669f
C23 VGND a_109_297# 0.00281f
C24 a_193_297# a_109_297# 0.08826f
C25 C1 B1 0
C26 VPB B1 0.03227f
C27 A2 A1 0.07709f
C28 Y a_109_297# 0.09416f
C29 VGND B1 0.01333f
C30 VPWR A1 0.01682f
C31 B1 a_193_297# 0.0087f
C32 Y B1 0.11317f
C33 B2 a_109_297# 0.01301f
C34 VPB A1 0.03514f
C35 B2 B1 0.07884f
C36 VGND A1 0.01304f
C37 A1 a_193_297# 0.01239f
C38 VPWR A2 0.02105f
C39 a_465_47# A1 0
C40 Y A1 0.09457f
C41 C1 A2 0
C42 VPB A2 0.03069f
C43 VPWR C1 0.01418f
C44 B1 a_109_297# 0.0072f
C45 VPWR VPB 0.08288f
C46 VGND A2 0.016f
C47 A2 a_193_297# 0.00643f
C48 VGND VPWR 0.06277f
C49 VPWR a_193_297# 0.1672f
C50 a_465_47# A2 0
C51 Y A2 0.10386f
C52 VPWR a_465_47# 0
C53 VPWR Y 0.08168f
C54 C1 VPB 0.0384f
C55 VGND C1 0.01986f
C56 B2 A2 0
C57 VGND VPB 0.00768f
C58 A1 a_109_297# 0
C59 VGND VNB 0.40081f
C60 VPWR VNB 0.3396f
C61 Y VNB 0.13845f
C62 A2 VNB 0.08439f
C63 A1 VNB 0.07415f
C64 B1 VNB 0.07419f
C65 B2 VNB 0.05515f
C66 C1 VNB 0.10889f
C67 VPB VNB 0.69336f
C68 a_193_297# VNB 0.00188f
C69 a_109_297# VNB 0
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
* point, then the measured edge at 2 ns over 166.667 ps (20 to 80 % in 0.1 ns), through a 0 V
* ammeter per copy; the window runs from 2 ns until the copy's Y crosses 0.9 V
vcr cr_src 0 pwl(0 0 2n 0 2.1666667n 1.8)
vamr00 cr_src cr00 0
vamr01 cr_src cr01 0
vamr10 cr_src cr10 0
xcr00 cr00 high low low low gnd_rail gnd_rail vdd_rail vdd_rail ycr00 a221oi_1_aged
xcr01 cr01 high low high low gnd_rail gnd_rail vdd_rail vdd_rail ycr01 a221oi_1_aged
xcr10 cr10 high high low low gnd_rail gnd_rail vdd_rail vdd_rail ycr10 a221oi_1_aged
ccr00 ycr00 0 5f
ccr01 ycr01 0 5f
ccr10 ycr10 0 5f
vcf cf_src 0 pwl(0 1.8 2n 1.8 2.1666667n 0)
vamf00 cf_src cf00 0
vamf01 cf_src cf01 0
vamf10 cf_src cf10 0
xcf00 cf00 high low low low gnd_rail gnd_rail vdd_rail vdd_rail ycf00 a221oi_1_aged
xcf01 cf01 high low high low gnd_rail gnd_rail vdd_rail vdd_rail ycf01 a221oi_1_aged
xcf10 cf10 high high low low gnd_rail gnd_rail vdd_rail vdd_rail ycf10 a221oi_1_aged
ccf00 ycf00 0 5f
ccf01 ycf01 0 5f
ccf10 ycf10 0 5f

.control
tran 0.1p 8n 0 1p
meas tran d00 trig v(a1) val=0.9 td=1.5n fall=1 targ v(y00) val=0.9 td=1.5n rise=1
meas tran d01 trig v(a1) val=0.9 td=1.5n fall=1 targ v(y01) val=0.9 td=1.5n rise=1
meas tran d10 trig v(a1) val=0.9 td=1.5n fall=1 targ v(y10) val=0.9 td=1.5n rise=1
let rise_delay = max(max(d00, d01), d10)
meas tran tr00 when v(ycr00)=0.9 td=2n fall=1
meas tran qr00 integ i(vamr00) from=2n to=$&tr00
meas tran er00 find v(cr00) at=$&tr00
let cr00 = qr00 / er00
meas tran tr01 when v(ycr01)=0.9 td=2n fall=1
meas tran qr01 integ i(vamr01) from=2n to=$&tr01
meas tran er01 find v(cr01) at=$&tr01
let cr01 = qr01 / er01
meas tran tr10 when v(ycr10)=0.9 td=2n fall=1
meas tran qr10 integ i(vamr10) from=2n to=$&tr10
meas tran er10 find v(cr10) at=$&tr10
let cr10 = qr10 / er10
meas tran tf00 when v(ycf00)=0.9 td=2n rise=1
meas tran qf00 integ i(vamf00) from=2n to=$&tf00
meas tran ef00 find v(cf00) at=$&tf00
let cf00 = -qf00 / (1.8 - ef00)
meas tran tf01 when v(ycf01)=0.9 td=2n rise=1
meas tran qf01 integ i(vamf01) from=2n to=$&tf01
meas tran ef01 find v(cf01) at=$&tf01
let cf01 = -qf01 / (1.8 - ef01)
meas tran tf10 when v(ycf10)=0.9 td=2n rise=1
meas tran qf10 integ i(vamf10) from=2n to=$&tf10
meas tran ef10 find v(cf10) at=$&tf10
let cf10 = -qf10 / (1.8 - ef10)
let rise_capacitance = max(max(cr00, cr01), cr10)
let fall_capacitance = max(max(cf00, cf01), cf10)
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
