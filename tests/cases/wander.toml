# Cases for benches/wander.control
control = "benches/wander.control"
deck = "tests/cases/wander_known.sp"

[[case]]
name = "output rising 0.2 mV per us after a 5 mV start"
params = {level = 1e-3, kick = 5e-3, slope = 200, wander_from = 1e-6}
expect = {wander_mv = 0.95, average_mv_0 = 6, average_mv_4 = 1.025, average_mv_23 = 1.975}

[[case]]
name = "output falling 0.2 mV per us after a 5 mV start"
params = {level = -2e-3, kick = 5e-3, slope = -200, wander_from = 1e-6}
expect = {wander_mv = 0.95, average_mv_3 = 3, average_mv_4 = -2.025, average_mv_23 = -2.975}

[[case]]
name = "start counted when the wander is read from 0"
params = {level = 1e-3, kick = 5e-3, slope = 0, wander_from = 0}
expect = {wander_mv = 5, average_mv_10 = 1}

[[case]]
name = "output node missing"
deck = "tests/cases/wander_missing.sp"
params = {level = 0, kick = 0, slope = 0, wander_from = 1e-6}
error = "vout"
