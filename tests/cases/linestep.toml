# Cases for benches/linestep.control
control = "benches/linestep.control"
deck = "tests/cases/linestep_known.sp"

[[case]]
name = "rise of 12 mV before a fall of 8 mV, 100 ns edge"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1}
expect = {deviation_mv = 12, vin_step_ns = 93.333, vout_before_v = 1.8}

[[case]]
name = "fall of 12 mV before a rise of 8 mV"
params = {edge = 100e-9, rise = 8e-3, fall = 12e-3, first = 0}
expect = {deviation_mv = 12}

[[case]]
name = "rise of 8 mV before a fall of 12 mV"
params = {edge = 100e-9, rise = 8e-3, fall = 12e-3, first = 1}
expect = {deviation_mv = 12}

[[case]]
name = "fall of 8 mV before a rise of 12 mV, 600 ns edge"
params = {edge = 600e-9, rise = 12e-3, fall = 8e-3, first = 0}
expect = {deviation_mv = 12, vin_step_ns = 560}

[[case]]
name = "VIN pin missing"
deck = "tests/cases/linestep_missing.sp"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1}
error = "vin_pin"
