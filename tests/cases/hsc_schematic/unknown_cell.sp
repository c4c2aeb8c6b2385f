* handshake controller that is not defined
*-----------------------------------------------------------------
* unknown_cell.sp : instance of a subcircuit never included
*-----------------------------------------------------------------

Vpwr VPWR 0 1.8
Vw WREQ 0 0
Vr RREQ 0 0
X1 WREQ RREQ 0 0 VPWR VPWR WACK RACK ump_hsc_9
Cw WACK 0 10f
Cr RACK 0 10f
.tran 10p 4n
.control
run
meas tran w_end_0 find v(WACK) at=3n
.endc
.end
