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
* The transient starts from an operating point in which these nodes are held. The soft-start divider
* loads VREF through 1 kohm, so SS is VREF x 200/401. The clock's first edge comes 5 ns in, so the
* ramp and its held peak (three quarters of the ramp above its base) start where they stand 5 ns
* before a reset, and the inductor current where it stands 15.6 ns before the switch node next
* rises, set by holding SW a DCR drop above VOUT. VC, the network capacitors, the error
* amplifier's tail and drive and the ramp's servo are held near their settled values at typical;
* without the servo held, the operating point would leave it at a rail, because the ramp is not
* reset during it. VC is taken as the ramp base plus 0.84 of a quarter of VOUT and its resistive
* drop, a fit to the settled loop at typical; the error it leaves at other corners settles in the
* first 6 us.
.param settled_ss={vref_value*200/401}
.param settled_vc={vdd/12+0.84*(settled_ss+0.04)}
.param settled_trim=0.63
.param ramp_base={vdd/12}
.param ramp_start={ramp_base+vin/4*0.73}
.param start_il={il0-0.5*(vin-4*settled_ss)*4*settled_ss/vin/(470n*20e6)+4*settled_ss*15.6n/470n}
.ic v(vout)={enabled*4*settled_ss} v(xfilter.cap)={enabled*4*settled_ss} v(vin_board)={vin}
+ v(vin_pin)={vin} v(vin_source)={vin} v(sense)={enabled*4*settled_ss} v(vdd_board)={vdd}
+ v(vdd_pin)={vdd} v(xdut.ss)={settled_ss} v(xdut.fb)={settled_ss} v(xdut.xcompnet.mid2)={settled_ss}
+ v(xdut.xcompnet.mid3)={settled_ss} v(xdut.vc)={settled_vc} v(xdut.xerramp.first)={vdd-0.68}
+ v(xdut.xerramp.tail)={settled_ss+0.65} v(xdut.xramp.trim)={settled_trim}
+ v(sw)={enabled*(4*settled_ss+0.08*start_il)} v(xdut.ramp)={ramp_start}
+ v(xdut.xramp.sample)={ramp_base+0.75*(ramp_start-ramp_base)} v(xdut.xramp.peak)={ramp_base+0.15*vin}
