pelbuck start-up with 25% width selected, sequencer acting
.param wsel=0
.param vout_start=0
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include startup_body.spice
.end
