* Steady state with the sequencer outputs held on
* Parameters from the including deck: vref_value, load_ohms, il0, wsel, bulk_cap, step_time,
* step_size, inject (the amplitude of each injected tone) and enabled (1 for on, 0 for power-down).

* integration
* Trapezoidal integration leaves a slowly decaying false current in the kit's MOS charge model,
* so the Gear method is used.
.options method=gear klu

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

* start near the operating point
* The transient starts from an operating point in which these nodes are held. The soft-start
* divider loads VREF through 1 kohm, so SS is VREF x 200/401, and FB and VOUT/4 start there. The
* clock's first edge comes 5 ns in, so the ramp, its sample, its held peak and its target start
* where they stand 5 ns before a reset, and the inductor current where it stands 15.6 ns before
* the switch node next rises, set by holding SW a DCR drop above VOUT. VC, the network
* capacitors, the error amplifier's tail and drive, and the ramp's servo and base are held too.
* Without the servo held, the operating point would leave it at a rail, because the ramp is not
* reset during it; and the operating point sends the ramp current into the hold on the ramp
* instead of through the base resistor, so the base would start 0.2 V low. The servo's
* integrating capacitor is held with the trim node, and the levels are fitted to the settled loop
* at the four corners; the servo trim and the amplifier's nodes follow the process, which the
* corner's VDD marks. A level that is off still kicks the type-III loop into its slow tail, of
* about 1 us, so the benches settle for 1.5 to 3 us before they measure.
.param settled_ss={vref_value*200/401}
.param settled_vc={vdd/12+(vdd < 1.8 ? 0.84+0.117*(1.8-vdd) : 0.84-0.089*(vdd-1.8))*(settled_ss+0.04)}
.param settled_trim={vdd < 1.8 ? 0.63-1.78*(1.8-vdd) : 0.63+1.29*(vdd-1.8)}
.param settled_first={vdd < 1.8 ? 1.12-0.92*(1.8-vdd) : 1.12+1.59*(vdd-1.8)}
.param settled_tail={vdd < 1.8 ? settled_ss+0.65-0.33*(1.8-vdd) : settled_ss+0.65-0.67*(vdd-1.8)}
.param settled_base={vin*(0.047-0.038*(vdd-1.8))}
.param settled_ramp={settled_base+vin*(0.16+0.1*(vdd-1.8))}
.param settled_sample={settled_base+0.725*(settled_ramp-settled_base)}
.param settled_held={settled_base+vin*(0.14+0.078*(vdd-1.8))}
.param settled_target={settled_base+vin*(0.21+0.11*(vdd-1.8))}
.param start_il={il0-0.5*(vin-4*settled_ss)*4*settled_ss/vin/(470n*20e6)+4*settled_ss*15.6n/470n}
.ic v(vout)={enabled*4*settled_ss} v(xfilter.cap)={enabled*4*settled_ss} v(vin_board)={vin}
+ v(vin_pin)={vin} v(vin_source)={vin} v(sense)={enabled*4*settled_ss} v(vdd_board)={vdd}
+ v(vdd_pin)={vdd} v(xdut.ss)={settled_ss} v(xdut.fb)={settled_ss} v(xdut.xcompnet.mid2)={settled_ss}
+ v(xdut.xcompnet.mid3)={settled_ss} v(xdut.vc)={settled_vc} v(xdut.xerramp.first)={settled_first}
+ v(xdut.xerramp.tail)={settled_tail} v(xdut.xramp.trim)={settled_trim}
+ v(xdut.xramp.trim_integral)={settled_trim}
+ v(sw)={enabled*(4*settled_ss+0.08*start_il)} v(xdut.ramp)={settled_ramp}
+ v(xdut.xramp.sample)={settled_sample} v(xdut.xramp.peak)={settled_held}
+ v(xdut.xramp.target_full)={settled_target} v(xdut.ramp_base)={settled_base}
