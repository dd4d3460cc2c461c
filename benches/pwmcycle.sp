pelbuck modulator pulse count with VC mid-ramp
.options method=gear
vsupply vin_source 0 {vin}
rsupply vin_source vin 0.05
cbulk vin 0 4.7u
vddsource vdd_source 0 {vdd}
xvddsupply vdd_source vdd vddsupply
.include board.spice

* clock, bias and a control voltage halfway up the ramp
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
ven enable 0 {vdd}
xbias enable ibias_erramp ibias_pwmcomp ibias_ramp vdd 0 bias
xerrampload ibias_erramp ibias_erramp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.2 as=5.2 pd=36.6 ps=36.6
vcontrol vc_source 0 {0.15+vin/8}
rcontrol vc_source vc 10k
ccontrol vc 0 1p

* ramp, comparator, latch and the level shifter they drive
xramp vin vdd 0 pulse enable ibias_ramp ramp base ramp
xpwmcomp ramp vc reset ibias_pwmcomp vdd 0 pwmcomp
xpwmlogic clk reset enable pwm pulse vdd 0 pwmlogic
xshift pwm pwm_high 0 vdd 0 vin 0 levelshift

.ic v(vin)={vin} v(vdd)={vdd}

.control
set num_threads=1
save v(pwm) v(clk) v(ramp)
tran 0.1n 4u uic

* count rising PWM edges over 40 clock cycles
let count = 0
let k = 1
while k <= 45
  let edge = -1
  meas tran edge when v(pwm)=0.9 rise=$&k from=2u to=4u
  if edge > 0
    let count = count + 1
  end
  let k = k + 1
end
let pulse_count_error = abs(count - 40)
echo "pulses = $&count"
echo "pulse_count_error = $&pulse_count_error"
.endc
.end
