* ump_mutex_1 against a NAND latch built from kit cells
*-----------------------------------------------------------------
* mutex_kit_compare.sp : mutex against a kit build
*-----------------------------------------------------------------
* signoff supplies the models, the corner's {vdd}, ump_mutex_1 as its
* extracted layout and the kit cells.
*
* The kit build is the latch of ump_mutex_1 without its filters:
* L1 = nand2_1(R1, L2), L2 = nand2_1(R2, L1), and G1, G2 are inv_1 of
* L1, L2. The kit has no cell that passes a grant only once the latch
* has resolved. Each grant carries the load of the block's decision
* gate and response flop (an or2_1 input and a dfxtp_1 D, 3.2 fF in
* the kit's typical Liberty) and about 2 fF of route.

* The default gmin of 1e-12 S across each junction carries more current
* than either cell leaks, as in the characteriser's leakage points.
.option gmin=1e-15

* point and thresholds
.param slew  = 0.1223n
.param load  = 5f
.param lower = 0.2
.param upper = 0.8
.param ramp  = {slew / (upper - lower)}

* R1 is granted and released with R2 low, then waits behind R2 and is
* handed the grant when R2 falls. Last, both requests rise together.
* Edges are 10 ns apart, each with a 4 ns window and a quiet window
* of the same length in the state after it.
.param r1_up_1   = 1n
.param r1_down_1 = 11n
.param r2_up     = 21n
.param r1_up_2   = 31n
.param r2_down   = 41n
.param r1_down_2 = 51n
.param tie_up    = 61n
.param tie_down  = 71n
.param stop      = 81n
.param window    = 4n
.param quiet     = 5n

* requests, the same for both cells
Vr1 R1 0 PWL(0 0 {r1_up_1} 0 {r1_up_1 + ramp} {vdd} {r1_down_1} {vdd} {r1_down_1 + ramp} 0
+            {r1_up_2} 0 {r1_up_2 + ramp} {vdd} {r1_down_2} {vdd} {r1_down_2 + ramp} 0
+            {tie_up} 0 {tie_up + ramp} {vdd} {tie_down} {vdd} {tie_down + ramp} 0)
Vr2 R2 0 PWL(0 0 {r2_up} 0 {r2_up + ramp} {vdd} {r2_down} {vdd} {r2_down + ramp} 0
+            {tie_up} 0 {tie_up + ramp} {vdd} {tie_down} {vdd} {tie_down + ramp} 0)
Vgnd VGND 0 0
Vnb  VNB  0 0

* ump_mutex_1
Vpwr_mx VPWR_MX 0 {vdd}
Vpb_mx  VPB_MX  0 {vdd}
Xmx R1 R2 VGND VNB VPB_MX VPWR_MX G1_MX G2_MX ump_mutex_1
Cg1_mx G1_MX 0 {load}
Cg2_mx G2_MX 0 {load}

* kit build
Vpwr_kit VPWR_KIT 0 {vdd}
Vpb_kit  VPB_KIT  0 {vdd}
Xkit_l1 R1 L2_KIT VGND VNB VPB_KIT VPWR_KIT L1_KIT sky130_fd_sc_hd__nand2_1
Xkit_l2 R2 L1_KIT VGND VNB VPB_KIT VPWR_KIT L2_KIT sky130_fd_sc_hd__nand2_1
Xkit_g1 L1_KIT VGND VNB VPB_KIT VPWR_KIT G1_KIT sky130_fd_sc_hd__inv_1
Xkit_g2 L2_KIT VGND VNB VPB_KIT VPWR_KIT G2_KIT sky130_fd_sc_hd__inv_1
Cg1_kit G1_KIT 0 {load}
Cg2_kit G2_KIT 0 {load}

.tran 1p {stop}

* delays: the grant, its release and the hand-over
.meas tran mx_grant   trig v(R1) val={vdd / 2} rise=1 targ v(G1_MX)  val={vdd / 2} rise=1
.meas tran kit_grant  trig v(R1) val={vdd / 2} rise=1 targ v(G1_KIT) val={vdd / 2} rise=1
.meas tran mx_release  trig v(R1) val={vdd / 2} fall=1 targ v(G1_MX)  val={vdd / 2} fall=1
.meas tran kit_release trig v(R1) val={vdd / 2} fall=1 targ v(G1_KIT) val={vdd / 2} fall=1
.meas tran mx_handover  trig v(R2) val={vdd / 2} fall=1 targ v(G1_MX)  val={vdd / 2} rise=2
.meas tran kit_handover trig v(R2) val={vdd / 2} fall=1 targ v(G1_KIT) val={vdd / 2} rise=2

* the waiting grant while the other is held
.meas tran mx_blocked  max v(G1_MX)  from={r1_up_2} to={r2_down}
.meas tran kit_blocked max v(G1_KIT) from={r1_up_2} to={r2_down}

* the lower grant through the hand-over and through the tie
.meas tran mx_pass  max par('min(v(G1_MX), v(G2_MX))')   from={r2_down} to={r1_down_2}
.meas tran kit_pass max par('min(v(G1_KIT), v(G2_KIT))') from={r2_down} to={r1_down_2}
.meas tran mx_tie   max par('min(v(G1_MX), v(G2_MX))')   from={tie_up} to={tie_down}
.meas tran kit_tie  max par('min(v(G1_KIT), v(G2_KIT))') from={tie_up} to={tie_down}

* supply charge of the grant and release windows and their quiet twins
.meas tran mx_q_up         integ par('-i(Vpwr_mx) - i(Vpb_mx)')   from={r1_up_1}           to={r1_up_1 + window}
.meas tran mx_q_up_quiet   integ par('-i(Vpwr_mx) - i(Vpb_mx)')   from={r1_up_1 + quiet}   to={r1_up_1 + quiet + window}
.meas tran mx_q_down       integ par('-i(Vpwr_mx) - i(Vpb_mx)')   from={r1_down_1}         to={r1_down_1 + window}
.meas tran mx_q_down_quiet integ par('-i(Vpwr_mx) - i(Vpb_mx)')   from={r1_down_1 + quiet} to={r1_down_1 + quiet + window}
.meas tran kit_q_up         integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={r1_up_1}           to={r1_up_1 + window}
.meas tran kit_q_up_quiet   integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={r1_up_1 + quiet}   to={r1_up_1 + quiet + window}
.meas tran kit_q_down       integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={r1_down_1}         to={r1_down_1 + window}
.meas tran kit_q_down_quiet integ par('-i(Vpwr_kit) - i(Vpb_kit)') from={r1_down_1 + quiet} to={r1_down_1 + quiet + window}

* supply current with both requests low, from the operating point
* before the first edge: after a release the latch's inner stack node
* charges on subthreshold current for microseconds
.meas tran mx_idle  avg par('-i(Vpwr_mx) - i(Vpb_mx)')   from={r1_up_1 / 10} to={r1_up_1 * 0.9}
.meas tran kit_idle avg par('-i(Vpwr_kit) - i(Vpb_kit)') from={r1_up_1 / 10} to={r1_up_1 * 0.9}

* figures
.meas tran mx_grant_ps      param='mx_grant * 1e12'
.meas tran kit_grant_ps     param='kit_grant * 1e12'
.meas tran mx_release_ps    param='mx_release * 1e12'
.meas tran kit_release_ps   param='kit_release * 1e12'
.meas tran mx_handover_ps   param='mx_handover * 1e12'
.meas tran kit_handover_ps  param='kit_handover * 1e12'
.meas tran mx_energy_fj     param='vdd * (mx_q_up - mx_q_up_quiet + mx_q_down - mx_q_down_quiet) * 1e15'
.meas tran kit_energy_fj    param='vdd * (kit_q_up - kit_q_up_quiet + kit_q_down - kit_q_down_quiet) * 1e15'
.meas tran mx_leakage_pw    param='vdd * mx_idle * 1e12'
.meas tran kit_leakage_pw   param='vdd * kit_idle * 1e12'
.meas tran mx_blocked_pct   param='mx_blocked / vdd * 100'
.meas tran kit_blocked_pct  param='kit_blocked / vdd * 100'
.meas tran mx_pass_pct      param='mx_pass / vdd * 100'
.meas tran kit_pass_pct     param='kit_pass / vdd * 100'
.meas tran mx_tie_pct       param='mx_tie / vdd * 100'
.meas tran kit_tie_pct      param='kit_tie / vdd * 100'

.end
