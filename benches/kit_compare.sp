* ump_c2_1 against the kit's maj3_1 with feedback
*-----------------------------------------------------------------
* kit_compare.sp : C-element delay and energy against a kit build
*-----------------------------------------------------------------
* signoff supplies the models, the corner's {vdd} and both cells,
* ump_c2_1 and maj3_1 as their extracted layouts.

* point and thresholds
.param slew  = 0.1223n
.param load  = 13f
.param lower = 0.2
.param upper = 0.8
.param ramp  = {slew / (upper - lower)}

* B enables, then A switches Y; each edge has a 4 ns window and
* a quiet window of the same length in the state after it
.param b_up   = 1n
.param a_up   = 4n
.param b_down = 14n
.param a_down = 17n
.param window = 4n
.param quiet  = 5n

* inputs
Va A 0 PWL(0 0 {a_up} 0 {a_up + ramp} {vdd} {a_down} {vdd} {a_down + ramp} 0)
Vb B 0 PWL(0 0 {b_up} 0 {b_up + ramp} {vdd} {b_down} {vdd} {b_down + ramp} 0)
Vgnd VGND 0 0
Vnb  VNB  0 0

* ump_c2_1
Vpwr_c2 VPWR_C2 0 {vdd}
Vpb_c2  VPB_C2  0 {vdd}
Xc2 A B VGND VNB VPB_C2 VPWR_C2 Y_C2 ump_c2_1
Cc2 Y_C2 0 {load}

* maj3_1, X back to C
Vpwr_kit VPWR_KIT 0 {vdd}
Vpb_kit  VPB_KIT  0 {vdd}
Xkit A B X_KIT VGND VNB VPB_KIT VPWR_KIT X_KIT sky130_fd_sc_hd__maj3_1
Ckit X_KIT 0 {load}

.tran 1p 27n

* holds while B moves alone
.meas tran c2_held_low   max v(Y_C2)  from={b_up}   to={a_up}
.meas tran c2_held_high  min v(Y_C2)  from={b_down} to={a_down}
.meas tran kit_held_low  max v(X_KIT) from={b_up}   to={a_up}
.meas tran kit_held_high min v(X_KIT) from={b_down} to={a_down}

* delays and output slews
.meas tran c2_delay_rise  trig v(A) val={vdd / 2} rise=1 targ v(Y_C2)  val={vdd / 2} rise=1
.meas tran c2_delay_fall  trig v(A) val={vdd / 2} fall=1 targ v(Y_C2)  val={vdd / 2} fall=1
.meas tran kit_delay_rise trig v(A) val={vdd / 2} rise=1 targ v(X_KIT) val={vdd / 2} rise=1
.meas tran kit_delay_fall trig v(A) val={vdd / 2} fall=1 targ v(X_KIT) val={vdd / 2} fall=1

* supply charge of each edge window and of its quiet twin
.meas tran c2_q_rise        integ par('-i(Vpwr_c2) - i(Vpb_c2)')   from={a_up}            to={a_up + window}
.meas tran c2_q_rise_quiet  integ par('-i(Vpwr_c2) - i(Vpb_c2)')   from={a_up + quiet}    to={a_up + quiet + window}
.meas tran c2_q_fall        integ par('-i(Vpwr_c2) - i(Vpb_c2)')   from={a_down}          to={a_down + window}
.meas tran c2_q_fall_quiet  integ par('-i(Vpwr_c2) - i(Vpb_c2)')   from={a_down + quiet}  to={a_down + quiet + window}
.meas tran kit_q_rise       integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={a_up}            to={a_up + window}
.meas tran kit_q_rise_quiet integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={a_up + quiet}    to={a_up + quiet + window}
.meas tran kit_q_fall       integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={a_down}          to={a_down + window}
.meas tran kit_q_fall_quiet integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={a_down + quiet}  to={a_down + quiet + window}

* figures, per transition: a rise and a fall less their quiet twins, halved
.meas tran c2_rise_ps     param='c2_delay_rise * 1e12'
.meas tran c2_fall_ps     param='c2_delay_fall * 1e12'
.meas tran kit_rise_ps    param='kit_delay_rise * 1e12'
.meas tran kit_fall_ps    param='kit_delay_fall * 1e12'
.meas tran c2_energy_fj   param='vdd * (c2_q_rise - c2_q_rise_quiet + c2_q_fall - c2_q_fall_quiet) / 2 * 1e15'
.meas tran kit_energy_fj  param='vdd * (kit_q_rise - kit_q_rise_quiet + kit_q_fall - kit_q_fall_quiet) / 2 * 1e15'
.meas tran c2_hold_low_pct   param='c2_held_low / vdd * 100'
.meas tran c2_hold_high_pct  param='(vdd - c2_held_high) / vdd * 100'
.meas tran kit_hold_low_pct  param='kit_held_low / vdd * 100'
.meas tran kit_hold_high_pct param='(vdd - kit_held_high) / vdd * 100'

.end
