pelbuck start-up at full width, sequencer acting
.param wsel=3
.param vout_start=0
.param load_ohms=12
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include startup_body.spice
.end
