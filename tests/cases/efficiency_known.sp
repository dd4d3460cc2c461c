Known efficiency for the window search
* The runner puts .param lines for iin_peak, curve, vertex and drift above this deck.
* VIN 3.3 V draws a 20 MHz pulse train of average iin_peak x 22.5 ns / 50 ns; VDD 1.8 V draws
* 1 mA; the load takes 150 mA at 1.8 V. With iin_peak = 0.2 A the efficiency is
* 0.27 / (0.297 + 0.0018) = 90.3614%. The capacitor voltage follows a parabola of curve volts per
* square microsecond around the time vertex, plus a linear drift of drift volts per 1.5 us.
.param window_start = 1u

* input rail
vsupply vin_board 0 3.3
vmeasvin vin_board vin_pin 0
iinput vin_pin 0 pulse(0 {iin_peak} 5n 1n 1n 21.5n 50n)

* control rail
vddsource vdd_board 0 1.8
vmeasvdd vdd_board vdd_pin 0
icontrol vdd_pin 0 1m

* load
voutput vout 0 1.8
vmeasload vout load 0
iload load 0 0.15

* inductor current and capacitor voltage
.subckt probefilter curve=0 vertex=1u drift=0 window_start=1u
iinductor 0 coil sin(0.15 0.04 20meg)
linductor coil 0 470n
bcap cap 0 v = 1.8 + curve*((time-vertex)/1u)^2
+ + drift*max(time-window_start, 0)/1.5u
rcap cap 0 1k
.ends probefilter
xfilter probefilter curve={curve} vertex={vertex} drift={drift}
+ window_start={window_start}

.control
set num_threads=1
tran 0.5n 2.6u 0 0.5n
let window_start = 1u
.include MEASURE
echo "efficiency_pct = $&efficiency"
echo "window_efficiency_pct = $&window_efficiency"
echo "window_offset = $&window_offset"
echo "window_periods = $&window_periods"
echo "stored_energy_pct = $&stored_pct"
echo "vout_average_v = $&vout_average"
.endc
.end
