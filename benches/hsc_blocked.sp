* ump_hsc_1 through the write-blocked request order, by hand
*-----------------------------------------------------------------
* hsc_blocked.sp : one keeper-blocked order, acknowledges printed
*-----------------------------------------------------------------
* header.spice (models, temperature and .param vdd) and cells.spice
* (ump_hsc_1) are the run's own files, included by these names.
*
* Order 5 of the protocol model. WREQ rises, RREQ rises and fires,
* and RREQ returns and rises again while WREQ is still high from that
* firing, which is the write-blocked case: WACK and RACK both stay
* high. WREQ then falls, rises and fires, falls, and RREQ falls.
* The largest Liberty load is on RACK and 2 fF on WACK, as on the
* bench's instance xdut_r. Each acknowledge is read 1 ns before the
* next edge.

.include header.spice
.include cells.spice

* edges
.param gap  = 10n
.param ramp = 0.1n
.param read = {gap - 1n}

* supplies
Vpwr VPWR 0 {vdd}
Vpb  VPB  0 {vdd}
Vgnd VGND 0 0
Vnb  VNB  0 0

* WREQ rises at 1 and 6 and falls at 5 and 7, RREQ rises at 2 and 4
* and falls at 3 and 8, in gaps
Vw WREQ 0 PWL(0 0 {1 * gap} 0 {1 * gap + ramp} {vdd} {5 * gap} {vdd} {5 * gap + ramp} 0
+                 {6 * gap} 0 {6 * gap + ramp} {vdd} {7 * gap} {vdd} {7 * gap + ramp} 0)
Vr RREQ 0 PWL(0 0 {2 * gap} 0 {2 * gap + ramp} {vdd} {3 * gap} {vdd} {3 * gap + ramp} 0
+                 {4 * gap} 0 {4 * gap + ramp} {vdd} {8 * gap} {vdd} {8 * gap + ramp} 0)

Xhsc WREQ RREQ VGND VNB VPB VPWR WACK RACK ump_hsc_1
Cwack WACK 0 2f
Crack RACK 0 0.1586p

.tran 10p {9 * gap}

* acknowledges after each move
.meas tran wack_1 find v(WACK) at={1 * gap + read}
.meas tran rack_1 find v(RACK) at={1 * gap + read}
.meas tran wack_2 find v(WACK) at={2 * gap + read}
.meas tran rack_2 find v(RACK) at={2 * gap + read}
.meas tran wack_3 find v(WACK) at={3 * gap + read}
.meas tran rack_3 find v(RACK) at={3 * gap + read}
.meas tran wack_4 find v(WACK) at={4 * gap + read}
.meas tran rack_4 find v(RACK) at={4 * gap + read}
.meas tran wack_5 find v(WACK) at={5 * gap + read}
.meas tran rack_5 find v(RACK) at={5 * gap + read}
.meas tran wack_6 find v(WACK) at={6 * gap + read}
.meas tran rack_6 find v(RACK) at={6 * gap + read}
.meas tran wack_7 find v(WACK) at={7 * gap + read}
.meas tran rack_7 find v(RACK) at={7 * gap + read}
.meas tran wack_8 find v(WACK) at={8 * gap + read}
.meas tran rack_8 find v(RACK) at={8 * gap + read}

.end
