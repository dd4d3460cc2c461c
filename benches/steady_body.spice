* Steady state with the sequencer outputs held on
* Parameters from the including deck: vref_value, load_ohms, il0, wsel, bulk_cap, step_time,
* step_size, inject (the amplitude of each injected tone) and enabled (1 for on, 0 for power-down).

* integration
* Trapezoidal integration leaves a slowly decaying false current in the kit's MOS charge model,
* so the Gear method is used. The default charge tolerance of 10 fC leaves the femtofarad nodes of
* the ramp's sampler and of the logic without step control: the pulse width then moved with the
* time step, and the output of a 2 us heavy run ended 12 mV apart at steps of 0.5 and 1 ns. At
* 1 fC the two agree within 0.3 mV. A device whose terminal voltages moved by less than the
* tolerances keeps its last evaluation (bypass), which saves about a quarter of the evaluations.
.options method=gear klu chgtol=1e-15 bypass=1

* tighter tolerance of the efficiency runs
* These options still leave a slow wander of the output of several millivolts at fast_hot. The
* runs whose efficiency is judged set this relative tolerance through accurate.control: 1e-4 holds
* the heavy case at 3.3 V under 0.5 mV, and the light case, which wandered by 0.53 mV there, needs
* 5e-5. Zero keeps the options above, for the heavy case at the corner's own VIN, which judges
* only regulation, and for the line-step (no board capacitor) and loop (tones) runs.
vtolerance tolerance_flag 0 {bulk_cap < 1n || inject > 0 ? 0 : load_ohms > 18 ? 5e-5 :
+ abs(vin-3.3) < 0.05 ? 1e-4 : 0}
rtolerance tolerance_flag 0 1meg

* input rail through 50 mohm
vsupply vin_source 0 pwl(0 {vin} {step_time} {vin} {step_time+100n} {vin+step_size})
rsupply vin_source vin_board 0.05
cbulk vin_board 0 {bulk_cap}
vmeasvin vin_board vin_pin 0

* control supply
vddsource vdd_source 0 {vdd}
xvddsupply vdd_source vdd_board vddsupply
vmeasvdd vdd_board vdd_pin 0

* clock and reference
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
vreference vref_source 0 {vref_value}
rreference vref_source vref 1k

* sequencer outputs at their on levels, or all low
vsequencer sequencer_on 0 {enabled*vdd}
rsequencer sequencer_on sequencer_pin 100
vsegment1 segment1_source 0 {wsel >= 1 ? enabled*vdd : 0}
vsegment2 segment2_source 0 {wsel >= 2 ? enabled*vdd : 0}
vsegment3 segment3_source 0 {wsel >= 3 ? enabled*vdd : 0}
rsegment1 segment1_source seg_en1 100
rsegment2 segment2_source seg_en2 100
rsegment3 segment3_source seg_en3 100

* macro, filter and load
xdut vin_pin vdd_pin 0 0 sw sense vref clk sequencer_pin sequencer_pin sequencer_pin sequencer_pin
+ seg_en1 seg_en2 seg_en3 supply_ok pelbuck
xfilter sw vout outputfilter il0={il0}

* loop injection in series with the output sense, four tones on a 250 kHz grid
vtone1 vout tone1 sin(0 {inject} 500k)
vtone2 tone1 tone2 sin(0 {inject} 750k)
vtone3 tone2 tone3 sin(0 {inject} 1000k)
vtone4 tone3 sense sin(0 {inject} 1250k)
vmeasload vout load 0
rload load 0 {load_ohms}

* start at the settled state
* The transient starts from an operating point in which the slow nodes are held at the levels that
* a settling run of the same case reached 5 ns before a clock edge (settled_levels.spice), and the
* clock's first edge comes 5 ns in. The inductor current is set by holding SW its DCR drop above
* the output. Without the ramp servo held, the operating point would leave it at a rail, because
* the ramp is not reset during it. The ramp base's follower is a loop of its own, so the base and
* its sink's gate are both held: holding the base alone left that gate at a rail, and the base
* rose by 90 mV in the first period; holding the gate alone left the base 55 mV low at fast_hot,
* because the operating point has no ramp discharge for the sink to carry.
* The dead-time block's start latch is set, as in a converter that has switched before; the
* operating point leaves it clear, which holds the low side off for the first 15 ns, and the body
* diode then takes about 23 mA from the coil.
.include settled_levels.spice
.ic v(vout)={enabled*settled_vout} v(xfilter.cap)={enabled*settled_cap} v(vin_board)={vin}
+ v(vin_pin)={vin} v(vin_source)={vin} v(sense)={enabled*settled_vout} v(vdd_board)={vdd}
+ v(vdd_pin)={vdd} v(xdut.ss)={settled_ss} v(xdut.fb)={settled_fb}
+ v(xdut.xcompnet.mid2)={settled_mid2} v(xdut.xcompnet.mid3)={settled_mid3}
+ v(xdut.vc)={settled_vc} v(xdut.xerramp.first)={settled_first}
+ v(xdut.xerramp.tail)={settled_tail} v(xdut.xramp.trim)={settled_trim}
+ v(xdut.xramp.trim_integral)={settled_trim_integral}
+ v(sw)={enabled*(settled_vout+0.08*settled_il)} v(xdut.ramp)={settled_ramp}
+ v(xdut.xramp.sample)={settled_sample} v(xdut.xramp.peak)={settled_peak}
+ v(xdut.xramp.target_full)={settled_target} v(xdut.ramp_base)={settled_base}
+ v(xdut.xramp.base_drive)={settled_base_drive}
+ v(xdut.xpowerpath.xdeadtime.started)={enabled*vin}
