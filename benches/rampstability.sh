#!/bin/sh
# Ramp generator inner loops and input lag
set -e
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
header="${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
netlist="${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
failed=999

# The ramp resets with the clock, so these small-signal runs hold it in its discharge (reset high),
# where the V-to-I converter and the base follower carry their running currents, and hold the trim
# node at mid, where the steering pair splits the tail evenly. Each loop is broken at a gate: the gate
# goes to a new node that a 1 GH inductor ties to its old net for the operating point and a 1 F
# capacitor drives with the test signal.

# copy of the cell with one loop broken
# usage: broken LOOP_NET DEVICE_LINE_START NEW_LINE_START FILE
broken() {
  if ! grep -q "^$2" "$netlist"; then
    echo "rampstability: no line starts with '$2' in the netlist; the break point has moved"
    exit 1
  fi
  sed -e "s/^$2/$3/" \
      -e "s/^\.ends ramp/lloop_break $1 loop_gate 1e9\ncloop_inject loop_gate loop_source 1\nvloop_source loop_source vss dc 0 ac 1\nrtrim_hold trim mid 1\n.ends ramp/" \
      "$netlist" > "$4"
}

# copy with the steering tail's current brought out
probed() {
  if ! grep -q "^xsteer_tail steer_tail mirror vdd " "$netlist"; then
    echo "rampstability: the steering tail has moved"
    exit 1
  fi
  sed -e "s/^xsteer_tail steer_tail mirror vdd /xsteer_tail steer_tail mirror tail_supply /" \
      -e "s/^\.ends ramp/vtail_probe vdd tail_supply 0\nrtrim_hold trim mid 1\n.ends ramp/" \
      "$netlist" > "$1"
}

# deck around a copy
# usage: deck CELLS SOURCES ANALYSIS FILE
deck() {
  cat > "$4" <<EOF
* ramp stability run
.include $header
.include $1
vvin vin_source 0 dc {vin} $2
rvin vin_source vin 0.05
vvdd vdd 0 {vdd}
vfixture fixture 0 {vdd}
ibias fixture ibias 10u
vreset reset 0 {vdd}
xramp vin vdd 0 reset vdd ibias out base ramp
cload out 0 50f
.control
set num_threads=1
$3
.endc
.end
EOF
}

# loop gain and phase margin
# The loop gain is minus the return at the broken net over the drive at the new gate node.
loop_analysis() {
  cat <<EOF
op
let operating_base = v(base)
echo "rampstability: operating point, base \$&operating_base V"
ac dec 40 1e3 1e10
let gain = -v(xramp.$1)/v(xramp.loop_gate)
let magnitude = mag(gain)
let phase = 180/pi*cph(gain)
let crossing = -1
let phase_at = -999
meas ac crossing when magnitude=1 fall=1
meas ac phase_at find phase at=crossing
let margin = $failed
let crossover = $failed
if crossing > 0
  let margin = 180 + phase_at
  let crossover = crossing/1e6
end
let dc_gain = db(magnitude[0])
echo "$2_phase_margin_deg = \$&margin"
echo "$2_crossover_mhz = \$&crossover"
echo "$2_dc_gain_db = \$&dc_gain"
EOF
}

run() {
  echo "rampstability: $1"
  ngspice -b "$2" > "$3" 2>&1 || { cat "$3"; echo "rampstability: ngspice failed on $1"; exit 1; }
  if grep -q -i "error\|singular\|failed" "$3"; then
    grep -i "error\|singular\|failed" "$3"
    echo "rampstability: ngspice reported a failure on $1"
    exit 1
  fi
  grep "^[a-z_]* = " "$3" || true
}

# V-to-I loop, broken at the sense follower's gate
echo "rampstability: V-to-I loop"
broken sense "xsense_follower vss sense " "xsense_follower vss loop_gate " "$dir/converter.spice"
deck "$dir/converter.spice" "" "$(loop_analysis sense converter)" "$dir/converter.sp"
run "V-to-I loop gain" "$dir/converter.sp" "$dir/converter.log"

# base follower loop, broken at the sink's gate
echo "rampstability: base loop"
broken base_drive "xbase_sink base base_drive " "xbase_sink base loop_gate " "$dir/base.spice"
deck "$dir/base.spice" "" "$(loop_analysis base_drive base)" "$dir/base.sp"
run "base loop gain" "$dir/base.sp" "$dir/base.log"

# charging current behind VIN, and the base's impedance
# The delay of the charging current at 1 MHz is the lag that a 100 ns input edge sees.
echo "rampstability: input lag and base impedance"
probed "$dir/lag.spice"
deck "$dir/lag.spice" "ac 1" "$(cat <<EOF
ac dec 40 1e4 1e8
let transfer = v.xramp.vtail_probe#branch/v(vin)
let phase = cph(transfer)
meas ac lag_phase find phase at=1e6
let lag = -(lag_phase - phase[0])/(2*pi*1e6)*1e9
echo "vi_lag_ns = \$&lag"
EOF
)" "$dir/lag.sp"
run "input lag" "$dir/lag.sp" "$dir/lag.log"
deck "$dir/lag.spice" "" "$(cat <<EOF
ac dec 40 1e4 1e8
let impedance = mag(v(base))
meas ac base_ohms find impedance at=1e6
let low = impedance[0]
echo "base_impedance_ohms = \$&base_ohms"
echo "base_impedance_dc_ohms = \$&low"
EOF
)" "$dir/impedance.sp"
sed -i 's/^cload out 0 50f/cload out 0 50f\nitest 0 base dc 0 ac 1/' "$dir/impedance.sp"
run "base impedance" "$dir/impedance.sp" "$dir/impedance.log"
