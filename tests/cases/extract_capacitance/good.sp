* A hand-written inverter with every capacitor on Y of a different value
.subckt inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y A 0.11317f
C1 VPWR Y 0.081684f
C2 A VPWR 0.045f
C3 VGND Y 0
C4 VPB VNB 0.7f
C5 VNB Y 1.5e-16
.ends
