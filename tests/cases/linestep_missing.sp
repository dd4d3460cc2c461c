Line-step measure without the VIN pin
* The runner puts .param lines for edge, rise, fall, first, lead, shift and tail above this deck, as
* for linestep_known.sp.
vsource vin_other 0 pwl(0 3.3 1.5u 3.3 {1.5u+edge} 3.6 3.5u 3.6)
rsource vin_other 0 1k
.param early = {first*rise - (1-first)*fall}
.param late = {(1-first)*rise - first*fall}
vout vout settling pwl(0 1.8 1u {1.8-lead} 1.5u 1.8 1.6u 1.8 1.7u {1.8+early} 1.8u 1.8 1.9u 1.8
+ 2.0u {1.8+late} 2.1u {1.8+shift} 3.5u {1.8+shift})
bsettling settling 0 v = time > 2.1u ? tail*exp(-(time-2.1u)/1.9u) : 0
rout vout 0 1k

.control
set num_threads=1
save v(vout) v(vin_other)
tran 1n 3.5u
let step_time = 1.5u
let stop_time = 3.5u
.include MEASURE
.endc
.end
