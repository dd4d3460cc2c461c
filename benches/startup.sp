pelbuck start-up, sequencer acting
* Full width from 0 V at 150 mA by default. The review's rows set vout_start = 1.1 and 1.7 for starts into a
* pre-biased output, and wsel = 0 with load_ohms = 36 for a start with 25% width selected at 50 mA,
* the load that 25% width is meant for.
.param wsel=3
.param vout_start=0
.param load_ohms=12
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include startup_body.spice
.end
