* Ramp generator bench

* supplies
* The input step goes down from 3.6 V, so the rail stays inside its range.
.param vstep = {vin < 3.45 ? 0.3 : -0.3}
vvin vinsource 0 pwl(0 {vin} 3.0u {vin} 3.1u {vin+vstep})
rvin vinsource vin 0.05
vvdd vdd 0 {vdd}
vfixture fixture 0 {vdd}

* bias block fixture
* The fixture has its own supply, so vdd_current_ua counts the block alone.
ibias fixture ibias 10u

* clock pulse and enable
* The later runs change the pulse width, or start with en high and the trim node held at 0.3 V or
* 1.2 V through the operating point, as the converter's benches hold it. Where en starts low, the
* hold at 0.45 V is within reach of the preset at every corner before en rises.
.param width = 6.6n
.param held = 0
.param trim_start = 0.45
vreset resetsource 0 pulse(0 {vdd} 10n 0.3n 0.3n {width-0.3n} 50n)
rreset resetsource reset 100
ven ensource 0 pwl(0 {held*vdd} 100n {held*vdd} 101n {vdd} 3.4u {vdd} 3.401u 0)
ren ensource en 100
.ic v(xramp.trim)={trim_start}

* block and comparator load
xramp vin vdd 0 reset en ibias out base ramp
cload out 0 50f

.control
set num_threads=1
save v(out) v(vin) v(reset) v(xramp.trim) i(vvin) i(vvdd)
set failed = 999

* The modulator gain of a cycle is VIN/(slope x 50 ns), the slope taken between 20% and 80% of
* the cycle's span. Cycle k starts at the reset edge at 10 ns + k x 50 ns and ends at the next one.
set parts = ( main wide narrow low high )
set widths = ( 6.6n 8.8n 5.4n 6.6n 6.6n )
set helds = ( 0 0 0 1 1 )
set starts = ( 0.45 0.45 0.45 0.3 1.2 )
set stops = ( 3.8u 1.1u 1.1u 1.1u 1.1u )
set reference = $failed
let part = 0
foreach name $parts
  let index = part + 1
  set width = $widths[$&index]
  set hold = $helds[$&index]
  set start_level = $starts[$&index]
  set stop = $stops[$&index]
  if part > 0
    alterparam width = $width
    alterparam held = $hold
    alterparam trim_start = $start_level
    reset
  end
  echo "ramp bench: $name run, pulse $width, en high from the start $hold, servo held at $start_level V"
  tran 0.1n $stop 0 0.5n

  * a run that stops early fails every figure
  let tend = time[length(time) - 1]
  let stopped = 0
  if tend < ($stop - 1n)
    echo "simulation stopped early at $&tend s"
    let stopped = 1
  end

  * gain of each cycle
  let first = 2 - 2*$hold
  let last = 20
  if part = 0
    let last = 58
  end
  let cycles = last + 1
  let gains = vector(cycles)
  let spans = vector(cycles)
  let bases = vector(cycles)
  let k = first
  while k <= last
    let start = 10e-9 + k*50e-9 + 2e-9
    let stop = start + 50e-9
    let gains[k] = $failed
    let peak = -1
    let bottom = 9
    let vinlevel = 0
    meas tran peak max v(out) from=$&start to=$&stop
    meas tran bottom min v(out) from=$&start to=$&stop
    meas tran vinlevel avg v(vin) from=$&start to=$&stop
    let span = peak - bottom
    let spans[k] = span
    let bases[k] = bottom
    if (span > 0.05) & (peak < 5) & (bottom > -1)
      let level20 = bottom + 0.2*span
      let level80 = bottom + 0.8*span
      let t20 = -1
      let t80 = -1
      meas tran t20 when v(out)=$&level20 rise=1 from=$&start to=$&stop
      meas tran t80 when v(out)=$&level80 rise=1 from=$&start to=$&stop
      if (t20 > start) & (t80 > t20) & (vinlevel > 1)
        let slope = 0.6*span/(t80 - t20)
        let gains[k] = vinlevel/(slope*50e-9)
      end
    end
    let k = k + 1
  end
  let final = gains[last]
  if stopped
    let final = $failed
  end

  * settling: end of the last cycle outside 2% of the final gain, from en rising or from the start
  if part < 3
    let reference = final
  else
    let reference = $reference
  end
  let lastbad = first - 1
  let k = first
  while k <= last
    if abs(gains[k]/reference - 1) > 0.02
      let lastbad = k
    end
    let k = k + 1
  end
  let settle = $failed
  if (reference > 1) & (reference < 10) & (lastbad < last)
    let settle = (10e-9 + (lastbad + 1)*50e-9 + 2e-9 - (1 - $hold)*100e-9)*1e6
  end
  let error = $failed
  if (final > 1) & (final < 10)
    let error = 100*(final/4 - 1)
  end
  set {$name}_error = "$&error"
  set {$name}_settle = "$&settle"
  if part = 0
    set reference = "$&final"
  end

  * figures of the main run alone
  if part = 0
    let amplitude = spans[last]
    let base = bases[last]
    if stopped | (final > 10)
      let amplitude = 0
      let base = $failed
    end
    set amplitude = "$&amplitude"
    set base = "$&base"

    * linearity: 20% to 30% against 70% to 80% of the settled span
    echo "ramp bench: linearity, discharge and currents"
    let start = 10e-9 + last*50e-9 + 2e-9
    let stop = start + 50e-9
    let level20 = base + 0.2*amplitude
    let level30 = base + 0.3*amplitude
    let level70 = base + 0.7*amplitude
    let level80 = base + 0.8*amplitude
    let t20 = -1
    let t30 = -1
    let t70 = -1
    let t80 = -1
    meas tran t20 when v(out)=$&level20 rise=1 from=$&start to=$&stop
    meas tran t30 when v(out)=$&level30 rise=1 from=$&start to=$&stop
    meas tran t70 when v(out)=$&level70 rise=1 from=$&start to=$&stop
    meas tran t80 when v(out)=$&level80 rise=1 from=$&start to=$&stop
    let linearity = $failed
    if (t20 > start) & (t30 > t20) & (t70 > t30) & (t80 > t70)
      let linearity = abs(100*((t30 - t20)/(t80 - t70) - 1))
    end
    set linearity = "$&linearity"

    * discharge: reset edge to within 1% of the span above the base
    let edge = stop - 3e-9
    let window = edge + 6e-9
    let level = base + 0.01*amplitude
    let tedge = -1
    let tdone = -1
    meas tran tedge when v(reset)=0.9 rise=1 from=$&edge to=$&window
    meas tran tdone when v(out)=$&level fall=1 from=$&edge to=$&window
    let discharge = $failed
    if (tedge > 0) & (tdone > tedge)
      let discharge = (tdone - tedge)*1e9
    end
    set discharge = "$&discharge"

    * currents over ten settled cycles
    let vinraw = 1
    let vddraw = 1
    let trimlevel = -1
    meas tran vinraw avg i(vvin) from=2.46u to=2.96u
    meas tran vddraw avg i(vvdd) from=2.46u to=2.96u
    meas tran trimlevel avg v(xramp.trim) from=2.46u to=2.96u
    let vincurrent = $failed
    let vddcurrent = $failed
    let trimvoltage = $failed
    if (vinraw < 0) & (vinraw > -1e-3) & (stopped = 0)
      let vincurrent = -vinraw*1e6
    end
    if (vddraw < 0) & (vddraw > -1e-3) & (stopped = 0)
      let vddcurrent = -vddraw*1e6
    end
    if (trimlevel > 0) & (stopped = 0)
      let trimvoltage = trimlevel
    end
    set vincurrent = "$&vincurrent"
    set vddcurrent = "$&vddcurrent"
    set trimvoltage = "$&trimvoltage"

    * first cycle after the input step
    echo "ramp bench: cycle after the input step"
    let start = 3.112u
    let stop = start + 50e-9
    let peak = -1
    let bottom = 9
    let vinlevel = 0
    meas tran peak max v(out) from=$&start to=$&stop
    meas tran bottom min v(out) from=$&start to=$&stop
    meas tran vinlevel avg v(vin) from=$&start to=$&stop
    let span = peak - bottom
    let stepgain = $failed
    if (span > 0.05) & (peak < 5)
      let level20 = bottom + 0.2*span
      let level80 = bottom + 0.8*span
      let t20 = -1
      let t80 = -1
      meas tran t20 when v(out)=$&level20 rise=1 from=$&start to=$&stop
      meas tran t80 when v(out)=$&level80 rise=1 from=$&start to=$&stop
      if (t20 > start) & (t80 > t20) & (vinlevel > 1) & (stopped = 0)
        let stepgain = 100*(vinlevel*(t80 - t20)/(0.6*span*50e-9)/4 - 1)
      end
    end
    set stepgain = "$&stepgain"

    * input current with en low
    let offraw = 1
    meas tran offraw avg i(vvin) from=3.7u to=3.8u
    let offcurrent = $failed
    if (offraw < 1e-3) & (offraw > -1e-3) & (stopped = 0)
      let offcurrent = abs(offraw)*1e6
    end
    set offcurrent = "$&offcurrent"
  end
  let part = part + 1
end

* figures
let error = $main_error
let magnitude = abs(error)
let wide = $wide_error
let narrow = $narrow_error
let worst = magnitude
if abs(wide) > worst
  let worst = abs(wide)
end
if abs(narrow) > worst
  let worst = abs(narrow)
end
let stepgain = $stepgain
let stepmagnitude = abs(stepgain)
echo "amplitude_v = $amplitude"
echo "base_v = $base"
echo "gain_error_pct = $&error"
echo "gain_error_magnitude_pct = $&magnitude"
echo "gain_error_wide_pct = $&wide"
echo "gain_error_narrow_pct = $&narrow"
echo "gain_error_worst_pct = $&worst"
echo "step_gain_error_pct = $&stepgain"
echo "step_gain_error_magnitude_pct = $&stepmagnitude"
echo "settle_us = $main_settle"
echo "settle_wide_us = $wide_settle"
echo "settle_narrow_us = $narrow_settle"
echo "settle_low_us = $low_settle"
echo "settle_high_us = $high_settle"
echo "slope_change_pct = $linearity"
echo "discharge_ns = $discharge"
echo "vin_current_ua = $vincurrent"
echo "vdd_current_ua = $vddcurrent"
echo "vin_off_current_ua = $offcurrent"
echo "trim_v = $trimvoltage"
.endc
.end
