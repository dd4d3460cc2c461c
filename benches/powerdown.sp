pelbuck power-down current from the input rail, every enable low
.param vref_value=0.9
.param load_ohms=12
.param il0=0
.param bulk_cap=4.7u
.param step_time=1
.param step_size=0
.param inject=0
.param enabled=0
.param wsel=0
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

.control
set num_threads=1
save i(vmeasvin) i(vmeasvdd)
tran 1n 3u
let input_current = -999
let control_current = -999
meas tran input_current avg i(vmeasvin) from=2u to=3u
meas tran control_current avg i(vmeasvdd) from=2u to=3u
let input_current_ua = 1e6*input_current
let control_current_ua = 1e6*control_current
if input_current = -999
  let input_current_ua = 999
end
echo "input_current_ua = $&input_current_ua"
echo "control_current_ua = $&control_current_ua"
.endc
.end
