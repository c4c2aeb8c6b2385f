* rc step, a sample after the end of the run
*-----------------------------------------------------------------
* past_end.sp : find at 10 ns in a 4 ns run
*-----------------------------------------------------------------

V1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.tran 10p 4n
.control
run
meas tran w_end_0 find v(b) at=10n
.endc
.end
