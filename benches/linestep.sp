pelbuck line step, 3.3 V to 3.6 V in 100 ns at 150 mA
* The board capacitor is left out so that the 100 ns edge reaches the VIN pin itself.
.param vref_value=0.9
.param load_ohms=12
.param il0=0.15
.param bulk_cap=1p
.param step_time=3u
.param step_size=0.3
.param inject=0
.param enabled=1
.param wsel=3
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

.control
set num_threads=1
save v(vout) v(vin_pin) v(xdut.vc) v(xdut.xramp.trim)
tran 0.5n 5u

* output before the step
let before = -999
meas tran before avg v(vout) from=2.2u to=3u

* edge at the pin
let pin_low = 1
let pin_high = 0
meas tran pin_low when v(vin_pin)=3.31 rise=1 from=2.9u
meas tran pin_high when v(vin_pin)=3.59 rise=1 from=2.9u
let vin_step_ns = 1e9*(pin_high-pin_low)
if pin_high <= pin_low
  let vin_step_ns = 999
end

* largest excursion after the step
let highest = 999
let lowest = -999
meas tran highest max v(vout) from=3u to=5u
meas tran lowest min v(vout) from=3u to=5u
let up = highest-before
let down = before-lowest
let deviation_mv = 1000*max(up, down)
if before < 0
  let deviation_mv = 999
end
echo "deviation_mv = $&deviation_mv"
echo "vin_step_ns = $&vin_step_ns"
echo "vout_before_v = $&before"
.endc
.end
