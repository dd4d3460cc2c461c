pelbuck line step, 3.3 V to 3.6 V in 100 ns at 150 mA
* The board capacitor is left out so that the 100 ns edge reaches the VIN pin itself.
.param vref_value=0.9
.param load_ohms=12
.param il0=0.15
.param bulk_cap=1p
.param step_time=1.5u
.param step_size=0.3
.param inject=0
.param enabled=1
.param wsel=3
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

.control
set num_threads=1
save v(vout) v(vin_pin)

* settled start, step at 1.5 us, after the start's own transient
tran 1n 3.5u
let step_time = 1.5u
let stop_time = 3.5u
.include linestep.control
.endc
.end
