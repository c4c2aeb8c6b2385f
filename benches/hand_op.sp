* kit device operating points for the hand estimate
*-----------------------------------------------------------------
* hand_op.sp : drive currents and capacitances of the kit fets
*-----------------------------------------------------------------
* Sizes and drain areas are those of the extracted ump_c2_1: the
* single devices of its output inverter and the two-high stacks that
* drive yb (X3 over X11, X4 over X5). Run from a folder whose
* .spiceinit sets ngbehavior=hsa.

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 25

.param vdd   = 1.8
.param share = 1

* nfet, Vgs = share * vdd, Vds = vdd
Vdn dn 0 {vdd}
Vgn gn 0 {share * vdd}
Xn  dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 pd=1.78 as=0.087 ps=0.89

* pfet, Vgs = -share * vdd, Vds = -vdd
Vsp sp 0 {vdd}
Vdp dp 0 0
Vgp gp 0 {vdd - share * vdd}
Xp  dp gp sp sp sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 pd=1.86 as=0.0928 ps=0.93

* nfet stack, input device on the output side, lower device fully on
Vdn2  dn2 0 {vdd}
Vgn2  gn2 0 {share * vdd}
Vhn2  hn2 0 {vdd}
Xn2   dn2 gn2 mn2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 pd=0.89 as=0.174 ps=1.78
Xn2l  0 hn2 mn2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 pd=0.89 as=0.087 ps=0.89

* pfet stack, input device on the output side, upper device fully on
Vsp2  sp2 0 {vdd}
Vgp2  gp2 0 {vdd - share * vdd}
Vhp2  hp2 0 0
Xp2   0 gp2 mp2 sp2 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0928 pd=0.93 as=0.1856 ps=1.86
Xp2u  sp2 hp2 mp2 sp2 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0928 pd=0.93 as=0.0928 ps=0.93

.control
* full drive, with the capacitances
op
let id_n_100  = @m.xn.msky130_fd_pr__nfet_01v8[id]
let id_p_100  = @m.xp.msky130_fd_pr__pfet_01v8_hvt[id]
let id2_n_100 = @m.xn2.msky130_fd_pr__nfet_01v8[id]
let id2_p_100 = @m.xp2.msky130_fd_pr__pfet_01v8_hvt[id]
let qg_n      = @m.xn.msky130_fd_pr__nfet_01v8[qg]
let qg_p      = @m.xp.msky130_fd_pr__pfet_01v8_hvt[qg]
let vgs_n     = @m.xn.msky130_fd_pr__nfet_01v8[vgs]
let vgs_p     = @m.xp.msky130_fd_pr__pfet_01v8_hvt[vgs]
let cj_n      = @m.xn.msky130_fd_pr__nfet_01v8[capbd]
let cj_p      = @m.xp.msky130_fd_pr__pfet_01v8_hvt[capbd]
print id_n_100 id_p_100 id2_n_100 id2_p_100 qg_n qg_p vgs_n vgs_p cj_n cj_p

* three quarters and half drive, for the power-law fit
alterparam share = 0.75
reset
op
let id_n_75   = @m.xn.msky130_fd_pr__nfet_01v8[id]
let id_p_75   = @m.xp.msky130_fd_pr__pfet_01v8_hvt[id]
let id2_n_75  = @m.xn2.msky130_fd_pr__nfet_01v8[id]
let id2_p_75  = @m.xp2.msky130_fd_pr__pfet_01v8_hvt[id]
print id_n_75 id_p_75 id2_n_75 id2_p_75

alterparam share = 0.5
reset
op
let id_n_50   = @m.xn.msky130_fd_pr__nfet_01v8[id]
let id_p_50   = @m.xp.msky130_fd_pr__pfet_01v8_hvt[id]
let id2_n_50  = @m.xn2.msky130_fd_pr__nfet_01v8[id]
let id2_p_50  = @m.xp2.msky130_fd_pr__pfet_01v8_hvt[id]
print id_n_50 id_p_50 id2_n_50 id2_p_50
.endc

.end
