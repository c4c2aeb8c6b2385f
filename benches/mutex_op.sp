* ump_mutex_1 latch at its metastable point
*-----------------------------------------------------------------
* mutex_op.sp : metastable voltage and latch transconductances
*-----------------------------------------------------------------
* One NAND half of the latch, sized as in ump_mutex_1 (MN0 over MN1,
* MP0 beside MP1), with its request high and its output tied to the
* input that the other half drives, so that it sits where both halves
* balance. Run from a folder whose .spiceinit sets ngbehavior=hsa.

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 25

.param vdd = 1.8

Vpwr vpwr 0 {vdd}
Vreq req  0 {vdd}

* L = !(R & L)
Xmn0 lat   lat  stack 0    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xmn1 stack req  0     0    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xmp0 lat   lat  vpwr  vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
Xmp1 vpwr  req  lat   vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

.control
op
let vm   = v(lat)
let gm_n = @m.xmn0.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xmp0.msky130_fd_pr__pfet_01v8_hvt[gm]
print vm gm_n gm_p
.endc

.end
