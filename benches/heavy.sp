pelbuck heavy load, 1.8 V at 150 mA, full width
.param vref_value=0.9
.param load_ohms=12
.param il0=0.15
.param bulk_cap=4.7u
.param step_time=1
.param step_size=0
.param inject=0
.param enabled=1
.param wsel=3
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

* mismatch flag
* A mismatch sample starts from the nominal levels and carries a slow tail, so it runs longer and
* its regulation is taken where the output is heading.
vmismatch mismatch_flag 0 {MC_MM_SWITCH}
rmismatch mismatch_flag 0 1meg

.control
set num_threads=1
save v(vout) v(xfilter.cap) i(vmeasvin) v(vin_pin) i(vmeasvdd) v(vdd_pin) i(vmeasload)
+ i(l.xfilter.linductor)

* settled start, 1 us to let the fast states settle, 20 periods of window
* The efficiency rows run at 3.3 V, at the tighter tolerances. A run at the corner's own VIN or a
* mismatch sample needs only its regulation, so it keeps the benches' tolerances.
let mismatch = @vmismatch[dc]
if mismatch gt 0.5
  tran 1n 2.5u
  let stop_time = 2.5u
else
  .include accurate.control
  tran 1n 2u
  let stop_time = 2u
end
let window_periods = 20
.include efficiency.control
let vout_level = vout_average
if mismatch gt 0.5
  let heading_end = stop_time
  let heading_step = 0.6u
  .include heading.control
  let vout_level = heading
end
let vout_error_pct = 100*abs(vout_level-1.8)/1.8
let control_current_ma = 1000*control_current
echo "vout_error_pct = $&vout_error_pct"
echo "efficiency_pct = $&efficiency"
echo "stored_change_pct = $&stored_change_pct"
echo "drift_mv = $&drift_mv"
echo "control_current_ma = $&control_current_ma"
echo "vout_average_v = $&vout_average"
echo "vout_level_v = $&vout_level"
.endc
.end
