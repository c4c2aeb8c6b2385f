* a device with no model
*-----------------------------------------------------------------
* rc_unknown_subckt.sp : device of a kit not here
*-----------------------------------------------------------------

V1 a 0 1
X1 a 0 0 0 nokit_fet w=1 l=1
.control
op
echo t_half = 1
.endc
.end
