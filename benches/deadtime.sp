pelbuck dead time between the power switches, four widths, both edges
.include ../cells/powerpath.spice

* input rail through 50 mohm
vsupply vin_source 0 {vin}
rsupply vin_source vin 0.05
cbulk vin 0 4.7u ic={vin}

* control supply
vddsource vdd 0 {vdd}

* PWM at 1.8 V logic, falling at 10, 42, 74 and 106 ns
* Each low time follows the duty cycle of a 1.8 V output, so the inductor current stays near its
* start. The dead times take about 4 ns of high time from the stage under positive current and give
* about 2 ns to the stage under negative current.
.param period=32n
.param low_positive={period*(1 - 1.8/vin) - 4n}
.param low_negative={period*(1 - 1.8/vin) + 2n}
vpwmpositive pwm_source_positive 0 pwl(0 {vdd}
+ 10n {vdd} 10.3n 0 {10n + low_positive} 0 {10.3n + low_positive} {vdd}
+ 42n {vdd} 42.3n 0 {42n + low_positive} 0 {42.3n + low_positive} {vdd}
+ 74n {vdd} 74.3n 0 {74n + low_positive} 0 {74.3n + low_positive} {vdd}
+ 106n {vdd} 106.3n 0 {106n + low_positive} 0 {106.3n + low_positive} {vdd})
vpwmnegative pwm_source_negative 0 pwl(0 {vdd}
+ 10n {vdd} 10.3n 0 {10n + low_negative} 0 {10.3n + low_negative} {vdd}
+ 42n {vdd} 42.3n 0 {42n + low_negative} 0 {42.3n + low_negative} {vdd}
+ 74n {vdd} 74.3n 0 {74n + low_negative} 0 {74.3n + low_negative} {vdd}
+ 106n {vdd} 106.3n 0 {106n + low_negative} 0 {106.3n + low_negative} {vdd})
rpwmpositive pwm_source_positive pwm_positive 100
rpwmnegative pwm_source_negative pwm_negative 100

* drivers on, one more segment 22 ns after each falling edge
vdrive drive_source 0 {vdd}
rdrive drive_source drive_on 100
vsegment0 segment_source0 0 {vdd}
vsegment1 segment_source1 0 pwl(0 0 32n 0 32.3n {vdd})
vsegment2 segment_source2 0 pwl(0 0 64n 0 64.3n {vdd})
vsegment3 segment_source3 0 pwl(0 0 96n 0 96.3n {vdd})
rsegment0 segment_source0 segment_on0 100
rsegment1 segment_source1 segment_on1 100
rsegment2 segment_source2 segment_on2 100
rsegment3 segment_source3 segment_on3 100

* stage near 0.15 A, so the switch node falls as soon as the PMOS lets go
xpositive pwm_positive drive_on segment_on0 segment_on1 segment_on2 segment_on3 0 sw_positive
+ vin 0 vdd 0 powerpath
lpositive sw_positive coil_positive 470n ic=0.14
rpositive coil_positive output 0.08

* stage near -0.05 A, so the switch node rises as soon as the NMOS lets go
xnegative pwm_negative drive_on segment_on0 segment_on1 segment_on2 segment_on3 0 sw_negative
+ vin 0 vdd 0 powerpath
lnegative sw_negative coil_negative 470n ic=-0.08
rnegative coil_negative output 0.08

* output held at 1.8 V
voutput output 0 1.8

.ic v(vin)={vin} v(vin_source)={vin}

.control
set num_threads=1
save v(vin) i(lpositive) i(lnegative) v(pwm_source_positive) v(pwm_source_negative)
+ v(xpositive.pgate0) v(xpositive.pgate1) v(xpositive.pgate2) v(xpositive.pgate3)
+ v(xpositive.ngate0) v(xpositive.ngate1) v(xpositive.ngate2) v(xpositive.ngate3)
+ v(xnegative.pgate0) v(xnegative.pgate1) v(xnegative.pgate2) v(xnegative.pgate3)
+ v(xnegative.ngate0) v(xnegative.ngate1) v(xnegative.ngate2) v(xnegative.ngate3)

* The 0.5 ns step limit keeps every gap within 30 ps of a run with 10 ps steps, at a fifth of
* its time.
tran 100p 132n 0 0.5n uic

* set up failing values and thresholds
* Every crossing must lie within 10 ns of its PWM edge. A missing or late crossing gives -999,
* which fails the row.
let failed = -999
let window = 10n
let gap_min = 999
let gap_max = failed
let gap_fall = failed
let gap_rise = failed
let edge_max = 0
let broken_any = 0
let rail = v(vin)[0]
let edge_low = 0.1*rail
let edge_high = 0.9*rail
let logic_half = 0.5*v(pwm_source_positive)[0]

let positive = 1
foreach part positive negative
  let pvgs0 = v(vin) - v(x{$part}.pgate0)
  let pvgs1 = v(vin) - v(x{$part}.pgate1)
  let pvgs2 = v(vin) - v(x{$part}.pgate2)
  let pvgs3 = v(vin) - v(x{$part}.pgate3)
  let pgate0 = v(x{$part}.pgate0)
  let pgate1 = v(x{$part}.pgate1)
  let pgate2 = v(x{$part}.pgate2)
  let pgate3 = v(x{$part}.pgate3)
  let ngate0 = v(x{$part}.ngate0)
  let ngate1 = v(x{$part}.ngate1)
  let ngate2 = v(x{$part}.ngate2)
  let ngate3 = v(x{$part}.ngate3)
  let coil = i(l{$part})
  let pwm = v(pwm_source_{$part})

  let width = 0
  while width < 4
    let segments = width + 1
    let fall_time = 0
    let rise_time = 0
    meas tran fall_time when pwm=$&logic_half fall=$&segments
    meas tran rise_time when pwm=$&logic_half rise=$&segments
    let high_off = -1
    let low_on = 1
    let low_off = -1
    let high_on = 1
    let broken = 0

    foreach segment 0 1 2 3
      if $segment <= width
        * high side off and low side on after the falling edge
        let crossing = -1
        meas tran crossing when pvgs{$segment}=0.5 fall=1 td=$&fall_time
        if crossing < fall_time or crossing > fall_time + window
          let broken = 1
        end
        if crossing > high_off
          let high_off = crossing
        end
        let crossing = -1
        meas tran crossing when ngate{$segment}=0.5 rise=1 td=$&fall_time
        if crossing < fall_time or crossing > fall_time + window
          let broken = 1
        end
        if crossing < low_on
          let low_on = crossing
        end

        * low side off and high side on after the rising edge
        let crossing = -1
        meas tran crossing when ngate{$segment}=0.5 fall=1 td=$&rise_time
        if crossing < rise_time or crossing > rise_time + window
          let broken = 1
        end
        if crossing > low_off
          let low_off = crossing
        end
        let crossing = -1
        meas tran crossing when pvgs{$segment}=0.5 rise=1 td=$&rise_time
        if crossing < rise_time or crossing > rise_time + window
          let broken = 1
        end
        if crossing < high_on
          let high_on = crossing
        end

        * gate edges, 10 to 90 percent of VIN
        foreach gate pgate ngate
          foreach edge_start $&fall_time $&rise_time
            let start = -1
            let finish = -1
            meas tran start when {$gate}{$segment}=$&edge_low cross=1 td=$edge_start
            meas tran finish when {$gate}{$segment}=$&edge_high cross=1 td=$edge_start
            if start < 0 or finish < 0
              let broken = 1
            end
            let edge = abs(finish - start)
            if edge > edge_max
              let edge_max = edge
            end
          end
        end
      end
    end

    * gaps of this width
    let fall_gap = 1e9*(low_on - high_off)
    let rise_gap = 1e9*(high_on - low_off)
    if broken > 0
      let fall_gap = failed
      let rise_gap = failed
      let broken_any = 1
    end
    let fall_current = 0
    let rise_current = 0
    meas tran fall_current find coil at=$&fall_time
    meas tran rise_current find coil at=$&rise_time
    echo "deadtime: $part part, $&segments segments: fall gap $&fall_gap ns at $&fall_current A, rise gap $&rise_gap ns at $&rise_current A"
    if fall_gap < gap_min
      let gap_min = fall_gap
    end
    if rise_gap < gap_min
      let gap_min = rise_gap
    end
    if fall_gap > gap_max
      let gap_max = fall_gap
    end
    if rise_gap > gap_max
      let gap_max = rise_gap
    end
    if width = 3 and positive = 1
      let gap_fall = fall_gap
      let gap_rise = rise_gap
    end
    let width = width + 1
  end
  let positive = 0
end

* report
if gap_min < failed
  let gap_min = failed
end
if gap_max < failed
  let gap_max = failed
end
let edge_ns = 1e9*edge_max
if broken_any > 0
  let edge_ns = -failed
end
echo "min_gap_ns = $&gap_min"
echo "gap_fall_ns = $&gap_fall"
echo "gap_rise_ns = $&gap_rise"
echo "max_gap_ns = $&gap_max"
echo "gate_edge_ns = $&edge_ns"
.endc
.end
