pelbuck loop gain by injection, 1.8 V at 150 mA, full width
* Four 10 mV tones at 0.5, 0.75, 1.0 and 1.25 MHz are injected in series with the output sense. Each
* is demodulated on both sides of the injection over one whole period of the 250 kHz grid.
.param vref_value=0.9
.param load_ohms=12
.param il0=0.15
.param bulk_cap=4.7u
.param step_time=1
.param step_size=0
.param inject=10m
.param enabled=1
.param wsel=3
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

.control
set num_threads=1
save v(vout) v(sense)

* 2.5 us for the tones' onset to ring out, then 4 us demodulated
tran 1n 6.5u 2.5u
linearize v(vout) v(sense)

.include loop.control
.endc
.end
