* Ramp generator
.subckt ramp vin vdd vss reset en ibias out base

* bias
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 4/2 diode: ibias sits near 0.75 V, far below VDD - 0.3 V
xbias_copy pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 5 uA into the PMOS bias diode
xbias_pmos pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ lvt 4/2 diode: the standard pfet_01v8 needs 1.3 V

* enable inverter
xdisable_n disable en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ minimum logic
xdisable_p disable en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ minimum logic

* VIN divider, seven units over one
* The thick switch sits above the tap, so with en low the tap falls to 0 V through the bottom unit and no thin gate sees VIN.
* Short units keep the string's own distributed capacitance from delaying the tap: the 82.5 kohm units of the first
* build made the tap lag a 100 ns VIN edge by 25 ns, these by 4 ns.
xdivider1 vin divider1 vss sky130_fd_pr__res_high_po w=1 l=63 $ 20.6 kohm units: 20 uA from VIN at 3.3 V; a sixteenth of the 82.5 kohm units' own RC
xdivider2 divider1 divider2 vss sky130_fd_pr__res_high_po w=1 l=63 $ divider unit
xdivider3 divider2 divider3 vss sky130_fd_pr__res_high_po w=1 l=63 $ divider unit
xdivider4 divider3 divider4 vss sky130_fd_pr__res_high_po w=1 l=63 $ divider unit
xdivider5 divider4 divider5 vss sky130_fd_pr__res_high_po w=1 l=63 $ divider unit
xdivider6 divider5 divider6 vss sky130_fd_pr__res_high_po w=1 l=63 $ divider unit
xdivider7 divider6 divider_top vss sky130_fd_pr__res_high_po w=1 l=63 $ divider unit
xdivider_switch divider_top en tap vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81 $ thick 40/0.5: Ron under 0.2% of the string at ss, -40 C
xdivider8 tap vss vss sky130_fd_pr__res_high_po w=1 l=63 $ bottom unit: tap = VIN/8

* VIN/8 to current
* PMOS followers lift both inputs by one gate voltage, so an NMOS pair can compare them near 0.4 V.
xtap_shift_source tap_shifted pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 2.5 uA
xtap_follower vss tap tap_shifted tap_shifted sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ own well tied to the source: no body effect
xsense_shift_source sense_shifted pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 2.5 uA, matched to the tap side
xsense_follower vss sense sense_shifted sense_shifted sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ matched follower
xconverter_tail converter_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 10 uA tail: the loop crosses over at 22 to 31 MHz
xconverter_input1 converter_load tap_shifted converter_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ lvt pair, 1.2 V common mode at ss, -40 C
xconverter_input2 converter_gate sense_shifted converter_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ lvt pair
xconverter_load1 converter_load converter_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ W/L of 2: weak inversion keeps the pair saturated at ss, -40 C; a quarter of the 8/4 gate keeps the mirror pole well above the crossover
xconverter_load2 converter_gate converter_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ matched load
xconverter_compensation converter_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF dominant pole
xconverter_off converter_gate disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ minimum switch: holds the follower off while en is low
xconverter_follower mirror converter_gate sense vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6 $ lvt 10/1: low gate voltage keeps converter_gate inside the load range
xconverter_resistor sense vss vss sky130_fd_pr__res_high_po w=1 l=126 $ R1 41 kohm: 10 uA at VIN 3.3 V
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.6 as=3.6 pd=24.6 ps=24.6 $ 12/1.5 at 0.25 V of overdrive: a seventh of the 32/4 gate, so the charging current follows the converter within 5 ns

* target, base plus VIN/4 times the ramp's share of the period
* The VIN current reaches the target only while the discharge is off, and is dumped through the discharge switch
* otherwise, so the target falls with the pulse width as the ramp's rise time does. The servo compares the held
* peak, scaled by 3/4, with the tap three quarters up the string.
xtarget_copy feed mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.6 as=3.6 pd=24.6 ps=24.6 $ unit copy of the VIN current, matched to the diode
xtarget_switch feed clear target_full vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ lvt gate, passes 10 uA with 30 mV
xdump_switch feed clear out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ turns off with the discharge switch, from the same level
xtarget_resistor1 target_full target vss sky130_fd_pr__res_high_po w=1 l=63 $ R1/2 units: 2 R1 carrying VIN/8/R1 gives VIN/4
xtarget_resistor2 target target_middle1 vss sky130_fd_pr__res_high_po w=1 l=63 $ R1/2 unit
xtarget_resistor3 target_middle1 target_middle2 vss sky130_fd_pr__res_high_po w=1 l=63 $ R1/2 unit
xtarget_resistor4 target_middle2 base vss sky130_fd_pr__res_high_po w=1 l=63 $ R1/2 unit
xtarget_capacitor target_full base sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF: 37 ns with 2 R1, the target settles to 2% in 150 ns

* mid reference for the steering pair
xmid_replica mid mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ replica at four times the pair's density leaves the tail 0.35 V
xmid_sink mid ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 5 uA

* steered charging current
xsteer_tail steer_tail mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=14.4 as=14.4 pd=96.6 ps=96.6 $ four units of the diode: 40 uA at VIN 3.3 V
xsteer_ramp out trim steer_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.4 as=2.4 pd=16.6 ps=16.6 $ 8/2 strong inversion: the split is linear over 0.6 V of trim
xsteer_dump vss mid steer_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.4 as=2.4 pd=16.6 ps=16.6 $ matched to the ramp side

* ramp capacitor and discharge
xramp_capacitor out base sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, with 0.2 pF from the divider
xdischarge out clear base vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=3 as=3 pd=20.6 ps=20.6 $ 10/0.15: 0.2 ns time constant with 1 pF
xdischarge_idle out disable base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ holds the ramp at the base while en is low

* reset timing
* Edges of 0.1 ns or more keep the inverter outputs within 15 mV of the rails at 1.98 V, so a sharper reset edge is
* first softened by the input resistor.
xreset_resistor reset reset_soft vss sky130_fd_pr__res_high_po w=1 l=92 $ 30 kohm with the gates: 0.1 ns
xreset_n reset_n reset_soft vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ minimum logic: small overlap capacitance
xreset_p reset_n reset_soft vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.25 as=0.25 pd=2.4 ps=2.4 $ minimum logic
xreset_load reset_n vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF slows the edge
xdelayed_n delayed reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ minimum logic
xdelayed_p delayed reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.25 as=0.25 pd=2.4 ps=2.4 $ minimum logic
xdelayed_load delayed vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF slows the edge

* discharge gate
* clear rises one stage after the track switch has opened and falls 2 ns after the pulse, sharply, so that the
* divider's reset switch stays on until the sample capacitor has emptied through it, and the discharge, the divider
* reset and the target's dump turn off together. The restart switch empties delayed_slow within the pulse, so the
* delay does not shrink with a short pulse.
xclear_resistor reset_n delayed_slow vss sky130_fd_pr__res_high_po w=0.5 l=220 $ 150 kohm
xclear_capacitor delayed_slow vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF: 3 ns
xclear_restart delayed_slow delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ empties delayed_slow at the start of the pulse
xclear_p clear delayed_slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ starts the discharge
xclear_n clear delayed_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.25 as=0.25 pd=2.4 ps=2.4 $ weak pull-down: the 0.8 ns fall lets the switches' channel charge drain to the base

* scaled ramp and its held peak
* A capacitive divider gives three quarters of the ramp above the base with no switch in its path, so nothing lags
* the ramp. The switches see at most 0.8 V, where NMOS devices still conduct at VDD 1.62 V and -40 C.
xscale_top out scaled sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85 $ 870 fF: three times the sample capacitor and its switches, trimmed to centre the corners on a base that holds still
xscale_reset scaled clear base vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=3 as=3 pd=20.6 ps=20.6 $ holds the divider at the base during the discharge: 0.3 ns with 1 pF
xtrack scaled reset_n sample vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ opens at the reset edge, closes again while the discharge still holds the divider
xsample_capacitor sample base sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 250 fF, the divider's lower leg
xtransfer sample reset_soft peak vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.25 as=0.25 pd=2.4 ps=2.4 $ standard Vt: an lvt switch leaks 7 nA at 105 C
xtransfer_dummy peak reset_n peak vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ half-size dummy takes back the charge the transfer switch leaves
xpeak_capacitor peak base sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF: the held peak moves 4/5 of the way each cycle

* peak against target into the trim node
* The degeneration resistor sets the loop gain per cycle. Both sides of the pair work into diodes at the same
* voltage and the difference is rebuilt at the trim node by long mirrors, so the trim node can sit anywhere from
* 0.2 V to VDD - 0.2 V without upsetting the balance. The two range devices act only on large errors: one feeds
* ramp current into the trim node when the ramp runs far above its target, the other pulls the trim node down when
* it sits far above the held peak.
xservo_tail1 servo_source1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.96 as=0.96 pd=7.8 ps=7.8 $ 4 uA per side: the trim moves 0.2 V per cycle on a starved ramp
xservo_tail2 servo_source2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.96 as=0.96 pd=7.8 ps=7.8 $ 4 uA per side
xservo_degeneration servo_source1 servo_source2 vss sky130_fd_pr__res_high_po w=0.5 l=293 $ 200 kohm: a small step overshoots 8% at fast_hot, where 150 kohm gave 20%
xservo_input1 servo_down peak servo_source1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ lvt PMOS pair: inputs near 0.6 V
xservo_input2 servo_up target servo_source2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ lvt PMOS pair
xservo_down_diode servo_down servo_down vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ long mirrors keep the output current independent of the trim voltage
xservo_down trim servo_down vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ weak inversion: sinks the peak side's current down to a trim of 0.2 V
xservo_up_diode servo_up servo_up vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ matched to the peak side
xservo_up_copy servo_turn servo_up vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ target side's current, turned up through the PMOS mirror
xservo_turn_diode servo_turn servo_turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ long PMOS mirror
xservo_up trim servo_turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ sources the target side's current into the trim node
xoverrange trim target_full out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ off unless the ramp runs 0.3 V or more above its target
xunderrange vss peak trim vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ off unless the trim sits 0.4 V or more above the held peak
xtrim_capacitor trim_integral vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF: 1 pF rang for ten cycles (44% overshoot) at slow transistors with low R and C; returned to VDD as the steering pair is
xtrim_step trim trim_integral vss sky130_fd_pr__res_high_po w=1 l=72 $ 23 kohm: a step of half the cycle's correction damps the fast corners
xpreset trim disable mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ presets the trim to mid while en is low

* base
* A flipped voltage follower holds the base one bias-set level above ground and sinks the VIN-proportional ramp
* and target currents, so the base does not move with VIN. The follower's source is the base; the sink closes the
* loop, and the capacitor across the sink makes the sink's gate the dominant pole, the base and its bypass the second.
xbase_reference_source base_gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 2.5 uA into the replica
xbase_replica base_gate base_gate base_reference vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ a quarter of the follower at the same density
xbase_reference_resistor base_reference vss vss sky130_fd_pr__res_high_po w=1 l=172 $ 56 kohm: with 2.5 uA and the follower's offset, a base of 0.155 V at typical
xbase_source base_drive pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.4 as=2.4 pd=16.6 ps=16.6 $ 10 uA follower current
xbase_follower base_drive base_gate base vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ four replicas: the base sits at the reference level
xbase_sink base base_drive vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=6 as=6 pd=40.6 ps=40.6 $ lvt 20/1: weak inversion at 50 uA, so 0.15 V across it keeps it saturated
xbase_compensation base_drive base_zero sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF Miller capacitor: the loop crosses over at 12 to 16 MHz
xbase_zero base_zero base vss sky130_fd_pr__res_high_po w=1 l=12 $ 4.4 kohm moves the capacitor's right-half-plane zero out: 72 deg or more instead of 48
xbase_idle base disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ holds the base at ground while en is low
xbase_bypass vdd base vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 m=12 ad=7.5 as=7.5 pd=50.6 ps=50.6 $ 10 pF bypass

.ends ramp
