* PWM comparator testbench
.param vc=0.4
.param ramplow=0.15
.param ramphigh=1.05

* supplies and bias fixture
vsupply vdd 0 {vdd}
vmeter vdd cellvdd 0
ibias vdd ibias 10u

* ramp: two sawtooth cycles, then 100 mV steps that end 10 mV past VC
vramp ramp 0 dc {vc} pwl(
+ 0 {ramplow} 2n {ramplow} 46n {ramphigh} 48n {ramplow}
+ 52n {ramplow} 96n {ramphigh} 98n {ramplow} 104n {ramplow}
+ 104.2n {vc-0.09} 124n {vc-0.09} 124.2n {vc+0.01}
+ 144n {vc+0.01} 144.2n {vc+0.09}
+ 164n {vc+0.09} 164.2n {vc-0.01} 184n {vc-0.01})
rramp ramp inp 1k

* control voltage through the compensation network
vcontrol control 0 {vc}
rcontrol control inn 10k
ccontrol inn 0 1p

xcomp inp inn out ibias cellvdd 0 pwmcomp

* two minimum inverters and a wire as the logic load
xload1 load1 out 0 vdd loadinv
xload2 load2 out 0 vdd loadinv
cwire out 0 5f
.subckt loadinv o i vss vdd
xn o i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.44 ps=1.44
xp o i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=2.28 ps=2.28
.ends loadinv

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vmeter)
* A failed measure leaves its old value, so each one is preset to this failing value.
set fail = 999

* offset from a slow sweep at VC = 0.4 V
echo "pwmcomp: offset sweep"
dc vramp 0.35 0.45 0.0002
let halfvalue = v(vdd)[0] / 2
set half = "$&halfvalue"
let trip = $fail
meas dc trip when v(out)=$half rise=1
let offset = $fail
if trip lt $fail
  let offset = (trip - 0.4) * 1000
end
set offset_mv = "$&offset"

* decisions over the ramp range and delays at both ends of VC
set rise_worst = 0
set fall_worst = 0
set range_ok = 1
foreach vcvalue 0.1 0.75
  echo "pwmcomp: range and delay run at VC = $vcvalue V"
  alterparam vc=$vcvalue
  alterparam ramplow=0.05
  alterparam ramphigh=1.1
  reset
  set tag = vc750
  if $vcvalue lt 0.5
    set tag = vc100
  end
  tran 10p 184n

  * time the output disagrees with the input sign over the sawtooth cycles
  let expected = (v(inp) - v(inn)) gt 0
  let actual = v(out) gt $half
  let wrong = integ(abs(actual - expected))
  let wrongstart = 0
  let wrongend = $fail
  meas tran wrongstart find wrong at=2n
  meas tran wrongend find wrong at=104n
  let wrong_ns = (wrongend - wrongstart) * 1e9
  let topstate = 0
  let basestate = $fail
  meas tran topstate find v(out) at=45.8n
  meas tran basestate find v(out) at=103.8n
  echo "wrong_time_ns_$tag = $&wrong_ns"
  * Four input crossings take about one delay or recovery each.
  if wrong_ns gt 16
    set range_ok = 0
  end
  if topstate lt 1.8 * $half
    set range_ok = 0
  end
  if basestate gt 0.2 * $half
    set range_ok = 0
  end

  * rising decision from the input crossing to the output edge
  let difference = v(inp) - v(inn)
  let crossing = $fail
  let edge = $fail
  meas tran crossing when difference=0 rise=1 td=123n
  meas tran edge when v(out)=$half rise=1 td=123n
  let delay_rise = $fail
  if crossing lt $fail
    if edge lt $fail
      let delay_rise = (edge - crossing) * 1e9
    end
  end

  * falling decision
  let crossing = $fail
  let edge = $fail
  meas tran crossing when difference=0 fall=1 td=163n
  meas tran edge when v(out)=$half fall=1 td=163n
  let delay_fall = $fail
  if crossing lt $fail
    if edge lt $fail
      let delay_fall = (edge - crossing) * 1e9
    end
  end

  echo "delay_rise_ns_$tag = $&delay_rise"
  echo "delay_fall_ns_$tag = $&delay_fall"
  if delay_rise gt $rise_worst
    set rise_worst = "$&delay_rise"
  end
  if delay_fall gt $fall_worst
    set fall_worst = "$&delay_fall"
  end
end

* recovery after the ramp reset, and supply current, at VC = 0.4 V
echo "pwmcomp: recovery run at VC = 0.4 V"
alterparam vc=0.4
alterparam ramplow=0.15
alterparam ramphigh=1.05
reset
tran 10p 104n
let edge = $fail
meas tran edge when v(out)=$half fall=1 td=96n
let recovery = $fail
if edge lt $fail
  let recovery = (edge - 96n) * 1e9
end
let supply = $fail
meas tran supply avg i(vmeter) from=48n to=98n
let supply_ua = $fail
if supply lt $fail
  let supply_ua = supply * 1e6
end

echo "offset_mv = $offset_mv"
echo "range_ok = $range_ok"
echo "delay_rise_ns = $rise_worst"
echo "delay_fall_ns = $fall_worst"
echo "recovery_ns = $&recovery"
echo "supply_ua = $&supply_ua"
.endc
.end
