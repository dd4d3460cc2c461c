# Cases for benches/loop.control
# Each case gives the gain and phase at the four tones and the figures it must print.
control = "benches/loop.control"
deck = "tests/cases/loop_known.sp"

[[case]]
name = "crossover between the second and third tones"
params = {a1 = 2.0, a2 = 1.4, a3 = 0.9, a4 = 0.6, p1 = -110, p2 = -118, p3 = -125, p4 = -135, drift = 0, tail = 0}
expect = {crossover_mhz = 0.93370, phase_margin_deg = 56.669, phase_scatter_deg = 2.46057, margin_less_scatter_deg = 54.2085}

[[case]]
name = "crossover between the first and second tones, larger phase lag"
params = {a1 = 1.2, a2 = 0.8, a3 = 0.5, a4 = 0.3, p1 = -150, p2 = -160, p3 = -170, p4 = -175, drift = 0, tail = 0}
expect = {crossover_mhz = 0.60000, phase_margin_deg = 25.503}

[[case]]
name = "gain below one at every tone"
params = {a1 = 0.9, a2 = 0.8, a3 = 0.7, a4 = 0.6, p1 = -110, p2 = -118, p3 = -125, p4 = -135, drift = 0, tail = 0}
expect = {crossover_mhz = -999, phase_margin_deg = -999}

[[case]]
name = "phase beyond -180 degrees gives a negative margin"
params = {a1 = 2.0, a2 = 1.4, a3 = 0.9, a4 = 0.6, p1 = -170, p2 = -185, p3 = -195, p4 = -200, drift = 0, tail = 0}
expect = {crossover_mhz = 0.93370, phase_margin_deg = -12.615, phase_scatter_deg = 1.42797}

[[case]]
name = "phase wraps through -180 degrees between the bracketing tones"
params = {a1 = 2.0, a2 = 1.4, a3 = 0.9, a4 = 0.6, p1 = -160, p2 = -175, p3 = -185, p4 = -190, drift = 0, tail = 0}
expect = {crossover_mhz = 0.93370, phase_margin_deg = -2.6151}

[[case]]
name = "sense node missing"
deck = "tests/cases/loop_missing.sp"
params = {}
error = "sense"

[[case]]
name = "first case with a 3 mV drift on both sides"
params = {a1 = 2.0, a2 = 1.4, a3 = 0.9, a4 = 0.6, p1 = -110, p2 = -118, p3 = -125, p4 = -135, drift = 3e-3, tail = 0}
expect = {crossover_mhz = 0.93370, phase_margin_deg = 56.669}

[[case]]
name = "first case with a 20 mV settling tail, twice as large on the output side"
params = {a1 = 2.0, a2 = 1.4, a3 = 0.9, a4 = 0.6, p1 = -110, p2 = -118, p3 = -125, p4 = -135, drift = 0, tail = 20e-3}
expect = {crossover_mhz = 0.93370, phase_margin_deg = 56.669}

[[case]]
name = "second tone 12 degrees off the line"
params = {a1 = 2.0, a2 = 1.4, a3 = 0.9, a4 = 0.6, p1 = -110, p2 = -130, p3 = -125, p4 = -135, drift = 0, tail = 0}
expect = {phase_margin_deg = 53.808, phase_scatter_deg = 6.45289, margin_less_scatter_deg = 47.355}
