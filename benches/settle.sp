pelbuck settled levels for the steady-state benches
* One run of one steady-state case from the present start levels. The state is read 5 ns before a
* clock edge at 3 us and 4 us, the phase at which the benches start, and what is left of the
* loop's slow tail is taken out by extrapolation: the output's averages over the five periods
* before 2, 3 and 4 us give the tail's decay per microsecond, r, and each level is the value at
* 4 us plus its last change times r/(1-r). Where r is between 0 and 0.1 or above 0.85 the tail
* is too small to measure, and the slow pole of 1.8 us stands in. Where r is below 0 the averages
* turn: the output rings about its level rather than decaying towards it, and the state at 4 us
* stands as it is (fast_hot, whose output filter rings for microseconds).
.param vref_value=0.9
.param load_ohms=12
.param il0=0.15
.param bulk_cap=4.7u
.param step_time=1
.param step_size=0
.param inject=0
.param enabled=1
.param wsel=3
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

.control
set num_threads=1

* tolerances of the bench that starts from these levels
.include accurate.control
save v(vout) v(xfilter.cap) i(l.xfilter.linductor) v(xdut.ss) v(xdut.fb) v(xdut.xcompnet.mid2)
+ v(xdut.xcompnet.mid3) v(xdut.vc) v(xdut.xerramp.first) v(xdut.xerramp.tail) v(xdut.xramp.trim)
+ v(xdut.xramp.trim_integral) v(xdut.ramp) v(xdut.xramp.sample) v(xdut.xramp.peak)
+ v(xdut.xramp.target_full) v(xdut.ramp_base) v(xdut.xramp.base_drive)
tran 1n 4u

* tail's decay per microsecond
let average2 = -999
let average3 = -999
let average4 = -999
meas tran average2 avg v(vout) from=1.75u to=2u
meas tran average3 avg v(vout) from=2.75u to=3u
meas tran average4 avg v(vout) from=3.75u to=4u
let decay = 0.574
if abs(average3 - average2) gt 1e-5
  let decay = (average4 - average3)/(average3 - average2)
end
if decay lt 0.1
  if decay ge 0
    let decay = 0.574
  end
end
if decay gt 0.85
  let decay = 0.574
end
if decay lt 0
  let decay = 0
end
let gain = decay/(1 - decay)
let late_drift_mv = 1000*(average4 - average3)
echo "late_drift_mv = $&late_drift_mv"
echo "tail_decay = $&decay"

* levels at 4 us, extrapolated
let at3 = 999
let at4 = 999
meas tran at3 find v(vout) at=3u
meas tran at4 find v(vout) at=4u
let level_vout = at4 + gain*(at4 - at3)
echo "level_vout = $&level_vout"
let at3 = 999
let at4 = 999
meas tran at3 find v(xfilter.cap) at=3u
meas tran at4 find v(xfilter.cap) at=4u
let level_cap = at4 + gain*(at4 - at3)
echo "level_cap = $&level_cap"
let at3 = 999
let at4 = 999
meas tran at3 find i(l.xfilter.linductor) at=3u
meas tran at4 find i(l.xfilter.linductor) at=4u
let level_il = at4 + gain*(at4 - at3)
echo "level_il = $&level_il"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.ss) at=3u
meas tran at4 find v(xdut.ss) at=4u
let level_ss = at4 + gain*(at4 - at3)
echo "level_ss = $&level_ss"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.fb) at=3u
meas tran at4 find v(xdut.fb) at=4u
let level_fb = at4 + gain*(at4 - at3)
echo "level_fb = $&level_fb"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xcompnet.mid2) at=3u
meas tran at4 find v(xdut.xcompnet.mid2) at=4u
let level_mid2 = at4 + gain*(at4 - at3)
echo "level_mid2 = $&level_mid2"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xcompnet.mid3) at=3u
meas tran at4 find v(xdut.xcompnet.mid3) at=4u
let level_mid3 = at4 + gain*(at4 - at3)
echo "level_mid3 = $&level_mid3"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.vc) at=3u
meas tran at4 find v(xdut.vc) at=4u
let level_vc = at4 + gain*(at4 - at3)
echo "level_vc = $&level_vc"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xerramp.first) at=3u
meas tran at4 find v(xdut.xerramp.first) at=4u
let level_first = at4 + gain*(at4 - at3)
echo "level_first = $&level_first"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xerramp.tail) at=3u
meas tran at4 find v(xdut.xerramp.tail) at=4u
let level_tail = at4 + gain*(at4 - at3)
echo "level_tail = $&level_tail"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xramp.trim) at=3u
meas tran at4 find v(xdut.xramp.trim) at=4u
let level_trim = at4 + gain*(at4 - at3)
echo "level_trim = $&level_trim"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xramp.trim_integral) at=3u
meas tran at4 find v(xdut.xramp.trim_integral) at=4u
let level_trim_integral = at4 + gain*(at4 - at3)
echo "level_trim_integral = $&level_trim_integral"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.ramp) at=3u
meas tran at4 find v(xdut.ramp) at=4u
let level_ramp = at4 + gain*(at4 - at3)
echo "level_ramp = $&level_ramp"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xramp.sample) at=3u
meas tran at4 find v(xdut.xramp.sample) at=4u
let level_sample = at4 + gain*(at4 - at3)
echo "level_sample = $&level_sample"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xramp.peak) at=3u
meas tran at4 find v(xdut.xramp.peak) at=4u
let level_peak = at4 + gain*(at4 - at3)
echo "level_peak = $&level_peak"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xramp.target_full) at=3u
meas tran at4 find v(xdut.xramp.target_full) at=4u
let level_target = at4 + gain*(at4 - at3)
echo "level_target = $&level_target"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.ramp_base) at=3u
meas tran at4 find v(xdut.ramp_base) at=4u
let level_base = at4 + gain*(at4 - at3)
echo "level_base = $&level_base"
let at3 = 999
let at4 = 999
meas tran at3 find v(xdut.xramp.base_drive) at=3u
meas tran at4 find v(xdut.xramp.base_drive) at=4u
let level_base_drive = at4 + gain*(at4 - at3)
echo "level_base_drive = $&level_base_drive"
.endc
.end
