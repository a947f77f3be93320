model buffer: ramp buffer DC transfer and the largest plane step

* supplies and bias
VDD VDD 0 {vdd}
RDD VDD VDDA 1
IREF VDDA IBIAS 1u
XBIAS IBIAS VBN VBC VDDA 0 bias
CVBN VBN 0 120f
CVBC VBC 0 40f

* DAC output: about a quarter of the 145 kOhm string and the tree's wire load
* The step is code 64 to 192 at 0.3 us, the largest step in a plane.
VIN SRC 0 PWL(0 1.45 0.3u 1.45 0.31u 1.95)
RDAC SRC IN 36k
CTREE IN 0 50f
XBUF IN RAMP RAMP VBN VDDA 0 ramp_buffer

* RAMP line and the slice's comparator gates
CLINE RAMP 0 4p
CGATES RAMP 0 60f

.nodeset v(ibias)=0.8 v(vbn)=0.8 v(ramp)=1.45

.control
dc VIN 1.19 2.21 2m
wrdata buffer_transfer.txt v(ramp)
tran 5n 2.5u
wrdata buffer_step.txt v(ramp)
.endc
.end
