* ump_c2_1 pin energy deck, quiet A edges with B high
*-----------------------------------------------------------------
* c2_pin_energy.sp : supply energy of an A fall and rise, Y high
*-----------------------------------------------------------------
* Paths are from this file's folder. Run it from a folder whose
* .spiceinit sets ngbehavior=hsa, which the kit's models need.
*
* The window is the characteriser's, the edge's ramp and 2 ns plus
* 100 ns/pF of load. After an A edge the cut-off inner node (pu here)
* keeps moving by subthreshold current for tens of ns, so a longer
* window gives a different energy. The rise starts when the fall's
* window ends, so A is low for as long as in the table's own trial.

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/ump_c2_1.spice
.temp 25

* table point and thresholds
.param vdd    = 1.8
.param slew   = 0.1223n
.param load   = 0.0005p
.param lower  = 0.2
.param upper  = 0.8
.param ramp   = {slew / (upper - lower)}
.param window = {ramp + 2n + 100 * load / 1p * 1n}
.param t_fall = 1n
.param t_rise = {t_fall + window}

* supplies, VPB counted with VPWR
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Vpb  VPB  0 {vdd}
Vnb  VNB  0 0

* A and B high set Y high at the operating point
Vb B 0 {vdd}
Va A 0 PULSE({vdd} 0 {t_fall} {ramp} {ramp} {window - ramp} 1)

* cell and the lightest load
Xdut A B VGND VNB VPB VPWR Y ump_c2_1
Cload Y 0 {load}

.tran 1p {t_rise + window + 0.1n} 0 1p

* Y must stay high
.meas tran y_least min v(Y)
.meas tran slew_in trig v(A) val={vdd * upper} fall=1 targ v(A) val={vdd * lower} fall=1

* supply charge over each window
.meas tran q_pwr_fall integ i(Vpwr) from={t_fall} to={t_fall + window}
.meas tran q_pb_fall  integ i(Vpb)  from={t_fall} to={t_fall + window}
.meas tran q_pwr_rise integ i(Vpwr) from={t_rise} to={t_rise + window}
.meas tran q_pb_rise  integ i(Vpb)  from={t_rise} to={t_rise + window}

* Energy drawn from the supplies, as the Liberty counts it. The input
* source's own charge is not the cell's and is left out; the cell's
* leakage (about 5 pW) would take under 1e-4 of either energy, so it
* stays in.
.meas tran e_fall param='-vdd * (q_pwr_fall + q_pb_fall)'
.meas tran e_rise param='-vdd * (q_pwr_rise + q_pb_rise)'

.end
