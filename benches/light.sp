pelbuck light load, 1.2 V at 50 mA, at 25% and at full width
.param vref_value=0.6
.param load_ohms=24
.param il0=0.05
.param bulk_cap=4.7u
.param step_time=1
.param step_size=0
.param inject=0
.param enabled=1
.param wsel=0
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

.control
set num_threads=1
save v(vout) v(xfilter.cap) i(vmeasvin) v(vin_pin) i(vmeasvdd) v(vdd_pin) i(vmeasload)
+ i(l.xfilter.linductor)

* quarter width
.include accurate.control
tran 1n 2u
let stop_time = 2u
let window_periods = 20
.include efficiency.control
set quarter_efficiency = $&efficiency
set quarter_vout = $&vout_average
set quarter_stored = $&stored_change_pct
set quarter_drift = $&drift_mv

* full width
alterparam wsel=3
reset
.include accurate.control
tran 1n 2u
let stop_time = 2u
let window_periods = 20
.include efficiency.control
let quarter = $quarter_efficiency
let advantage = quarter - efficiency
if quarter le 0
  let advantage = -999
end
if efficiency le 0
  let advantage = -999
end
echo "efficiency_quarter_pct = $&quarter"
echo "efficiency_full_pct = $&efficiency"
echo "advantage_pts = $&advantage"
echo "vout_quarter_v = $quarter_vout"
echo "vout_full_v = $&vout_average"
echo "stored_change_quarter_pct = $quarter_stored"
echo "stored_change_full_pct = $&stored_change_pct"
echo "drift_quarter_mv = $quarter_drift"
echo "drift_full_mv = $&drift_mv"

* largest drift of the two windows
let quarter_drift_mv = $quarter_drift
let full_drift_mv = drift_mv
.include largest.control
echo "drift_largest_mv = $&drift_largest_mv"
.endc
.end
