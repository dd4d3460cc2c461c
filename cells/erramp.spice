* Error amplifier
.subckt erramp inp inn out release ibias vdd vss vout base

* bias from the 10 uA input
xbias_n ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.2 as=5.2 pd=36.6 ps=36.6 $ 10 uA unit; 0.74 V at slow_cold, well inside the source's VDD - 0.3 V
xbias_p_sink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.2 as=5.2 pd=36.6 ps=36.6 $ one unit into the PMOS diode
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=7 as=7 pd=48.6 ps=48.6 $ 10 uA PMOS unit, lvt for headroom at 1.62 V
xcas_source ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=7 as=7 pd=48.6 ps=48.6 $ one PMOS unit for the cascode bias

* cascode bias
* The 30 kohm shift holds the folding nodes at 0.26 to 0.31 V, above the sinks' saturation voltage and below the pair's drains at zero input.
xcas_shift ncas cas_diode vss sky130_fd_pr__res_high_po w=1 l=92 $ 30 kohm, 0.3 V at 10 uA
xcas_diode cas_diode cas_diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ same size and current as a cascode

* tail and input pair
* The pair's wells go to vdd. The body effect lifts the tail at zero input, which keeps the pair saturated at fast_hot.
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=70 as=70 pd=481 ps=481 $ 10 units, 100 uA; 0.37 V across it at 0.45 V input, slow_cold
xpair_inn fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=70 as=70 pd=481 ps=481 $ 240/1 lvt: 1.0 mV offset sigma, gm/Id near 14
xpair_inp fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=70 as=70 pd=481 ps=481 $ matched half of the pair

* folding sinks
xsink_a fold_a ibias vss vss sky130_fd_pr__nfet_01v8 w=108 l=6 ad=31 as=31 pd=217 ps=217 $ 6 units, 60 uA; 648 um2 keeps its offset share near 0.2 mV
xsink_b fold_b ibias vss vss sky130_fd_pr__nfet_01v8 w=108 l=6 ad=31 as=31 pd=217 ps=217 $ matched sink

* folded cascodes
xcascode_a mirror ncas fold_a vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ 10 uA, short for a fast folding node
xcascode_b first ncas fold_b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ matched cascode

* first-stage load
xload_a mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ 10 uA; small gate keeps the mirror pole near 50 MHz, offset share 0.3 mV
xload_b first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ matched load

* second stage
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 90 uA; its VSG is the load's drain voltage, so it stays above the load's 0.3 V saturation
xsink_out out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 ad=20 as=20 pd=141 ps=141 $ about 90 uA, L=2 for a small drain on out

* Miller compensation
xzero first zero vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.3 kohm, above 1/gm of the drive, so the zero sits in the left half-plane
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF, GBW 64 MHz at slow_hot

* release
* While release is low the drive's gate is pulled to vdd, the output sink is off and out is held at the hold level.
* The first stage keeps running, and the sink's gate charges slowly, so that the sink comes on with the drive at release.
xrelease_p release_n release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum inverter
xrelease_n release_n release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum inverter
xhold_first first release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ turns the drive off, so the output switch carries no current
xsink_pass ibias release sink_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ 0.42/2 with the sink's 1.2 pF gate: the sink comes on over tens of ns, not before the drive; no DC current, so its gate is ibias after release
xsink_off sink_gate release_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum switch turns the sink off

* hold level, the ramp base plus a quarter of VOUT above it
* The duty cycle that the present output needs puts VC near base + VOUT/4, so C1 charges to near its working voltage.
* This level is base/4 below that, so DRIVE never starts wide. The ramp's follower holds the base against the
* divider's 12 uA.
xhold_top1 vout hold_top1 vss sky130_fd_pr__res_high_po w=1 l=102 $ 33.4 kohm units: the drive's 0.6 uA off current at 105 C lifted the hold 37 mV through 50 kohm at high poly resistance
xhold_top2 hold_top1 hold_top2 vss sky130_fd_pr__res_high_po w=1 l=102 $ divider unit
xhold_top3 hold_top2 hold_level vss sky130_fd_pr__res_high_po w=1 l=102 $ divider unit
xhold_bottom hold_level hold_foot vss sky130_fd_pr__res_high_po w=1 l=102 $ bottom unit: a quarter of VOUT - base
xhold_foot hold_foot release_n base vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ opens the divider after release, which then floats at VOUT and draws nothing
xhold_out out release_n hold_level vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ about 1.5 kohm against the divider's 25 kohm

.ends erramp
