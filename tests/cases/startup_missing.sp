Start-up settling measure without the output node
* The runner puts .param lines for the corner times and levels of a piecewise-linear output:
* 0 V at enable (210.5 ns), level1 at time1, level2 at time2, level3 at time3, then flat.
vother other 0 pwl(0 0 210.5n 0 {time1} {level1} {time2} {level2} {time3} {level3} 12u {level3})
rother other 0 1k

.control
set num_threads=1
save v(other)
tran 10n 12u
let enable_time = 210.5n
let stop_time = 12u
.include MEASURE
.endc
.end
