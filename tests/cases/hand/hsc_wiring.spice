* hand-written case for the node sums of benches/hsc_energy.py
*-----------------------------------------------------------------
* hsc_wiring.spice : three devices off the operating-point widths,
* one wiring capacitor on each node of the handshake
*-----------------------------------------------------------------

.subckt ump_hsc_1 WREQ RREQ VGND VNB VPB VPWR WACK RACK
X0 WACK Wb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.65 l=0.15
X1 WACK Wb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1856 pd=1.86 as=0.0928 ps=0.93 w=1.0 l=0.15
X2 Wbb WACK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.087 ps=0.89 w=0.6 l=0.15
Cw0 Fb VGND 0.1f
Cw1 F VGND 0.2f
Cw2 Wb VGND 0.3f
Cw3 WACK VGND 0.4f
Cw4 Wbb VGND 0.5f
Cw5 Rb VGND 0.6f
Cw6 R VGND 0.7f
Cw7 RACK VGND 0.8f
.ends ump_hsc_1
