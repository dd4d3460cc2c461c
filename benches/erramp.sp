* Error amplifier bench
.param ss=0.45

* supplies
* The bias fixture has its own supply, so supply_ua counts the amplifier's pin alone.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}

* 10 uA fixture in place of the bias block
ibias bias_supply ibias 10u

* release from 1.8 V logic
vrelease release_drive 0 {vdd}
rrelease release_drive release 1k

* soft-start reference through 100 kohm
vref ref 0 {ss} ac 0
vdiff ref_input ref dc 0
rss ref_input inp 100k
css inp 0 10p

* ramp base, 0.16 V behind the ramp's 5.7 kohm
vbase base_source 0 0.16
rbase base_source base 5.7k

* amplifier and network
xamp inp fb amp_out release ibias vdd 0 vout base erramp
xnet vout fb vc 0 compnet

* comparator input, about 50 fF as a 5 x 5 um MIM capacitor
xcomparator vc 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* double injection at the output
vinject vc amp_out dc 0 ac 0
iinject 0 vc dc 0 ac 0

* converter output held at 4 x SS
* The converter's DC path is stood in for by a slow servo that trims VOUT until VC sits at 0.45 V.
* Its 1e9 s filters keep it and the reference's AC drive out of VOUT, and the network's capacitors leave the amplifier no other DC feedback.
rref_slow ref ref_slow 1e9
cref_slow ref_slow 0 1
eset hold_base 0 ref_slow 0 4
eservo hold hold_base slow target 100
vtarget target 0 0.45
rslow vc slow 1e9
cslow slow 0 1
resr hold vout 10m
cout vout 0 470n

.control
set num_threads=1
set units=degrees

* failing values until each figure is measured
setplot const
let phase_margin_deg = -999
let crossover_mhz = -999
let gbw_mhz = -999
let dc_gain_db = -999
let cm_gain_min_db = -999
let supply_ua = 99999
let offset_mv = 999
let held_error_mv = 999
let held_supply_ua = 99999
let out_low_v = 9
let out_high_v = -9
let unbiased_supply_ua = 99999

* operating point
echo "erramp: operating point at SS = 0.45 V"
let point_out = 9
op
let const.point_out = v(amp_out)
if abs(point_out - 0.45) < 0.05
  let const.supply_ua = -i(vsupply)*1e6
  let const.offset_mv = (v(fb) - v(inp))*1000
end
destroy all

* open-loop gain under the real load, driven at the reference
echo "erramp: open-loop gain"
alter vref acmag=1
ac dec 20 0.1 1e9
let gain = v(amp_out)/(v(inp) - v(fb))
let gain_db = db(gain)
let f = real(frequency)
let n = length(gain_db)
if gain_db[0] > 0
  let const.dc_gain_db = gain_db[0]
end
let k = 1
let found = 0
while k < n
  if (found = 0) & (gain_db[k-1] >= 0) & (gain_db[k] < 0)
    let x = gain_db[k-1]/(gain_db[k-1] - gain_db[k])
    let const.gbw_mhz = 10^(log10(f[k-1]) + x*(log10(f[k]) - log10(f[k-1])))/1e6
    let found = 1
  end
  let k = k + 1
end
destroy all
alter vref acmag=0

* voltage injection
echo "erramp: loop gain, voltage injection"
alter vinject acmag=1
ac dec 40 1e3 1e9
let tv = -v(amp_out)/v(vc)
set voltage_plot = $curplot
alter vinject acmag=0

* current injection
echo "erramp: loop gain, current injection"
alter iinject acmag=1
ac dec 40 1e3 1e9
let ti = i(vinject)/(1 - i(vinject))
alter iinject acmag=0

* loop gain and the worst margin over every unity crossing
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)
let f = real(frequency)
let n = length(loop_db)
let k = 1
let worst = 999
while k < n
  if ((loop_db[k-1] >= 0) & (loop_db[k] < 0)) | ((loop_db[k-1] < 0) & (loop_db[k] >= 0))
    let x = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
    let margin = 180 + loop_phase[k-1] + x*(loop_phase[k] - loop_phase[k-1])
    if margin < worst
      let worst = margin
      let const.crossover_mhz = 10^(log10(f[k-1]) + x*(log10(f[k]) - log10(f[k-1])))/1e6
    end
  end
  let k = k + 1
end
if worst < 999
  let const.phase_margin_deg = worst
end
destroy all

* common-mode sweep with the output held near 0.45 V
* A point that fails keeps the failing values set before it, so the figure fails.
echo "erramp: input common-mode sweep"
setplot const
let lowest = 999
let points = 0
let point_gain = -999
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45
  alter vref dc=$level
  let const.point_out = 9
  let const.point_gain = -999
  op
  let const.point_out = v(amp_out)
  destroy all
  alter vref acmag=1
  ac lin 1 0.1 0.1
  let const.point_gain = db(v(amp_out)/(v(inp) - v(fb)))
  destroy all
  alter vref acmag=0
  echo "erramp: common mode $level V, output $&point_out V, gain $&point_gain dB"
  if abs(point_out - 0.45) < 0.05
    let points = points + 1
  end
  if point_gain < lowest
    let lowest = point_gain
  end
end
if points = 10
  let cm_gain_min_db = lowest
end
alter vref dc=0.45

* output swing, open loop with 20 mV of input difference
echo "erramp: output swing"
alter eservo gain=0
alter vdiff dc=0.02
op
let const.out_high_v = v(amp_out)
destroy all
alter vdiff dc=-0.02
op
let const.out_low_v = v(amp_out)
destroy all
alter vdiff dc=0
alter eservo gain=100

* bias current removed
echo "erramp: bias off"
alter ibias dc=0
op
let const.unbiased_supply_ua = -i(vsupply)*1e6
destroy all
alter ibias dc=10u

* release held low
* The held output must sit at the base plus a quarter of VOUT above it. The servo is stopped, so VOUT is 4 x SS.
echo "erramp: release low"
alter vrelease dc=0
alter eservo gain=0
op
let const.held_error_mv = abs(v(amp_out) - v(base) - (v(vout) - v(base))/4)*1000
echo "erramp: held output $&const.held_error_mv mV from the hold level"
let const.held_supply_ua = -i(vsupply)*1e6
destroy all

* figures
setplot const
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "cm_gain_min_db = $&cm_gain_min_db"
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
echo "held_error_mv = $&held_error_mv"
echo "held_supply_ua = $&held_supply_ua"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "unbiased_supply_ua = $&unbiased_supply_ua"
.endc
.end
