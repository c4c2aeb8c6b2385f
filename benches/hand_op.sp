* kit device operating points for the hand estimate
*-----------------------------------------------------------------
* hand_op.sp : saturation current and capacitances of the kit fets
*-----------------------------------------------------------------
* Sizes and drain areas are those of the output inverter of the
* extracted ump_c2_1. Run from a folder whose .spiceinit sets
* ngbehavior=hsa.

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 25

.param vdd = 1.8

* nfet, Vgs = Vds = vdd
Vdn dn 0 {vdd}
Vgn gn 0 {vdd}
Xn  dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 pd=1.78 as=0.087 ps=0.89

* pfet, Vgs = Vds = -vdd
Vsp sp 0 {vdd}
Vdp dp 0 0
Vgp gp 0 0
Xp  dp gp sp sp sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 pd=1.86 as=0.0928 ps=0.93

.control
op
let id_n   = @m.xn.msky130_fd_pr__nfet_01v8[id]
let id_p   = @m.xp.msky130_fd_pr__pfet_01v8_hvt[id]
let qg_n   = @m.xn.msky130_fd_pr__nfet_01v8[qg]
let qg_p   = @m.xp.msky130_fd_pr__pfet_01v8_hvt[qg]
let vgs_n  = @m.xn.msky130_fd_pr__nfet_01v8[vgs]
let vgs_p  = @m.xp.msky130_fd_pr__pfet_01v8_hvt[vgs]
let cj_n   = @m.xn.msky130_fd_pr__nfet_01v8[capbd]
let cj_p   = @m.xp.msky130_fd_pr__pfet_01v8_hvt[capbd]
let isup_n = 0 - i(Vdn)
let isup_p = 0 - i(Vsp)
print id_n id_p qg_n qg_p vgs_n vgs_p cj_n cj_p isup_n isup_p
.endc

.end
