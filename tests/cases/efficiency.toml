# Cases for benches/efficiency.control
control = "benches/efficiency.control"
deck = "tests/cases/efficiency_known.sp"

[[case]]
name = "steady output and stored energy"
params = {iin_peak = 0.2, vout_slope = 0, cap_slope = 0}
expect = {efficiency_pct = 90.3614, vout_average_v = 1.8}

[[case]]
name = "half the input current"
params = {iin_peak = 0.1, vout_slope = 0, cap_slope = 0}
expect = {efficiency_pct = 179.641}

[[case]]
name = "output rising 2 mV, stored energy counted"
params = {iin_peak = 0.2, vout_slope = 2.6666667e-3, cap_slope = 2.6666667e-3}
expect = {efficiency_pct = 91.0822, stored_change_pct = 0.793778, drift_mv = 2, vout_average_v = 1.80133}

[[case]]
name = "output falling 2 mV, stored energy returned"
params = {iin_peak = 0.2, vout_slope = -2.6666667e-3, cap_slope = -2.6666667e-3}
expect = {efficiency_pct = 89.6519, stored_change_pct = -0.793778, drift_mv = -2}

[[case]]
name = "stored energy rising 1.1%, beyond its limit"
params = {iin_peak = 0.2, vout_slope = 0, cap_slope = 3.7333333e-3}
expect = {efficiency_pct = 0, stored_change_pct = 1.11244}

[[case]]
name = "stored energy falling 1.1%, beyond its limit"
params = {iin_peak = 0.2, vout_slope = 0, cap_slope = -3.7333333e-3}
expect = {efficiency_pct = 0}

[[case]]
name = "output rising 4 mV, beyond the drift limit"
params = {iin_peak = 0.2, vout_slope = 5.3333333e-3, cap_slope = 0}
expect = {efficiency_pct = 0, drift_mv = 4}

[[case]]
name = "output falling 4 mV, beyond the drift limit"
params = {iin_peak = 0.2, vout_slope = -5.3333333e-3, cap_slope = 0}
expect = {efficiency_pct = 0, drift_mv = -4}

[[case]]
name = "input current of the wrong sign"
params = {iin_peak = -0.2, vout_slope = 0, cap_slope = 0}
expect = {efficiency_pct = 0}

[[case]]
name = "load current probe missing"
deck = "tests/cases/efficiency_missing.sp"
params = {iin_peak = 0.2, vout_slope = 0, cap_slope = 0}
error = "vmeasload"
