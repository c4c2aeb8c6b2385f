* small controller bench
*-----------------------------------------------------------------
* hsc_bench.sp : the point and kit cells of a controller comparison
*-----------------------------------------------------------------

.param slew = 0.1223n
.param load = 10f

Xhsc WREQ RREQ VGND VNB VPB VPWR WACK RACK ump_hsc_1
Xkit_p WACK_KIT WREQ VGND VNB VPB VPWR P_KIT sky130_fd_sc_hd__and2b_1
Xkit_q R_KIT RREQ VGND VNB VPB VPWR Q_KIT sky130_fd_sc_hd__and2b_1
Xkit_f P_KIT Q_KIT F_KIT VGND VNB VPB VPWR F_KIT sky130_fd_sc_hd__maj3_1
Xkit_w WACK_KIT F_KIT WREQ VGND VNB VPB VPWR WACK_KIT sky130_fd_sc_hd__o21a_1
Xkit_r R_KIT F_KIT RREQ VGND VNB VPB VPWR R_KIT sky130_fd_sc_hd__o21a_1
Xkit_i R_KIT VGND VNB VPB VPWR RACK_KIT sky130_fd_sc_hd__inv_1
.end
