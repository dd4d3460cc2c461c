#!/bin/sh
# Sequencer reset and enable-order test in Icarus
set -e
out="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$out"
echo "compiling the reset test"
iverilog -g2012 -o "$out/seqreset.vvp" benches/seqreset.sv rtl/sequencer.sv
echo "running the reset test"
vvp -n "$out/seqreset.vvp"
