# Cases for benches/startup.control
control = "benches/startup.control"
deck = "tests/cases/startup_known.sp"
# as in the bench's may_fail: an output that never leaves the band from above has no high exit
may_fail = ["high_exit"]

[[case]]
name = "monotonic rise"
params = {time1 = 3.2105e-6, level1 = 0.9, time2 = 6.2105e-6, level2 = 1.8, time3 = 7e-6, level3 = 1.8}
expect = {settle_us = 5.88, overshoot_pct = 0, final_v = 1.8}

[[case]]
name = "overshoot, last exit from the top of the band"
params = {time1 = 5.2105e-6, level1 = 1.9, time2 = 7.2105e-6, level2 = 1.8, time3 = 8e-6, level3 = 1.8}
expect = {settle_us = 6.28, overshoot_pct = 5.5556}

[[case]]
name = "overshoot and dip, last exit from the bottom of the band"
params = {time1 = 4.2105e-6, level1 = 1.85, time2 = 6.2105e-6, level2 = 1.75, time3 = 8.2105e-6, level3 = 1.8}
expect = {settle_us = 6.56, overshoot_pct = 2.7778}

[[case]]
name = "output drops out of the band before the end"
params = {time1 = 3.2105e-6, level1 = 0.9, time2 = 6.2105e-6, level2 = 1.8, time3 = 9e-6, level3 = 1.7}
expect = {settle_us = 999, overshoot_pct = 0}

[[case]]
name = "output never reaches the band"
params = {time1 = 3.2105e-6, level1 = 0.9, time2 = 6.2105e-6, level2 = 1.7, time3 = 7e-6, level3 = 1.7}
error = "low_exit"

[[case]]
name = "output node missing"
deck = "tests/cases/startup_missing.sp"
params = {time1 = 3.2105e-6, level1 = 0.9, time2 = 6.2105e-6, level2 = 1.8, time3 = 7e-6, level3 = 1.8}
error = "vout"
