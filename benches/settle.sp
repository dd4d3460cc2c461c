pelbuck settled levels for the steady-state benches
* One long run of one steady-state case from the present start levels. The levels printed are
* those 5 ns before a clock edge at 6 us, the phase at which the benches start.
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
save v(vout) v(xfilter.cap) i(l.xfilter.linductor) v(xdut.ss) v(xdut.fb) v(xdut.xcompnet.mid2)
+ v(xdut.xcompnet.mid3) v(xdut.vc) v(xdut.xerramp.first) v(xdut.xerramp.tail) v(xdut.xramp.trim)
+ v(xdut.xramp.trim_integral) v(xdut.ramp) v(xdut.xramp.sample) v(xdut.xramp.peak)
+ v(xdut.xramp.target_full) v(xdut.xramp.base)
tran 0.5n 6u

* convergence over the last microsecond
let vout_early = -999
let vout_late = 999
meas tran vout_early avg v(vout) from=5u to=5.5u
meas tran vout_late avg v(vout) from=5.5u to=6u
let late_drift_mv = 1000*(vout_late - vout_early)
echo "late_drift_mv = $&late_drift_mv"

* levels at the end
let level_vout = -999
meas tran level_vout find v(vout) at=6u
echo "level_vout = $&level_vout"
let level_cap = -999
meas tran level_cap find v(xfilter.cap) at=6u
echo "level_cap = $&level_cap"
let level_il = -999
meas tran level_il find i(l.xfilter.linductor) at=6u
echo "level_il = $&level_il"
let level_ss = -999
meas tran level_ss find v(xdut.ss) at=6u
echo "level_ss = $&level_ss"
let level_fb = -999
meas tran level_fb find v(xdut.fb) at=6u
echo "level_fb = $&level_fb"
let level_mid2 = -999
meas tran level_mid2 find v(xdut.xcompnet.mid2) at=6u
echo "level_mid2 = $&level_mid2"
let level_mid3 = -999
meas tran level_mid3 find v(xdut.xcompnet.mid3) at=6u
echo "level_mid3 = $&level_mid3"
let level_vc = -999
meas tran level_vc find v(xdut.vc) at=6u
echo "level_vc = $&level_vc"
let level_first = -999
meas tran level_first find v(xdut.xerramp.first) at=6u
echo "level_first = $&level_first"
let level_tail = -999
meas tran level_tail find v(xdut.xerramp.tail) at=6u
echo "level_tail = $&level_tail"
let level_trim = -999
meas tran level_trim find v(xdut.xramp.trim) at=6u
echo "level_trim = $&level_trim"
let level_trim_integral = -999
meas tran level_trim_integral find v(xdut.xramp.trim_integral) at=6u
echo "level_trim_integral = $&level_trim_integral"
let level_ramp = -999
meas tran level_ramp find v(xdut.ramp) at=6u
echo "level_ramp = $&level_ramp"
let level_sample = -999
meas tran level_sample find v(xdut.xramp.sample) at=6u
echo "level_sample = $&level_sample"
let level_peak = -999
meas tran level_peak find v(xdut.xramp.peak) at=6u
echo "level_peak = $&level_peak"
let level_target = -999
meas tran level_target find v(xdut.xramp.target_full) at=6u
echo "level_target = $&level_target"
let level_base = -999
meas tran level_base find v(xdut.xramp.base) at=6u
echo "level_base = $&level_base"
.endc
.end
