* ump_c2_1 second deck, A to Y rise
*-----------------------------------------------------------------
* c2_second.sp : A to Y rise of the extracted cell, B high
*-----------------------------------------------------------------
* Paths are from this file's folder. Run it from a folder whose
* .spiceinit sets ngbehavior=hsa, which the kit's models need.

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/ump_c2_1.spice
.temp 25

* table point and thresholds
.param vdd    = 1.8
.param slew   = 0.1223n
.param load   = 0.0233p
.param lower  = 0.2
.param upper  = 0.8
.param derate = 1.0
.param ramp   = {slew * derate / (upper - lower)}

* supplies
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Vpb  VPB  0 {vdd}
Vnb  VNB  0 0

* B rises at 1 ns, A at 4 ns
Vb B 0 PULSE(0 {vdd} 1n {ramp} {ramp} 50n 100n)
Va A 0 PULSE(0 {vdd} 4n {ramp} {ramp} 50n 100n)

* cell and load
Xdut A B VGND VNB VPB VPWR Y ump_c2_1
Cload Y 0 {load}

.tran 1p 8n

* Y must hold low through B and end high
.meas tran y_held  max v(Y) from=1n to=3.9n
.meas tran y_final find v(Y) at=8n

.meas tran delay_rise trig v(A) val={vdd / 2} rise=1 targ v(Y) val={vdd / 2} rise=1
.meas tran slew_rise  trig v(Y) val={vdd * lower} rise=1 targ v(Y) val={vdd * upper} rise=1
.meas tran slew_in    trig v(A) val={vdd * lower} rise=1 targ v(A) val={vdd * upper} rise=1

.end
