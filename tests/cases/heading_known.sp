Known level for the heading measure
* The runner puts .param lines for shift (the level against 1.8 V), tail (a decay added to it from
* 0.5 us on) and tau (its time constant) above this deck. The output is read over 0.5 to 3.5 us.
bout vout 0 v = 1.8 + shift + (time > 0.5u ? tail*exp(-(time-0.5u)/tau) : tail)
rout vout 0 1k

.control
set num_threads=1
save v(vout)
tran 1n 3.5u
let heading_end = 3.5u
let heading_step = 0.75u
.include MEASURE
let heading_mv = 1000*(heading - 1.8)
echo "heading_mv = $&heading_mv"
.endc
.end
