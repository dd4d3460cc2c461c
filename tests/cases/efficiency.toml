# Cases for benches/efficiency.control
control = "benches/efficiency.control"
deck = "tests/cases/efficiency_known.sp"

[[case]]
name = "steady stored energy"
params = {iin_peak = 0.2, curve = 0, vertex = 1e-6, drift = 0}
expect = {efficiency_pct = 90.3614, vout_average_v = 1.8}

[[case]]
name = "half the input current"
params = {iin_peak = 0.1, curve = 0, vertex = 1e-6, drift = 0}
expect = {efficiency_pct = 179.641}

[[case]]
name = "energy least changed by the earliest window"
params = {iin_peak = 0.2, curve = 0.5e-3, vertex = 1.25e-6, drift = 0}
expect = {efficiency_pct = 90.3614, window_offset = 0, window_periods = 20}

[[case]]
name = "energy least changed by the latest window"
params = {iin_peak = 0.2, curve = 0.5e-3, vertex = 2.25e-6, drift = 0}
expect = {efficiency_pct = 90.3614, window_offset = 10, window_periods = 20}

[[case]]
name = "same curve, twice as steep, beyond the stored-energy limit"
params = {iin_peak = 0.2, curve = 1e-3, vertex = 2.25e-6, drift = 0}
expect = {efficiency_pct = 0, window_efficiency_pct = 90.3614}

[[case]]
name = "drift of 20 mV beyond the stored-energy limit"
params = {iin_peak = 0.2, curve = 0, vertex = 1e-6, drift = 20e-3}
expect = {efficiency_pct = 0}

[[case]]
name = "input current of the wrong sign"
params = {iin_peak = -0.2, curve = 0, vertex = 1e-6, drift = 0}
expect = {efficiency_pct = 0}

[[case]]
name = "load current probe missing"
deck = "tests/cases/efficiency_missing.sp"
params = {iin_peak = 0.2, curve = 0, vertex = 1e-6, drift = 0}
error = "vmeasload"
