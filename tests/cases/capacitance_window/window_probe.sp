* A made-up one-input cell whose input draws a known current: 2 fF to ground and a current
* source that pulls a triangle of 1 uA peak from 0.1 to 0.5 ns and one of 3 uA peak from
* 0.9 to 1.3 ns out of A. The output follows A inverted and draws nothing from it: 1.8 V less
* 1.5 times A, so that it crosses half of 1.8 V where A is at 0.6 V, on either edge.
.subckt window_probe A VGND VNB VPB VPWR Y
Cin A VGND 2f
Idraw A VGND pwl(0 0 0.1n 0 0.3n 1u 0.5n 0 0.9n 0 1.1n 3u 1.3n 0)
Bout Y VGND V = 1.8 - 1.5 * V(A)
.ends
