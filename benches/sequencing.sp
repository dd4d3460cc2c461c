pelbuck supply sequencing with every enable low, VIN first and VDD first
.options method=gear
.param vdd_first=0
.param vin_start={vdd_first ? 15u : 0}
.param vdd_start={vdd_first ? 0 : 15u}
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice

* rails: the first rises in 10 us, the second 15 us later over 20 us
vsupply vin_source 0 pwl(0 0 {vin_start} 0 {vin_start+(vdd_first ? 20u : 10u)} {vin})
rsupply vin_source vin_pin 0.05
cbulk vin_pin 0 4.7u
vddsource vdd_source 0 pwl(0 0 {vdd_start} 0 {vdd_start+(vdd_first ? 10u : 20u)} {vdd})
xvddsupply vdd_source vdd_pin vddsupply

* inputs low
* The clock is held low: with drv_en low the PWM latch cannot set, so a running clock would only
* add simulation time.
vclock clock_source 0 0
rclock clock_source clk 50
vreference vref_source 0 0.9
rreference vref_source vref 1k
vsequencer sequencer_off 0 0
rsequencer sequencer_off sequencer_pin 100

xdut vin_pin vdd_pin 0 0 sw vout vref clk sequencer_pin sequencer_pin sequencer_pin sequencer_pin
+ sequencer_pin sequencer_pin sequencer_pin supply_ok pelbuck
xfilter sw vout outputfilter il0=0
rload vout 0 12

.control
set num_threads=1
save v(vin_pin) v(xdut.xpowerpath.pgate0) v(xdut.xpowerpath.pgate1) v(xdut.xpowerpath.pgate2)
+ v(xdut.xpowerpath.pgate3) v(xdut.xpowerpath.ngate0) v(xdut.xpowerpath.ngate1)
+ v(xdut.xpowerpath.ngate2) v(xdut.xpowerpath.ngate3)
set worst_drive = 0
foreach order 0 1
  alterparam vdd_first=$order
  reset
  tran 5n 40u uic
  let high_drive = max(v(vin_pin)-v(xdut.xpowerpath.pgate0), v(vin_pin)-v(xdut.xpowerpath.pgate1))
  let high_drive = max(high_drive, v(vin_pin)-v(xdut.xpowerpath.pgate2))
  let high_drive = max(high_drive, v(vin_pin)-v(xdut.xpowerpath.pgate3))
  let low_drive = max(v(xdut.xpowerpath.ngate0), v(xdut.xpowerpath.ngate1))
  let low_drive = max(low_drive, v(xdut.xpowerpath.ngate2))
  let low_drive = max(low_drive, v(xdut.xpowerpath.ngate3))
  let drive = max(vecmax(high_drive), vecmax(low_drive))
  echo "order $order (1 = VDD first): largest gate drive $&drive V"
  let previous = $worst_drive
  if drive > previous
    set worst_drive = "$&drive"
  end
end
echo "max_gate_drive_v = $worst_drive"
.endc
.end
