Known line step for the deviation measure
* The runner puts .param lines for edge (the source's rise time), rise and fall (the output's
* excursions in volts), first (1 when the rise comes before the fall), lead (how far the output
* climbs over the 0.5 us before the step), shift (the output's level after the step against
* 1.8 V) and tail (a 1.9 us decay from 2.1 us on, added to that level) above this deck.
vsource vin_pin 0 pwl(0 3.3 1.5u 3.3 {1.5u+edge} 3.6 3.5u 3.6)
rsource vin_pin 0 1k
.param early = {first*rise - (1-first)*fall}
.param late = {(1-first)*rise - first*fall}
vout vout settling pwl(0 1.8 1u {1.8-lead} 1.5u 1.8 1.6u 1.8 1.7u {1.8+early} 1.8u 1.8 1.9u 1.8
+ 2.0u {1.8+late} 2.1u {1.8+shift} 3.5u {1.8+shift})
bsettling settling 0 v = time > 2.1u ? tail*exp(-(time-2.1u)/1.9u) : 0
rout vout 0 1k

.control
set num_threads=1
save v(vout) v(vin_pin)
tran 1n 3.5u
let step_time = 1.5u
let stop_time = 3.5u
.include MEASURE
.endc
.end
