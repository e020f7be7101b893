* AOI21, Y = !(a | (b & c)), with the pull-up order of structure (a) in "Mitigating the Impact of
* NBTI and PBTI Degradation", Results and Analysis: b and c in parallel at VPWR, a below them.
.subckt aoi_structure_a a b c VGND VNB VPB VPWR Y
Xpb n1 b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Xpc n1 c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Xpa Y a n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Xna Y a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xnb Y b n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xnc n2 c VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
