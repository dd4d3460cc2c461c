# Cases for benches/heading.control
control = "benches/heading.control"
deck = "tests/cases/heading_known.sp"

[[case]]
name = "settled output"
params = {shift = 2e-3, tail = 0, tau = 1.55e-6}
expect = {heading_mv = 2}

[[case]]
name = "20 mV tail falling to a level 2 mV up"
params = {shift = 2e-3, tail = 20e-3, tau = 1.55e-6}
expect = {heading_mv = 2}

[[case]]
name = "20 mV tail rising to a level 3 mV down"
params = {shift = -3e-3, tail = -20e-3, tau = 1.55e-6}
expect = {heading_mv = -3}

[[case]]
name = "tail too slow to tell, last average stands"
params = {shift = 0, tail = 20e-3, tau = 20e-6}
expect = {heading_mv = 17.3222}

[[case]]
name = "output node missing"
deck = "tests/cases/heading_missing.sp"
params = {shift = 0, tail = 0, tau = 1.55e-6}
error = "vout"
