Known drifts for the largest-drift pick
* The runner puts .param lines for quarter and full, the two drifts in mV, above this deck.
vquarter quarter_flag 0 {quarter}
vfull full_flag 0 {full}
rquarter quarter_flag 0 1k
rfull full_flag 0 1k

.control
set num_threads=1
op
let quarter_drift_mv = @vquarter[dc]
let full_drift_mv = @vfull[dc]
.include MEASURE
echo "drift_largest_mv = $&drift_largest_mv"
.endc
.end
