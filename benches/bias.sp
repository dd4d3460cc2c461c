pelbuck bias start-up after enable and after a 40 us supply ramp
* Each output feeds an NMOS diode like the input of the block it biases.
.options method=gear
.param ramp_time=40u
vsupply vdd_source 0 pwl(0 {vdd} 60u {vdd} 60.001u 0 70u 0 {70u+ramp_time} {vdd})
rsupply vdd_source vdd 0.5
cdecouple vdd 0 1u
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_source enable 100
xbias enable out_erramp out_pwmcomp out_ramp vdd 0 bias
vmeaserramp out_erramp diode_erramp 0
xdiode_erramp diode_erramp diode_erramp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.2 as=5.2 pd=36.6 ps=36.6
xdiode_pwmcomp out_pwmcomp out_pwmcomp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.2 as=5.2 pd=36.6 ps=36.6
xdiode_ramp out_ramp out_ramp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.2 as=5.2 pd=36.6 ps=36.6

.control
set num_threads=1
save i(vmeaserramp) v(vdd)
tran 10n 130u uic

* within 10% of the final current, and staying there
let enable_final = 0
let ramp_final = 0
meas tran enable_final avg i(vmeaserramp) from=50u to=60u
meas tran ramp_final avg i(vmeaserramp) from=120u to=130u
let enable_low = 1e3
let enable_high = 0
let ramp_low = 1e3
let ramp_high = 0
let low = 0.9*enable_final
let high = 1.1*enable_final
meas tran enable_low when i(vmeaserramp)=low cross=last from=1u to=60u
meas tran enable_high when i(vmeaserramp)=high cross=last from=1u to=60u
let low = 0.9*ramp_final
let high = 1.1*ramp_final
meas tran ramp_low when i(vmeaserramp)=low cross=last from=70u to=130u
meas tran ramp_high when i(vmeaserramp)=high cross=last from=70u to=130u
let enable_us = 1e6*(max(enable_low, enable_high) - 1u)
let ramp_us = 1e6*(max(ramp_low, ramp_high) - 110u)
if ramp_us < 0
  let ramp_us = 0
end
let start_us = max(enable_us, ramp_us)
if enable_final < 2u
  let start_us = 999
end
if ramp_final < 2u
  let start_us = 999
end
let final_ua = 1e6*enable_final
echo "start_us = $&start_us"
echo "enable_us = $&enable_us"
echo "ramp_us = $&ramp_us"
echo "current_ua = $&final_ua"
.endc
.end
