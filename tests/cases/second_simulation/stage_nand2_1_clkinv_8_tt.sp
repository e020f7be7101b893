* Second simulation of stage 1 of the stage bench at tt_025C_1v80, written out in full
* nand2_1 A drives clkinv_8 A with nothing else on the net, nand2_1 B is held high and clkinv_8 Y
* carries 5 fF (stage 1 and receiver_load_pf of tests/cases/stages/stages.toml). A rises at the
* bench's slew of 0.1 ns from 20 to 80 %, so its ramp runs from 0 to 1.8 V in 0.1 / 0.6 ns.
* The delay runs from A at 0.9 V rising to nand2_1 Y at 0.9 V falling, and the slew of Y from
* 1.44 V to 0.36 V falling. These are the 50 % and 20 to 80 % thresholds of the kit's
* sky130_fd_sc_hd__tt_025C_1v80.lib at 1.8 V, whose slew_derate_from_library is 1.
* A fixed 1 ps step ceiling and reltol 1e-4 are used instead of the benches' own options, so that
* this run does not share the bench's time steps.
.lib "PDK_MODELS" tt
.temp 25
.option noinit klu method=gear reltol=1e-4

* NAND2_1 AND CLKINV_8, MAGIC'S C-ONLY EXTRACTION OF THE KIT'S LAYOUT AT THE FRESH CORNER. The
* transistors and capacitors are those of the corner's netlists in build/tt_025C_1v80, which
* duty-corner age writes from duty-corner extract, in their order. The 0 V source in series with
* each pfet gate is kept as those netlists have it, and at the fresh corner it shifts nothing.
.subckt nand2_1_fresh A B VGND VNB VPB VPWR Y
Vnbti_X0 X0_nbti A DC 0
X0 VPWR X0_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Vnbti_X3 X3_nbti B DC 0
X3 Y X3_nbti VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
C0 A B 0.05096f
C1 A VGND 0.00949f
C2 A VNB 0.10995f
C3 A VPB 0.03788f
C4 A VPWR 0.04807f
C5 A Y 0.08548f
C6 B VGND 0.0544f
C7 B VNB 0.11267f
C8 B VPB 0.03907f
C9 B VPWR 0.05148f
C10 B Y 0.04807f
C11 VGND VNB 0.23154f
C12 VGND VPB 0.0044f
C13 VGND VPWR 0.03219f
C14 VGND Y 0.139f
C15 VGND a_113_47# 0.00201f
C16 VNB VPB 0.33898f
C17 VNB VPWR 0.24021f
C18 VNB Y 0.05566f
C19 VPB VPWR 0.05574f
C20 VPB Y 0.00618f
C21 VPWR Y 0.21151f
C22 VPWR a_113_47# 0
C23 Y a_113_47# 0.00937f
.ends

.subckt clkinv_8_fresh A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Vnbti_X1 X1_nbti A DC 0
X1 VPWR X1_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Vnbti_X4 X4_nbti A DC 0
X4 Y X4_nbti VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Vnbti_X5 X5_nbti A DC 0
X5 VPWR X5_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.135 ps=1.27 w=1 l=0.15
Vnbti_X6 X6_nbti A DC 0
X6 VPWR X6_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Vnbti_X8 X8_nbti A DC 0
X8 Y X8_nbti VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X9 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Vnbti_X10 X10_nbti A DC 0
X10 Y X10_nbti VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.1375 ps=1.275 w=1 l=0.15
Vnbti_X11 X11_nbti A DC 0
X11 VPWR X11_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X12 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Vnbti_X13 X13_nbti A DC 0
X13 VPWR X13_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Vnbti_X14 X14_nbti A DC 0
X14 Y X14_nbti VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X15 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Vnbti_X16 X16_nbti A DC 0
X16 VPWR X16_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Vnbti_X17 X17_nbti A DC 0
X17 Y X17_nbti VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Vnbti_X18 X18_nbti A DC 0
X18 Y X18_nbti VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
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
vhigh high 0 1.8

* A holds low from the DC operating point, then rises from 2 ns over 0.1666667 ns
va a 0 pwl(0 0 2n 0 2.1666667n 1.8)
xdrv a high gnd_rail gnd_rail vdd_rail vdd_rail y nand2_1_fresh
xrcv y gnd_rail gnd_rail vdd_rail vdd_rail yr clkinv_8_fresh
cyr yr 0 5f

.control
tran 0.1p 5n 0 1p
meas tran delay trig v(a) val=0.9 td=1.5n rise=1 targ v(y) val=0.9 td=1.5n fall=1
meas tran slew trig v(y) val=1.44 td=1.5n fall=1 targ v(y) val=0.36 td=1.5n fall=1
print delay
print slew
quit
.endc
.end
