Known record for the wander measure
* The runner puts .param lines for level (against 1.8 V), kick (added before 1 us), slope (V per
* second from 1 us) and wander_from above this deck. A 20 MHz ripple of 10 mV peak to peak rides
* on the output, whole periods in every 250 ns span.
bout vout 0 v = 1.8 + level + (time < 1u ? kick : slope*(time - 1u)) + 5m*sin(2*pi*20meg*time)
rout vout 0 1k
vfrom from_flag 0 {wander_from}
rfrom from_flag 0 1k

.control
set num_threads=1
save v(vout)
tran 1n 6u
let wander_start = @vfrom[dc]
let wander_stop = 6u
let wander_reference = 1.8
.include MEASURE
echo "wander_mv = $&wander_mv"
.endc
.end
