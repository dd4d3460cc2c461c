Efficiency balance without the load current probe
* The runner puts .param lines for iin_peak, vout_slope and cap_slope above this deck.
* VIN 3.3 V draws a 20 MHz pulse train of average iin_peak x 22.5 ns / 50 ns; VDD 1.8 V draws
* 1 mA; the load takes 150 mA from the output. The window is the 20 periods from 1 us to 2 us.
* From 1 us on, the output rises by vout_slope and the capacitor by cap_slope, in volts per
* microsecond, both from 1.8 V. With no slope and iin_peak = 0.2 A the efficiency is
* 0.27 / (0.297 + 0.0018) = 90.3614%.

* input rail
vsupply vin_board 0 3.3
vmeasvin vin_board vin_pin 0
iinput vin_pin 0 pulse(0 {iin_peak} 5n 1n 1n 21.5n 50n)

* control rail
vddsource vdd_board 0 1.8
vmeasvdd vdd_board vdd_pin 0
icontrol vdd_pin 0 1m

* load
boutput vout 0 v = 1.8 + vout_slope*max(time-1u, 0)/1u
rmeasload vout load 1m
iload load 0 0.15

* inductor current and capacitor voltage
.subckt probefilter cap_slope=0
iinductor 0 coil sin(0.15 0.04 20meg)
linductor coil 0 470n
bcap cap 0 v = 1.8 + cap_slope*max(time-1u, 0)/1u
rcap cap 0 1k
.ends probefilter
xfilter probefilter cap_slope={cap_slope}

.control
set num_threads=1
tran 0.5n 2u 0 0.5n
let stop_time = 2u
let window_periods = 20
.include MEASURE
echo "efficiency_pct = $&efficiency"
echo "stored_change_pct = $&stored_change_pct"
echo "drift_mv = $&drift_mv"
echo "vout_average_v = $&vout_average"
.endc
.end
