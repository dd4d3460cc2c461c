pelbuck output record over 6 us, for the spread of the full-loop figures
* The heavy case by default; the light case at 25% width sets vref_value, load_ohms, il0 and wsel.
* step_limit is the largest time step in ns. The efficiency and drift are those of the heavy and
* light benches, over the 20 periods that end at 2 us.
.param vref_value=0.9
.param load_ohms=12
.param il0=0.15
.param bulk_cap=4.7u
.param step_time=1
.param step_size=0
.param inject=0
.param enabled=1
.param wsel=3
.param step_limit=1
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

* step limit for the control block
vsteplimit step_flag 0 {step_limit}
rsteplimit step_flag 0 1meg

.control
set num_threads=1
save v(vout) v(xfilter.cap) i(vmeasvin) v(vin_pin) i(vmeasvdd) v(vdd_pin) i(vmeasload)
+ i(l.xfilter.linductor)
.include accurate.control
let step_limit = 1n*@vsteplimit[dc]
tran $&step_limit 6u

* the benches' window
let stop_time = 2u
let window_periods = 20
.include efficiency.control
echo "efficiency_pct = $&efficiency"
echo "stored_change_pct = $&stored_change_pct"
echo "drift_mv = $&drift_mv"

* record
let wander_start = 1u
let wander_stop = 6u
let wander_reference = 2*@vreference[dc]
.include wander.control
echo "wander_mv = $&wander_mv"
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
