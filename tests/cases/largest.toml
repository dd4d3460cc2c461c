# Cases for benches/largest.control
control = "benches/largest.control"
deck = "tests/cases/largest_known.sp"

[[case]]
name = "quarter-width drift larger, negative"
params = {quarter = -0.45, full = 0.3}
expect = {drift_largest_mv = 0.45}

[[case]]
name = "full-width drift larger, negative"
params = {quarter = 0.3, full = -0.45}
expect = {drift_largest_mv = 0.45}

[[case]]
name = "quarter-width drift larger, positive"
params = {quarter = 0.8, full = -0.2}
expect = {drift_largest_mv = 0.8}

[[case]]
name = "full-width drift missing"
deck = "tests/cases/largest_missing.sp"
params = {quarter = 0.3, full = 0.2}
error = "full_drift_mv"
