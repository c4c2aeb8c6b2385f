* rc, an acknowledge sample that is not a number
*-----------------------------------------------------------------
* garbled.sp : figure printed with two decimal points
*-----------------------------------------------------------------

V1 a 0 1
R1 a 0 1k
.control
op
echo w_end_0 = 1.8.0
.endc
.end
