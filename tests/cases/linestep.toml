# Cases for benches/linestep.control
control = "benches/linestep.control"
deck = "tests/cases/linestep_known.sp"

[[case]]
name = "rise of 12 mV before a fall of 8 mV, 100 ns edge"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = 0, tail = 0}
expect = {deviation_mv = 12, vin_step_ns = 93.333, vout_before_v = 1.8}

[[case]]
name = "fall of 12 mV before a rise of 8 mV"
params = {edge = 100e-9, rise = 8e-3, fall = 12e-3, first = 0, lead = 0, shift = 0, tail = 0}
expect = {deviation_mv = 12}

[[case]]
name = "rise of 8 mV before a fall of 12 mV"
params = {edge = 100e-9, rise = 8e-3, fall = 12e-3, first = 1, lead = 0, shift = 0, tail = 0}
expect = {deviation_mv = 12}

[[case]]
name = "fall of 8 mV before a rise of 12 mV, 600 ns edge"
params = {edge = 600e-9, rise = 12e-3, fall = 8e-3, first = 0, lead = 0, shift = 0, tail = 0}
expect = {deviation_mv = 12, vin_step_ns = 560}

[[case]]
name = "output climbing 2 mV before the step"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 2e-3, shift = 0, tail = 0}
expect = {deviation_mv = 13, drift_mv = 1, level_change_mv = 1, vout_before_v = 1.799}

[[case]]
name = "level 1.5 mV higher after the step"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = 1.5e-3, tail = 0}
expect = {deviation_mv = 12, level_change_mv = 1.5}

[[case]]
name = "level 3 mV higher after the step"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = 3e-3, tail = 0}
expect = {deviation_mv = 999, excursion_mv = 12, level_change_mv = 3}

[[case]]
name = "level 3 mV lower after the step"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = -3e-3, tail = 0}
expect = {deviation_mv = 999, level_change_mv = -3}

[[case]]
name = "VIN pin missing"
deck = "tests/cases/linestep_missing.sp"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = 0, tail = 0}
error = "vin_pin"

[[case]]
name = "level 1 mV higher, reached through a 10 mV tail"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = 1e-3, tail = 10e-3}
expect = {deviation_mv = 12, level_change_mv = 1}

[[case]]
name = "level 3 mV higher, reached through a 10 mV tail"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = 3e-3, tail = 10e-3}
expect = {deviation_mv = 999, level_change_mv = 3}

[[case]]
name = "level 3 mV lower, reached through a tail from 7 mV above"
params = {edge = 100e-9, rise = 12e-3, fall = 8e-3, first = 1, lead = 0, shift = -3e-3, tail = 10e-3}
expect = {deviation_mv = 999, level_change_mv = -3}
