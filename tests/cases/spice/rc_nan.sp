* rc, a figure that is not a number
*-----------------------------------------------------------------
* rc_nan.sp : figure printed as NaN
*-----------------------------------------------------------------

V1 a 0 1
R1 a 0 1k
.control
op
echo t_half = nan
.endc
.end
