* rc step, good run
*-----------------------------------------------------------------
* rc_good.sp : one measure that works
*-----------------------------------------------------------------

V1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.tran 10p 4n
.meas tran t_half trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.end
