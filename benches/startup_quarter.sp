pelbuck start-up with 25% width selected at 50 mA, sequencer acting
.param wsel=0
.param vout_start=0
* 25% width is meant for light load, so the output draws 50 mA here.
.param load_ohms=36
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include startup_body.spice
.end
