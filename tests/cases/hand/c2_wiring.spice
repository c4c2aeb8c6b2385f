* hand-written case for the node sums of benches/hand.py
*-----------------------------------------------------------------
* c2_wiring.spice : three devices, three wiring capacitors
*-----------------------------------------------------------------

.subckt ump_c2_1 A B VGND VNB VPB VPWR Y
X0 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1856 pd=1.86 as=0.0928 ps=0.93 w=0.64 l=0.15
X1 Y yb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.15
X2 yb A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.087 ps=0.89 w=0.6 l=0.15
Cw0 yb Y 1e-16
Cw1 yb VGND 2e-16
Cw2 Y VPWR 0.5f
.ends ump_c2_1
