* rc step, one of two acknowledge samples
*-----------------------------------------------------------------
* two_figures.sp : prints w_end_0 only
*-----------------------------------------------------------------

V1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.tran 10p 4n
.control
run
meas tran w_end_0 find v(b) at=3n
.endc
.end
