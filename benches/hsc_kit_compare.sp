* ump_hsc_1 against the same three-node controller built from kit cells
*-----------------------------------------------------------------
* hsc_kit_compare.sp : handshake controller against a kit build
*-----------------------------------------------------------------
* signoff supplies the models, the corner's {vdd}, ump_hsc_1 as its
* extracted layout and the kit cells.
*
* The kit build follows F' = maj(P, Q, F) with P = WREQ & !W and
* Q = RREQ & !R, W' = WREQ & (W | F), R' = RREQ & (R | F), WACK = W
* and RACK = !R. P and Q are and2b_1, F is maj3_1 with X back to C,
* W and R are o21a_1 with X back to A1, and RACK is inv_1 of R.
* nor2b_1 gives P and Q in one site less each, but fires later than
* and2b_1, so and2b_1 is kept.

* point and thresholds
.param slew  = 0.1223n
.param load  = 10f
.param lower = 0.2
.param upper = 0.8
.param ramp  = {slew / (upper - lower)}

* Handshake 1 fires on WREQ with RREQ already high, and WREQ returns
* first. Handshake 2 fires on RREQ with WREQ already high, and RREQ
* returns first. Edges are 10 ns apart, each with a 4 ns window and
* a quiet window of the same length in the state after it.
.param rreq_up_1   = 1n
.param wreq_up_1   = 11n
.param wreq_down_1 = 21n
.param rreq_down_1 = 31n
.param wreq_up_2   = 41n
.param rreq_up_2   = 51n
.param rreq_down_2 = 61n
.param wreq_down_2 = 71n
.param stop        = 81n
.param window      = 4n
.param quiet       = 5n

* requests, the same for both controllers
Vwreq WREQ 0 PWL(0 0 {wreq_up_1} 0 {wreq_up_1 + ramp} {vdd} {wreq_down_1} {vdd} {wreq_down_1 + ramp} 0
+                {wreq_up_2} 0 {wreq_up_2 + ramp} {vdd} {wreq_down_2} {vdd} {wreq_down_2 + ramp} 0)
Vrreq RREQ 0 PWL(0 0 {rreq_up_1} 0 {rreq_up_1 + ramp} {vdd} {rreq_down_1} {vdd} {rreq_down_1 + ramp} 0
+                {rreq_up_2} 0 {rreq_up_2 + ramp} {vdd} {rreq_down_2} {vdd} {rreq_down_2 + ramp} 0)
Vgnd VGND 0 0
Vnb  VNB  0 0

* ump_hsc_1
Vpwr_hsc VPWR_HSC 0 {vdd}
Vpb_hsc  VPB_HSC  0 {vdd}
Xhsc WREQ RREQ VGND VNB VPB_HSC VPWR_HSC WACK_HSC RACK_HSC ump_hsc_1
Cwack_hsc WACK_HSC 0 {load}
Crack_hsc RACK_HSC 0 {load}

* kit build, W is WACK
Vpwr_kit VPWR_KIT 0 {vdd}
Vpb_kit  VPB_KIT  0 {vdd}
Xkit_p WACK_KIT WREQ VGND VNB VPB_KIT VPWR_KIT P_KIT sky130_fd_sc_hd__and2b_1
Xkit_q R_KIT RREQ VGND VNB VPB_KIT VPWR_KIT Q_KIT sky130_fd_sc_hd__and2b_1
Xkit_f P_KIT Q_KIT F_KIT VGND VNB VPB_KIT VPWR_KIT F_KIT sky130_fd_sc_hd__maj3_1
Xkit_w WACK_KIT F_KIT WREQ VGND VNB VPB_KIT VPWR_KIT WACK_KIT sky130_fd_sc_hd__o21a_1
Xkit_r R_KIT F_KIT RREQ VGND VNB VPB_KIT VPWR_KIT R_KIT sky130_fd_sc_hd__o21a_1
Xkit_i R_KIT VGND VNB VPB_KIT VPWR_KIT RACK_KIT sky130_fd_sc_hd__inv_1
Cwack_kit WACK_KIT 0 {load}
Crack_kit RACK_KIT 0 {load}

.tran 1p {stop}

* firings, each acknowledge from the last request
.meas tran hsc_fire_w      trig v(WREQ) val={vdd / 2} td={wreq_up_1} rise=1 targ v(WACK_HSC) val={vdd / 2} td={wreq_up_1} rise=1
.meas tran hsc_fire_w_rack trig v(WREQ) val={vdd / 2} td={wreq_up_1} rise=1 targ v(RACK_HSC) val={vdd / 2} td={wreq_up_1} fall=1
.meas tran hsc_fire_r      trig v(RREQ) val={vdd / 2} td={rreq_up_2} rise=1 targ v(RACK_HSC) val={vdd / 2} td={rreq_up_2} fall=1
.meas tran hsc_fire_r_wack trig v(RREQ) val={vdd / 2} td={rreq_up_2} rise=1 targ v(WACK_HSC) val={vdd / 2} td={rreq_up_2} rise=1
.meas tran kit_fire_w      trig v(WREQ) val={vdd / 2} td={wreq_up_1} rise=1 targ v(WACK_KIT) val={vdd / 2} td={wreq_up_1} rise=1
.meas tran kit_fire_w_rack trig v(WREQ) val={vdd / 2} td={wreq_up_1} rise=1 targ v(RACK_KIT) val={vdd / 2} td={wreq_up_1} fall=1
.meas tran kit_fire_r      trig v(RREQ) val={vdd / 2} td={rreq_up_2} rise=1 targ v(RACK_KIT) val={vdd / 2} td={rreq_up_2} fall=1
.meas tran kit_fire_r_wack trig v(RREQ) val={vdd / 2} td={rreq_up_2} rise=1 targ v(WACK_KIT) val={vdd / 2} td={rreq_up_2} rise=1

* returns, each side first with the other request still high
.meas tran hsc_return_w trig v(WREQ) val={vdd / 2} td={wreq_down_1} fall=1 targ v(WACK_HSC) val={vdd / 2} td={wreq_down_1} fall=1
.meas tran hsc_return_r trig v(RREQ) val={vdd / 2} td={rreq_down_2} fall=1 targ v(RACK_HSC) val={vdd / 2} td={rreq_down_2} rise=1
.meas tran kit_return_w trig v(WREQ) val={vdd / 2} td={wreq_down_1} fall=1 targ v(WACK_KIT) val={vdd / 2} td={wreq_down_1} fall=1
.meas tran kit_return_r trig v(RREQ) val={vdd / 2} td={rreq_down_2} fall=1 targ v(RACK_KIT) val={vdd / 2} td={rreq_down_2} rise=1

* acknowledges between their moves, each span less the window after the move
.meas tran hsc_w0 max v(WACK_HSC) from=0                     to={wreq_up_1}
.meas tran hsc_w1 min v(WACK_HSC) from={wreq_up_1 + window}   to={wreq_down_1}
.meas tran hsc_w2 max v(WACK_HSC) from={wreq_down_1 + window} to={rreq_up_2}
.meas tran hsc_w3 min v(WACK_HSC) from={rreq_up_2 + window}   to={wreq_down_2}
.meas tran hsc_w4 max v(WACK_HSC) from={wreq_down_2 + window} to={stop}
.meas tran hsc_r0 min v(RACK_HSC) from=0                     to={wreq_up_1}
.meas tran hsc_r1 max v(RACK_HSC) from={wreq_up_1 + window}   to={rreq_down_1}
.meas tran hsc_r2 min v(RACK_HSC) from={rreq_down_1 + window} to={rreq_up_2}
.meas tran hsc_r3 max v(RACK_HSC) from={rreq_up_2 + window}   to={rreq_down_2}
.meas tran hsc_r4 min v(RACK_HSC) from={rreq_down_2 + window} to={stop}
.meas tran kit_w0 max v(WACK_KIT) from=0                     to={wreq_up_1}
.meas tran kit_w1 min v(WACK_KIT) from={wreq_up_1 + window}   to={wreq_down_1}
.meas tran kit_w2 max v(WACK_KIT) from={wreq_down_1 + window} to={rreq_up_2}
.meas tran kit_w3 min v(WACK_KIT) from={rreq_up_2 + window}   to={wreq_down_2}
.meas tran kit_w4 max v(WACK_KIT) from={wreq_down_2 + window} to={stop}
.meas tran kit_r0 min v(RACK_KIT) from=0                     to={wreq_up_1}
.meas tran kit_r1 max v(RACK_KIT) from={wreq_up_1 + window}   to={rreq_down_1}
.meas tran kit_r2 min v(RACK_KIT) from={rreq_down_1 + window} to={rreq_up_2}
.meas tran kit_r3 max v(RACK_KIT) from={rreq_up_2 + window}   to={rreq_down_2}
.meas tran kit_r4 min v(RACK_KIT) from={rreq_down_2 + window} to={stop}

* supply charge of each edge window and of its quiet twin
.meas tran hsc_q1  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_up_1}           to={rreq_up_1 + window}
.meas tran hsc_q1q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_up_1 + quiet}   to={rreq_up_1 + quiet + window}
.meas tran hsc_q2  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_up_1}           to={wreq_up_1 + window}
.meas tran hsc_q2q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_up_1 + quiet}   to={wreq_up_1 + quiet + window}
.meas tran hsc_q3  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_down_1}         to={wreq_down_1 + window}
.meas tran hsc_q3q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_down_1 + quiet} to={wreq_down_1 + quiet + window}
.meas tran hsc_q4  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_down_1}         to={rreq_down_1 + window}
.meas tran hsc_q4q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_down_1 + quiet} to={rreq_down_1 + quiet + window}
.meas tran hsc_q5  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_up_2}           to={wreq_up_2 + window}
.meas tran hsc_q5q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_up_2 + quiet}   to={wreq_up_2 + quiet + window}
.meas tran hsc_q6  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_up_2}           to={rreq_up_2 + window}
.meas tran hsc_q6q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_up_2 + quiet}   to={rreq_up_2 + quiet + window}
.meas tran hsc_q7  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_down_2}         to={rreq_down_2 + window}
.meas tran hsc_q7q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={rreq_down_2 + quiet} to={rreq_down_2 + quiet + window}
.meas tran hsc_q8  integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_down_2}         to={wreq_down_2 + window}
.meas tran hsc_q8q integ par('-i(Vpwr_hsc) - i(Vpb_hsc)') from={wreq_down_2 + quiet} to={wreq_down_2 + quiet + window}
.meas tran kit_q1  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_up_1}           to={rreq_up_1 + window}
.meas tran kit_q1q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_up_1 + quiet}   to={rreq_up_1 + quiet + window}
.meas tran kit_q2  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_up_1}           to={wreq_up_1 + window}
.meas tran kit_q2q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_up_1 + quiet}   to={wreq_up_1 + quiet + window}
.meas tran kit_q3  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_down_1}         to={wreq_down_1 + window}
.meas tran kit_q3q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_down_1 + quiet} to={wreq_down_1 + quiet + window}
.meas tran kit_q4  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_down_1}         to={rreq_down_1 + window}
.meas tran kit_q4q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_down_1 + quiet} to={rreq_down_1 + quiet + window}
.meas tran kit_q5  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_up_2}           to={wreq_up_2 + window}
.meas tran kit_q5q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_up_2 + quiet}   to={wreq_up_2 + quiet + window}
.meas tran kit_q6  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_up_2}           to={rreq_up_2 + window}
.meas tran kit_q6q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_up_2 + quiet}   to={rreq_up_2 + quiet + window}
.meas tran kit_q7  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_down_2}         to={rreq_down_2 + window}
.meas tran kit_q7q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={rreq_down_2 + quiet} to={rreq_down_2 + quiet + window}
.meas tran kit_q8  integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_down_2}         to={wreq_down_2 + window}
.meas tran kit_q8q integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={wreq_down_2 + quiet} to={wreq_down_2 + quiet + window}

* figures; energy is per handshake, both handshakes less their quiet twins, halved
.meas tran hsc_fire_w_ps      param='hsc_fire_w * 1e12'
.meas tran hsc_fire_w_rack_ps param='hsc_fire_w_rack * 1e12'
.meas tran hsc_fire_r_ps      param='hsc_fire_r * 1e12'
.meas tran hsc_fire_r_wack_ps param='hsc_fire_r_wack * 1e12'
.meas tran hsc_return_w_ps    param='hsc_return_w * 1e12'
.meas tran hsc_return_r_ps    param='hsc_return_r * 1e12'
.meas tran kit_fire_w_ps      param='kit_fire_w * 1e12'
.meas tran kit_fire_w_rack_ps param='kit_fire_w_rack * 1e12'
.meas tran kit_fire_r_ps      param='kit_fire_r * 1e12'
.meas tran kit_fire_r_wack_ps param='kit_fire_r_wack * 1e12'
.meas tran kit_return_w_ps    param='kit_return_w * 1e12'
.meas tran kit_return_r_ps    param='kit_return_r * 1e12'
.meas tran hsc_energy_fj param='vdd * (hsc_q1 - hsc_q1q + hsc_q2 - hsc_q2q + hsc_q3 - hsc_q3q + hsc_q4 - hsc_q4q
+                                      + hsc_q5 - hsc_q5q + hsc_q6 - hsc_q6q + hsc_q7 - hsc_q7q + hsc_q8 - hsc_q8q) / 2 * 1e15'
.meas tran kit_energy_fj param='vdd * (kit_q1 - kit_q1q + kit_q2 - kit_q2q + kit_q3 - kit_q3q + kit_q4 - kit_q4q
+                                      + kit_q5 - kit_q5q + kit_q6 - kit_q6q + kit_q7 - kit_q7q + kit_q8 - kit_q8q) / 2 * 1e15'

* farthest that an acknowledge stands from its rail between its moves
.meas tran hsc_settle_pct param='max(max(max(max(abs(hsc_w0), abs(vdd - hsc_w1)), max(abs(hsc_w2), abs(vdd - hsc_w3))),
+                                        max(max(abs(hsc_w4), abs(vdd - hsc_r0)), max(abs(hsc_r1), abs(vdd - hsc_r2)))),
+                                    max(abs(hsc_r3), abs(vdd - hsc_r4))) / vdd * 100'
.meas tran kit_settle_pct param='max(max(max(max(abs(kit_w0), abs(vdd - kit_w1)), max(abs(kit_w2), abs(vdd - kit_w3))),
+                                        max(max(abs(kit_w4), abs(vdd - kit_r0)), max(abs(kit_r1), abs(vdd - kit_r2)))),
+                                    max(abs(kit_r3), abs(vdd - kit_r4))) / vdd * 100'

.end
