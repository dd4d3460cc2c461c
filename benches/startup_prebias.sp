pelbuck start-up into an output pre-biased at 1.1 V, sequencer acting
.param wsel=3
.param vout_start=1.1
.param load_ohms=12
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include startup_body.spice
.end
