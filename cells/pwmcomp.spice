* PWM comparator
.subckt pwmcomp inp inn out ibias vdd vss

* bias mirrors from the 10 uA input
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/2 diode: 0.8 V at 10 uA, well inside the pin compliance
xbiasmirror pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1, 10 uA into the PMOS diode
xbiasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ PMOS unit, 10 uA per 8/1
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.6 as=18.6 pd=129 ps=129 $ 8 units, 80 uA; wide for 0.16 V saturation at VC 0.75 V, slow_cold

* cascode gate bias
* The resistor lifts the diode so that the sink drains sit near 0.3 V, above the sinks' saturation and low enough for the pair to stay saturated at VC = 0.1 V, fast_hot.
xcascodesource cascode pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 unit, 10 uA
xcascodediode cascode cascode shift vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same current density as the cascodes at balance
xshift shift vss vss sky130_fd_pr__res_high_po w=1 l=92 $ 30 kohm, 0.3 V at 10 uA

* input pair
xpairplus left inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 ad=32.5 as=32.5 pd=225 ps=225 $ 112/0.35 lvt: 1.5 mV offset sigma, lowest Vsg for VC 0.75 V at slow_cold
xpairminus right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 ad=32.5 as=32.5 pd=225 ps=225 $ matched to xpairplus

* folding stage
* Resistor loads keep lvt PMOS mirrors, the worst-matched devices of the kit, out of the first stage.
xsinkleft left ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ 9 units, 90 uA, above the whole tail current so the cascodes never cut off
xsinkright right ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ matched to xsinkleft
xcascodeleft foldleft cascode left vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ 9/0.5: low capacitance on the folding node
xcascoderight foldright cascode right vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ matched to xcascodeleft
xloadleft vdd foldleft vss sky130_fd_pr__res_high_po w=1 l=21.5 $ 7 kohm: gain 3 to 5 with a pole near 0.25 ns
xloadright vdd foldright vss sky130_fd_pr__res_high_po w=1 l=21.5 $ matched to xloadleft

* second stage
xsecondtail secondtail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=65 ps=65 $ 8 units, 80 uA for slew on the second-stage output
xsecondleft second foldleft secondtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.25: small gate load on the folding node; its offset is divided by the first-stage gain
xsecondright mirror foldright secondtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xsecondleft
xmirrordiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8/0.5 lvt: keeps the mirror saturated at 1.62 V
xmirrorout second mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xmirrordiode

* third stage
* The PMOS is a half-size copy of the mirror diode, so it trips where the second stage balances at every corner.
xthird third second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xmirrordiode, 20 uA at balance
xthirdload third ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 2 units, 20 uA

* output inverter
xoutputn out third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: 0.2 ns edges into 20 fF of logic
xoutputp out third vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width for balanced drive
.ends pwmcomp
