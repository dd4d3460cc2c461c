pelbuck level shifter delay, pulse width, leakage and forced-off testbench
.param vinstep={vin}

* supplies, each cell supply through its own meter
vinsource vin 0 {vinstep}
vinmeter vin cellvin 0
vddsource vdd 0 {vdd}
vddmeter vdd cellvdd 0
vloadsource vinload 0 {vinstep}

* 1.8 V logic: in pulses high for 10 ns at 20 ns, then rises for good at 45 ns
vsignal signal_source 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 30n 0 30.3n {vdd} 45n {vdd} 45.3n 0)
rsignal signal_source signal 100
xdrivep in signal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriven in signal 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* supervisor output: forced off from 65 ns to 95 ns while in is high
vforce force_source 0 pwl(0 0 65n 0 65.3n {vinstep} 95n {vinstep} 95.3n 0)
rforce force_source force_off 500

xshift in out force_off cellvdd 0 cellvin 0 levelshift

* two thick inverters of the break-before-make logic, about 50 fF
xload1p load1 out vinload vinload sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5
xload1n load1 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xload2p load2 out vinload vinload sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13
xload2n load2 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7

.control
set num_threads=1
save v(in) v(out) v(vin) v(vdd) i(vinmeter) i(vddmeter)
* A failed measure leaves its old value, so each one is preset to this failing value.
set fail = 999

set rise_worst = 0
set fall_worst = 0
set change_worst = 0
set forced_worst = 0
set leakage_worst = 0

* first pass at the corner's VIN, second at 3.6 V for the worst VDD to VIN ratio
foreach pass 1 2
  if $pass eq 2
    alterparam vinstep=3.6
    reset
  end
  tran 5p 110n
  let vinnow = v(vin)[0]
  set tag = corner
  if $pass eq 2
    set tag = vin3p6
  end
  echo "levelshift: pass $pass at VIN = $&vinnow V"
  let halfinvalue = v(vdd)[0] / 2
  let halfoutvalue = v(vin)[0] / 2
  set halfin = "$&halfinvalue"
  set halfout = "$&halfoutvalue"

  * delays of the 10 ns pulse
  let inrise = $fail
  let infall = $fail
  let outrise = $fail
  let outfall = $fail
  meas tran inrise when v(in)=$halfin rise=1 from=15n to=29n
  meas tran infall when v(in)=$halfin fall=1 from=25n to=40n
  meas tran outrise when v(out)=$halfout rise=1 from=15n to=29n
  meas tran outfall when v(out)=$halfout fall=1 from=25n to=40n
  let delay_rise = $fail
  let delay_fall = $fail
  let pulse_change = $fail
  if inrise lt $fail
    if outrise lt $fail
      let delay_rise = (outrise - inrise) * 1e9
    end
  end
  if infall lt $fail
    if outfall lt $fail
      let delay_fall = (outfall - infall) * 1e9
    end
  end
  if delay_rise lt $fail
    if delay_fall lt $fail
      let pulse_change = delay_fall - delay_rise
    end
  end

  * idle VIN current with in low, then in high
  let leaklow = $fail
  let leakhigh = $fail
  meas tran leaklow avg i(vinmeter) from=10n to=19n
  meas tran leakhigh avg i(vinmeter) from=55n to=64n
  let leakage = $fail
  if leaklow lt $fail
    if leakhigh lt $fail
      let leakage = max(abs(leaklow), abs(leakhigh)) * 1e9
    end
  end
  let leaklow_na = leaklow * 1e9
  let leakhigh_na = leakhigh * 1e9

  * forced off with in high, and the release afterwards
  let forced = $fail
  let forcedcurrent = $fail
  let released = -$fail
  let outhigh = -$fail
  meas tran forced max v(out) from=70n to=94n
  meas tran forcedcurrent avg i(vinmeter) from=85n to=94n
  meas tran released find v(out) at=110n
  meas tran outhigh find v(out) at=64n
  let forced_current_ua = forcedcurrent * 1e6
  let ddcurrent = $fail
  meas tran ddcurrent avg i(vddmeter) from=55n to=64n
  let vdd_leakage_na = ddcurrent * 1e9

  echo "delay_rise_ns_$tag = $&delay_rise"
  echo "delay_fall_ns_$tag = $&delay_fall"
  echo "pulse_change_ns_$tag = $&pulse_change"
  echo "leakage_in_low_na_$tag = $&leaklow_na"
  echo "leakage_in_high_na_$tag = $&leakhigh_na"
  echo "vdd_leakage_in_high_na_$tag = $&vdd_leakage_na"
  echo "out_high_v_$tag = $&outhigh"
  echo "forced_out_v_$tag = $&forced"
  echo "forced_current_ua_$tag = $&forced_current_ua"
  echo "released_out_v_$tag = $&released"

  * worst of both passes
  if delay_rise gt $rise_worst
    set rise_worst = "$&delay_rise"
  end
  if delay_fall gt $fall_worst
    set fall_worst = "$&delay_fall"
  end
  let changemagnitude = abs(pulse_change)
  let worstmagnitude = abs($change_worst)
  if changemagnitude gt worstmagnitude
    set change_worst = "$&pulse_change"
  end
  if forced gt $forced_worst
    set forced_worst = "$&forced"
  end
  if leakage gt $leakage_worst
    set leakage_worst = "$&leakage"
  end
end

echo "delay_rise_ns = $rise_worst"
echo "delay_fall_ns = $fall_worst"
echo "pulse_change_ns = $change_worst"
echo "forced_out_v = $forced_worst"
echo "leakage_na = $leakage_worst"
.endc
.end
