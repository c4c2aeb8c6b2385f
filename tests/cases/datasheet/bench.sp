* small kit bench
*-----------------------------------------------------------------
* bench.sp : the point of a kit comparison, for the datasheet
*-----------------------------------------------------------------

.param lower = 0.2 upper = 0.8
.param slew  = 0.0531n  $ input slew
.param ramp  = {slew / (upper - lower)}
.param load
+ = 3.4fF

Va A 0 PWL(0 0 1n 0 {1n + ramp} 1.8)
Xkit A B X_KIT VGND VNB VPB VPWR X_KIT sky130_fd_sc_hd__maj3_1
Ckit X_KIT 0 {load}
.end
