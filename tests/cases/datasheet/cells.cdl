* ---------------------------------------------------------------
* cells.cdl : ump_c2_1 of mixed sizes after another cell
* ---------------------------------------------------------------
.SUBCKT ump_other_1 A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
.ENDS

.SUBCKT ump_c2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 yb A nu VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 yb B nu VNB sky130_fd_pr__nfet_01v8
+ w=0.6 l=0.18
XMN2 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.605 l=0.15
XMP0 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
