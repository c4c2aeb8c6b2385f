* hand-written case for the node sums of benches/mutex_hand.py
*-----------------------------------------------------------------
* mutex_wiring.spice : latch and filters of ump_mutex_1, wiring
* capacitors on both latch nodes
*-----------------------------------------------------------------

.subckt ump_mutex_1 R1 R2 VGND VNB VPB VPWR G1 G2
X0 L1 L2 s1 VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.0943 ps=0.94 w=0.65 l=0.15
X1 s1 R1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0943 pd=0.94 as=0.1885 ps=1.88 w=0.65 l=0.15
X2 L1 L2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X3 VPWR R1 L1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X4 F1 L1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 F1 L1 L2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
X6 L2 L1 s2 VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.0943 ps=0.94 w=0.65 l=0.15
X7 s2 R2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0943 pd=0.94 as=0.1885 ps=1.88 w=0.65 l=0.15
X8 L2 L1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X9 VPWR R2 L2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X10 F2 L2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X11 F2 L2 L1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.15
C0 L1 VGND 0.4f
C1 L1 L2 0.1f
C2 L2 VGND 0.3f
.ends ump_mutex_1
