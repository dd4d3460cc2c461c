Design notes
============

Each entry records a design failure met while the blocks were built, with its cause and its fix.
Figures come from schematic runs of the named bench and corner.

Power stage and drivers
-----------------------

Power switch would not simulate
   A 4.25 mm PMOS written as one device with ``nf=50`` stopped ngspice with "could not find a valid
   modelname". The kit bins its g5v0d10v5 models by total width, and none reaches past 1 mm.
   The segments are now written as 85 um and 100 um fingers with ``m``, which is also how they
   are drawn.

Low-side switch above its target
   With 1.75 mm per segment the NMOS measured 0.32 ohm at full width against the 0.28 ohm target
   (typical, VGS = 3.3 V). Each segment now has 2.0 mm of NMOS.

Power PMOS leakage far below its budget
   The plan held 3.0 uA of the 5 uA power-down budget for the power PMOS. Its leakage measured
   37 nA for all four segments at fast_hot, 3.6 V, with SW at 0 V. The supervisor, which needs a
   steady pull-up current, was allowed up to 0.8 uA in its place (below).

Latch-up distance in the first drawing
   Magic's full rules flagged 220 PMOS and 186 NMOS diffusion points more than 15 um from a tap
   (LU.3, LU.2): the first drawing had taps only in the two rings, and a 40 um wide switch under
   them. Each switch is now drawn as two halves with a tap column between them, and further tap
   columns run between the switches and the inverters, joined to the rings.

Switch node resistance through the low-side row
   The switch node leaves each segment at the bottom edge, so the high side's current crosses the
   low-side row. On 4 x 3.9 um of metal3 and metal4 alone that path computed to 0.16 ohm per
   segment, a tenth of the PMOS. A 38 um metal5 plate over each segment now carries the switch
   node too, and the path is 0.05 ohm (layout/resistance.py, typical, 27 C).

Merged extraction multiplied the junctions
   ``ext2spice merge conservative`` gives a merged device the whole junction area of its nets,
   up to 709 um2 of source with ``M=50``, which ngspice multiplies by m once more. The merged
   netlist's junction area and perimeter are now shared among the devices on each net and written
   per finger (layout/junctions.py), so each net keeps the area that Magic found.

Gate edge over 1 ns at slow_hot on the extracted stage
   With the gate resistance added and the stage extracted, the slowest gate edge (10 to 90% of
   VIN) measured 1.014 ns at slow_hot against the 1 ns driver requirement (deadtime, extracted;
   0.80 ns at typical). Gate bars of 3 um instead of 1.6 um and wider metal3 gate columns took
   0.6 ohm from each gate net and gave 1.010 ns. The rest lies in the poly (13.6 ohm on the PMOS
   gate) and the extracted gate capacitance; the last inverter needed more width (next entry).

Gate edge of 1.01 ns at slow_hot
   The slowest edge was the PMOS gate rising, the high side turning off: 1.010 ns at slow_hot
   (deadtime, extracted), pulled up by the last inverter's 4 x 85 um PMOS through the 14.6 ohm
   gate resistance. A wider pre-stage (40 to 60 um NMOS in the driver) gave only 1.009 ns, so the
   pull-up itself sets the edge. The pull-up is now 5 x 85 um. The extra finger takes 0.79 um, and
   everything right of it moves into the gap between the segments, so the stage keeps its size.
   The edge is now 0.93 ns at slow_hot, 0.74 ns at typical, 0.71 ns at slow_cold and 0.79 ns at
   fast_hot, and the least dead time 1.66, 1.13, 1.26 and 1.08 ns (deadtime, extracted).

Drawn power stage
-----------------

The stage is four identical segments side by side, 58 um apart, all in one orientation. In each
segment the high-side PMOS (50 fingers of 85/0.5 um) sits in the top row between its two last
inverter devices, and the low-side NMOS (40 fingers of 50/0.5 um) in the bottom row between theirs.
Every PMOS lies in one n-well inside the VIN guard ring (port ``well``), every NMOS inside the one
PGND p-tap ring (port ``substrate``), and the two rings separate the rows. Each switch is drawn as
two halves with a tap column between them. Metal2 straps 4 um wide cross the fingers every 10 um,
source and drain in turn, so each net has a strap every 20 um; eight metal3 and metal4 stripes of
3.9 um collect the straps, and a metal5 plate adds to the switch node. The segment's ``vin`` port is
at the top edge and its ``sw`` and ``pgnd`` ports at the bottom edge, all on metal3. The gates are
contacted at both ends through metal1 bars, fed from a metal3 column beside each switch.

.. image:: powerstage.png

The stage measures 238 x 170 um (40,460 um2).

==========================================  ====================================================
Command                                     What it does
==========================================  ====================================================
``make layout``                             draws build/gds/powerstage.gds (layout/powerstage.tcl)
``make layout-merged``                      extracts it with each switch's fingers merged
``make layout-picture``                     redraws doc/powerstage.png
``python3 layout/resistance.py``            computes the resistance table below
``signoff run signoff/powerstage.toml``     DRC, LVS, on-resistance rows and the planted fault
==========================================  ====================================================

Ports of ``powerstage`` (K is the segment, 0 to 3):

============  ================================================================================
Port          Function
============  ================================================================================
pdriveK       input of the last inverters (high side)
ndriveK       input of the last inverters (low side)
poutK         output of the high-side inverter; joined to pgateK through the gate resistor
noutK         output of the low-side inverter; joined to ngateK through the gate resistor
pgateK        gate of the segment's PMOS switch
ngateK        gate of the segment's NMOS switch
swK           the segment's switch-node stripes, bottom edge
vinK          the segment's input stripes, top edge
pgndK         the segment's ground stripes, bottom edge
well          the n-well and its VIN guard ring, body of every PMOS
substrate     the PGND p-tap ring, body of every NMOS and the only substrate tap
============  ================================================================================

A capacitance-only extraction has no metal or poly resistance, so you find it in
cells/powerpath.spice as stated resistors, computed by layout/resistance.py. Each element is a
one-dimensional line: current enters where the fingers or straps feed it and leaves where it is
collected, and the value dissipates the same power as the line. Values are per segment, at 27 C
and the kit's typical sheet resistance:

==========================  ===========================================  ===========  ==========
Element                     Geometry                                     Sheet, ohm   Value, ohm
==========================  ===========================================  ===========  ==========
VIN stripes                 4 x 3.9 um metal3 + metal4, 92 um, 5 straps  0.0455 each  0.0496
PMOS source fingers         26 x 0.32 um metal1, 85 um, straps at 20 um  0.123        0.0028
VIN straps                  5 x 4 um metal2, 42 um                       0.123        0.0008
SW stripes, PMOS current    stripes + 38 um metal5, 162 um               0.0272 (m5)  0.0515
SW stripes, NMOS current    the same, fed at 25 and 45 um                             0.0144
PMOS drain fingers          26 x 0.32 um metal1, 85 um                   0.123        0.0037
SW straps, PMOS row         4 x 4 um metal2, 42 um                       0.123        0.0010
NMOS drain fingers          22 x 0.32 um metal1, 50 um                   0.123        0.0128
SW straps, NMOS row         2 x 4 um metal2, 39 um                       0.123        0.0010
PGND stripes                4 x 3.9 um metal3 + metal4, 57 um, 3 straps  0.0455 each  0.0381
NMOS source fingers         20 x 0.32 um metal1, 50 um                   0.123        0.0053
PGND straps                 3 x 4 um metal2, 42 um                       0.123        0.0014
PMOS gate poly              50 fingers 85/0.5 um, both ends: R/12 each   48.1         13.62
NMOS gate poly              40 fingers 50/0.5 um, both ends: R/12 each   48.1         10.01
Gate bars                   2 x 3 um metal1, about 40 um, fed at one     0.123        0.30
                            end
PMOS gate column            1.6 um metal3, 44 um to each bar             0.0455       0.63
NMOS gate column            2.2 um metal3, 27 um to each bar             0.0455       0.28
Common bus (each of three)  30 um metal5, 240 um, pin in the middle      0.0272       0.0197
==========================  ===========================================  ===========  ==========

In cells/powerpath.spice these become, per segment, rpgateK = 14.6 ohm from poutK to pgateK,
rngateK = 10.6 ohm from noutK to ngateK, rvinK = 0.095 ohm, rswK = 0.028 ohm and rpgndK =
0.045 ohm to the common nodes, and 0.020 ohm for each common bus to the pins; ``well`` joins vin and
``substrate`` pgnd. The high side's extra switch-node length (0.051 - 0.014 ohm) sits in rvinK,
since it is in series with the input only while the PMOS conducts. The common buses are not drawn:
they assume all four segments carry equal current. Each value scales by the corner's sheet
resistance (1.15 times at the slow corners, 0.85 at fast_hot, poly 0.87) and by its layer's
temperature coefficients from the parameter ``temperature``. The kit's combined models, which
signoff simulates, give 55.6 ohm per square of poly at the high corner.

Results, with the resistors above in cells/powerpath.spice in both netlists. The heavy rows were
run with the earlier 4 x 85 um high-side pull-up, and the heavy schematic row also with the first
gate metal, 0.6 ohm more on each gate net:

=======================  ================  ==========  ==========  =====================
Figure                   Bench             Corner      Netlist     Value
=======================  ================  ==========  ==========  =====================
PMOS, full width         stageresistance   tt          extracted   0.398 ohm
NMOS, full width         stageresistance   tt          extracted   0.274 ohm
PMOS, full width         stageresistance   slow_hot    extracted   0.503 ohm
NMOS, full width         stageresistance   slow_hot    extracted   0.362 ohm
PMOS, full width         stageresistance   fast_hot    extracted   0.455 ohm
NMOS, full width         stageresistance   fast_hot    extracted   0.335 ohm
min_gap_ns               deadtime          typical     extracted   1.13 ns
gate_edge_ns             deadtime          typical     extracted   0.74 ns
min_gap_ns               deadtime          slow_hot    extracted   1.66 ns
gate_edge_ns             deadtime          slow_hot    extracted   0.93 ns
min_gap_ns               deadtime          typical     schematic   1.17 ns
gate_edge_ns             deadtime          typical     schematic   0.62 ns
efficiency_pct           heavy             typical     extracted   88.01%
efficiency_pct           heavy             typical     schematic   88.53%
vout_error_pct           heavy             typical     extracted   0.22%
=======================  ================  ==========  ==========  =====================

The stageresistance rows hold the full-width on-resistance without strap metal: at most 0.42 and
0.29 ohm at tt (the targets with 5% and 4%), and at most 1.3 times the targets, 0.52 and 0.364 ohm,
at every corner, the rise that the efficiency budget allows at slow_hot. The NMOS reaches 0.362
ohm at slow_hot, close to that limit. One heavy run took about 10 minutes of wall time on a loaded
machine on either netlist (767 s for the extracted one, of which about 3.5 minutes went to Magic's
extraction and match, and 580 s for the schematic). ``make layout-merged`` itself takes about 5
minutes of Magic.

Extracted, Magic gives every finger its own device (412 in all). ``make layout-merged`` extracts the
same GDS with ``ext2spice merge conservative`` into build/extracted/powerstage_merged.spice (24
devices), and both configurations sign off on that netlist.

Bias, supervisor and logic
--------------------------

Bias current drifted for 50 us
   The bias bench showed the output current creeping from 11.1 to 10.0 uA over 50 us while every
   node voltage stood still. The false current came from trapezoidal integration of the kit's MOS
   charge model. Every deck now sets ``method=gear``, and the drift is gone (9.98 uA from 5 us on).

Supervisor pull-up current
   A plain long PMOS pull-up (0.42/20 um, gate at ground) took 1.85 uA from VIN at fast_hot. The
   pull-ups are now gated by VDD, so they are strong only while VDD is absent, and the supervisor
   takes 0.29 to 0.78 uA from VIN over the corners.

PWM set window skipped by the simulator
   The set window after the clock pulse was 0.6 ns wide. With a 1 ns step limit ngspice stepped
   over it and the modulator bench counted 38 pulses in 40 cycles. The window is now 1.2 to 2.1 ns
   (fast_hot to slow_cold), made by three inverters with 1 um channels.

Error amplifier
---------------

Input pair in triode at 0 V input
   With an NMOS mirror load the pair's drains sat at 0.62 to 0.65 V at fast_hot, above its sources.
   A folded cascode now holds the folding nodes near 0.28 V.

No headroom for cascodes at 1.62 V
   pfet_01v8 needs about 1.0 V of gate voltage even at typical. Every PMOS in the amplifier is lvt.

Mirror pole too low
   A 40/4 um load mirror, chosen for offset, gave 29 MHz of GBW at typical. 5/2 um loads at 10 uA
   put the pole near 50 MHz for an offset share of 0.3 mV.

Gain lost at fast_hot with the wells on the tail
   With 0 V at the inputs the pair had 0.04 V across it and the gain fell to 46 dB. The pair's wells
   now go to VDD, and body effect lifts the tail; the gain is 80 dB.

Load in triode behind a wide drive device
   An 80/0.5 um second-stage device left the load mirror in triode at fast_hot (65 dB, 1 mV of
   offset). The drive is now 20/0.5 um.

Cascode current starved at fast_hot
   Channel-length modulation ran an L = 1 um tail 19% high against the folding sinks, and the
   cascodes were left with 1.7 uA. The tail is now L = 2 um and the sinks take 60 uA each.

Right-half-plane zero
   A 1 kohm nulling resistor is below 1/gm of the drive (about 1.85 kohm), and GBW was only 44 MHz
   at slow_hot. 3.3 kohm with 1.0 pF gives 64 MHz.

Output dip and overshoot at release
   The output is now held at the ramp base plus a quarter of VOUT above it, with the drive and the
   sink both off. With the sink's gate switched straight to ibias, VC fell from 0.39 to 0.02 V at
   release and then rose to 0.56 V within 150 ns (the amplifier, network and soft-start alone, VOUT
   held at 1.1 V, slow_hot, schematic): the sink came on about 50 ns before the first stage had
   pulled the drive's gate down from VDD. The sink's gate now charges through a 0.42/2 um switch,
   and VC stays between 0.20 and 0.42 V at slow_hot (held at 0.39 V); the other corners still
   swing from 0.18 to 0.51 V (typical), 0.00 to 0.49 V (slow_cold) and 0.19 to 0.58 V (fast_hot),
   for about 150 ns. A release that keeps the drive's gate near its working level is still to be
   found (open).

Sink gate behind a switch (open)
   The switch that turns the sink off leaves the sink's gate behind a few tens of kohm instead of
   on the large ibias node, so the output reaches it through the sink's gate-drain capacitance.
   The DC figures are unchanged, but GBW fell from 73.3 to 71.7 MHz at typical and from 64.1 to
   62.4 MHz at slow_hot, and the phase margin at fast_hot from 72.4 to 71.5 deg (erramp,
   schematic). A stronger switch whose gate rises slowly would restore the old figures.

Held output lifted at fast_hot
   The held output sits 2 to 4 mV from the hold level at typical and the slow corners, and 29 mV
   above it at fast_hot (erramp, schematic): the drive's off current, about 0.6 uA at 105 C, flows
   into the hold divider's 50 kohm. The hold level is a quarter of the base, about 40 mV, below the
   level the duty cycle needs, so VC still starts below it.

Held output at the fast, hot, high-resistance crossing
   With high poly resistance the hold divider's Thevenin resistance rises with it, and the drive's
   off current at 105 C lifted the held output 37.2 mV above the hold level at the crossed corner
   fast_rc_high (erramp, schematic), against the block's 35 mV. The base no longer moves with the
   divider's current, since the ramp's follower holds it within 15 ohm, so the divider's units were
   halved to 33.4 kohm: 21.4 mV at fast_rc_high and 17.9 mV at fast_hot, where it was 28.7 mV.

PWM comparator
--------------

Pair in triode at the ends of the input range
   Diode loads held the pair's drains at 0.64 V, so at fast_hot with VC = 0.1 V the trip point
   moved by 30 mV, and at slow_cold with VC = 0.75 V the tail was in triode. The pair now folds
   into NMOS sinks and cascodes with resistor loads, which hold its drains near 0.3 V.

Output stage offset
   An inverter on the high-impedance node gave up to 13 mV of offset at fast_hot, because its
   switching point does not follow the node. A PMOS copy of the mirror diode now drives the inverter
   (offset below 0.5 mV).

Offset of the lvt pair and small mirrors
   A diode-loaded folded stage had 4.8 mV offset sigma. Resistor fold loads into a second NMOS-pair
   stage gave 2.1 mV.

Slow recovery
   With resistor loads the first stage recovered in 2.95 ns at slow_hot. A smaller second pair and
   an 80 uA second stage brought it to 1.86 ns.

Copy device in another model bin
   A narrow copy of a wide device fell into another size bin of the kit's models and gave 5 to
   17 mV of offset. Copies now keep the length and a width of the same order.

Ramp generator
--------------

V-to-I node stuck low
   pfet_01v8 needs 1.3 V at 10 uA, so the current node sat at 0.31 V instead of 0.41 V. Every mirror
   in the ramp is lvt.

Base level jumped at each discharge
   A bypass PMOS was wired with its gate on VDD, so the base had no decoupling and jumped 0.2 V.
   Its gate now sits on the base node.

V-to-I amplifier offset at slow_cold
   A PMOS-input amplifier has no room near 0.4 V at 1.62 V, and gave -22 mV (-5.9% of gain).
   PMOS followers lift both inputs.

Servo driven the wrong way
   The servo amplifier was switched on only during the 5 ns hold, its mirror never settled, and
   charge injection set the balance. It is now an always-on degenerated amplifier that compares a
   second hold capacitor with the target.

Held peak lost at fast_hot
   The track switch was still closing when the discharge began, and the sample dropped 75 mV. Two
   more delay stages now precede the discharge.

Base level carried into the peak
   The node between the two transfer switches pulled the held peak towards the base (-46 mV). The
   switches are now timed so that the node always holds a recent peak.

Servo ringing
   A loop gain near 1.9 per cycle with one cycle of lag rang at +9%. A 170 kohm degeneration sets
   the gain near 0.4 per cycle.

Preset node pulled off while disabled
   Leakage from the servo mirror pulled the preset 70 mV off while en was low. A PMOS holds the
   mirror off.

Steering tail without headroom
   A VDD/2 steering reference left the tail 0.18 V at typical. The reference is now a strong-inversion
   lvt replica, one overdrive below VDD.

Delay inverters overshooting the rails
   Long-channel delay inverters kicked their outputs 0.25 V past the rails at 1.98 V. They are now
   minimum inverters with 10 to 20 fF loads.

Modulator gain set by the held ramp
   In the loop the ramp was held at its base for the whole clock pulse (5.4 to 8.8 ns over the
   corners), so with its peak servoed to VIN/4 it rose for only 41 to 45 ns, and the modulator gain
   VIN/(slope x 50 ns) was 3.2 to 3.6 instead of 4. The VIN/4 target current is now switched off
   while the ramp is discharged, so the servo sets the slope; the gain is within 2% of 4 at every
   corner and pulse width (bench ramp).

Servo too slow from a cold start
   The servo moved about 4 mV per cycle in the loop and needed more than 2 us at slow_cold and
   fast_hot. Two lvt devices that act only on large errors now pull the trim node, and it settles
   within 0.51 us from anywhere between 0.3 and 1.2 V.

Track switch too weak at slow_cold
   A transmission gate near 0.8 V at 1.62 V and -40 C left the sample 86 mV behind the ramp. A
   capacitor divider now samples three quarters of the ramp above its base, below 0.8 V, through
   NMOS switches.

Held peak lost or drooping
   PMOS switch wells tied to their source side were forward biased (-60% gain at fast_hot), and an
   lvt transfer switch leaked 7 nA at 105 C onto a 20 fF node. The wells go to VDD, and a standard
   switch with a dummy and a 40 fF hold capacitor replaced it.

Sample capacitor not emptied with short pulses
   With a 5.4 ns clock pulse at slow_hot the gain read +8%. The discharge gate now falls a fixed RC
   delay after the pulse, and the delay node is emptied during the pulse.

Base lifted by the input rail
   The ramp and target currents, both proportional to VIN, returned through a 5.7 kohm base
   resistor, so the base moved 27 mV from VIN 3.0 to 3.6 V (ramp, typical, schematic) and a line
   step left the converter's integrator to take it up. A flipped voltage follower now holds the base
   at a level set by the bias current and a resistor, and sinks those currents: 0.08 to 0.15 mV over
   the same step at every corner.

Base follower close to ringing
   With only a Miller capacitor across the sink, the follower's loop had 48 deg of phase margin at
   slow_cold, because the capacitor's right-half-plane zero sat near the 10 MHz crossover. A
   4.4 kohm resistor in series with it gives 72 deg or more (rampstability).

Charging current behind VIN
   The charging current lagged VIN by 53 ns at typical and 70 ns at slow_hot (rampstability on the
   first build), which lifted the output by 9.4 mV in a line step. The divider's 82.5 kohm units
   carried enough of their own capacitance to delay the tap by 25 ns, the 32/4 mirror's gate took
   18 ns, and the V-to-I loop 8 ns. Units of 20.6 kohm, a 12/1.5 mirror, and a V-to-I loop with
   twice the tail current and a quarter of the load's gate leave 13 to 17 ns.

Gain moved by a base that held still
   The old base drooped 10 mV across each cycle, which flattered the slope that the bench measures
   by about 2%. With the base held the gain error moved by -2.5% at every corner, and the scale
   capacitor was trimmed from 770 to 870 fF to centre the corners again.

Base node hidden by a bench variable
   The ramp bench's ``let base = ...`` replaced the vector of the top-level node named base, so
   ``v(base)`` read the scalar and the discharge time stayed at its old value. The bench names the
   node ramp_base.

Converter benches stopped by a vanished node
   Making base a port of the ramp removed the inner node xdut.xramp.base, and ngspice stopped
   every bench that sets it from steady_body.spice with ".ic syntax error" (powerdown, fast_hot).
   steady_body.spice now sets the top-level net xdut.ramp_base.

Line step no longer offset by the base (open)
   With the base held still, a 3.3 to 3.6 V step at 150 mA lifts the output by 16.4 mV 0.85 us
   after the step and still by 9.7 mV 1.85 us after it, where the first build rose 9.7 mV and then
   sat 4.9 mV low as its base rose 15.8 mV (linestep deck at slow_cold run with and without the
   step and subtracted, schematic). The ramp's own gain moves by only 0.1% from 3.3 to 3.6 V there
   (ramp bench with the converter's 6.9 uA of bias), so the rise comes from outside the ramp, most
   likely from the loop's fixed delays, whose share of each period multiplies VIN; the first
   build's base rise cancelled most of it. Not fixed.

Servo overshoot at fast_hot
   A 30 mV kick on the servo's integrating capacitor came back 20% past its level at fast_hot in
   the first build (16% with the faster mirror), where the servo's gain per cycle is highest. A
   35 kohm step resistor in place of 23 kohm damped it to 7.5%, but it also passed the servo's
   ripple within the cycle to the trim and doubled the ramp's slope change (1.3% at fast_hot). A
   200 kohm degeneration in place of 150 kohm lowers the gain instead: 7.8% at fast_hot and a slope
   change of 0.7% (ramp, schematic).

Servo ringing at the crossed corners
   At slow transistors, -40 C and low resistor and capacitor values (crossed corner slow_rc_low) a
   30 mV kick on the 1 pF integrating capacitor rang for ten cycles and came back 43.6% past its
   level; at fast_cold it came back 20.9% (ramp, schematic). Low poly resistance raises the
   degenerated pair's transconductance and lowers the step resistor's damping, and the low MIM
   capacitance raises the gain per cycle again. A 2 pF capacitor (31 x 31 um) leaves at most
   4.6% at every corner, crossed or locked (fast_cold), and the ramp's gain error stays within
   4.8% (fast_rc_high); the slope change within a cycle rises from 0.6 to 1.1% at typical, and the
   start from 0 V at slow_hot is unchanged at 8.93 us (startup, extracted stage).

Level shifter
-------------

Pulse width changed in the shifter
   The first cut shrank a pulse by 0.63 ns at slow_hot, because its output rose through the 1 um
   latch PMOS and fell through the 12 um NMOS. A first buffer with a low switching point now makes
   both edges wait on the weak PMOS (within 0.06 ns at every corner).

Current while forced off
   The first cut drew 245 to 363 uA from VIN per shifter with force_off and its input both high,
   because the clamp fought the latch. An NMOS in series with the setting branch, gated by the
   inverted force_off, removes the fight (below 1 nA).

Break-before-make
-----------------

Gaps short of the target
   The first cut gave 0.72 to 1.10 ns per edge at typical, short of the 1.3 ns that the body-diode
   budget assumes. A poly resistor now drives the next gate's own capacitance on each side; with no
   MIM capacitor in the delay it grows only 1.13 times at slow_hot (1.9 ns).

Shoot-through on narrow pulses
   PWM pulses of 1.5 to 3 ns drove up to 150 mA per segment through both switches, because the
   detectors read a half-on PMOS (gate near 1.8 V) as off. The detector stacks are now cut while
   pon or non is high, and the delayed nets are held low.

Stale all-off signal
   A delay acting on both edges kept a stale "all off" about 0.5 ns too long. A reset device now
   clears it at once, so only the turn-on is delayed.

Gate edges above 1 ns
   With the first last-inverter sizes the PMOS gate turned on in 1.13 ns at typical and 1.48 ns at
   slow_hot. The last inverters are now twice as wide and their drivers follow; the edges are
   0.57 to 0.82 ns over the corners.

Converter
---------

Input-rail current in power-down
   With every enable low but the clock running, the macro drew 14.7 uA from VIN at fast_hot. The
   PWM latch still set on every clock pulse, so the PWM level shifter switched at 20 MHz. The latch
   now sets only while drv_en is high.

Control-domain current in power-down
   With every enable low, the macro drew 151 uA from VDD at fast_hot. With no tail current in the
   ramp's V-to-I amplifier, its output floated up and turned on the follower, whose current the
   mirrors multiplied into the steering tail. A minimum NMOS now holds that gate low while en is
   low; 46 uA remain, the clock pulse generator switching at 20 MHz (powerdown, fast_hot,
   schematic).

Sequencer counted two clock edges per cycle
   In the start-up bench BIAS lasted 12 cycles instead of 24. The adc_bridge read the clock's
   1 ns edge as unknown between its two thresholds, and Verilog takes 0 to x and x to 1 as two
   rising edges. The bridge now has one threshold at VDD/2.

Full-loop benches not settled
   Started with ``uic``, every internal node began at 0 V. The error amplifier's tail rose from
   0 V and kicked SS and FB by 0.5 V through the input pair, and the ramp servo started at 0 V, so
   the output needed more than 10 us to settle. The benches now start from an operating point with
   the slow nodes held (VOUT, the inductor current, SS, the network, VC, the servo and the ramp at
   a consistent phase).

Stored-energy check failing away from typical
   With the held levels fitted at typical, the heavy bench at slow_hot and fast_hot moved the
   stored energy by 0.42 to 1.1% over its window, against 0.1%, and printed no efficiency; the
   light bench, at a third of the load power, moved it by 1.4 to 2%. Each level that starts off
   kicks the type-III loop into its slow tail, of about 1 us, and the loop wanders by about 1 mV on
   top. Three attempts, all on the schematic:

   1. A first pass of 1.2 us found the servo trim, VC, the error amplifier's internal nodes and the
      ramp's nodes at the clock phase of time zero, and the bench started again from them. The
      trim kick at slow_hot (0.31 V against 0.63 V) went, but the first pass ends inside the slow
      tail, so the levels it finds carry the tail on: 0.13 to 0.5% remained at the hot corners and
      0.18% at typical. It was dropped.
   2. The ramp base, which the operating point left 0.2 V low because it sends the ramp current
      into the hold on the ramp instead of through the base resistor, is now held, as are the
      servo's integrating capacitor and the ramp's target; every held level is fitted to the four
      corners; and the window may start and end on any period boundary in a 30-period span. At
      typical the stored energy then changes by 0.003% (heavy).
   3. A 4 pF servo capacitor averaged the held peak's sampling noise over four cycles, and fast_hot
      at 3.3 V fell to 0.004%; but the servo then no longer settled from a 1.2 V trim at slow_hot
      in the ramp bench, so it is back at 1 pF.

   A run at typical with reltol = 1e-4 moved the stored energy by 0.008% instead of 0.08%, so most
   of the wander is the simulator's step noise; that tolerance costs three times the CPU budget.
   The heavy bench now passes the check at typical, slow_hot and fast_hot at 3.3 V (0.003, 0.065
   and 0.0004%), and still fails it at fast_hot at 3.6 V (0.21%), where no efficiency row applies.
   The light bench fails it at every corner: its output settles about 0.9% above four times SS,
   11 mV from where it starts, and at a third of the load power the 1 us tail moves the stored
   energy by 6.7 to 9% in its 2.5 us settle at typical. Its rows stay in signoff/pending, with the
   efficiency over the chosen window, which the benches print as window_efficiency.

   Fixed by two changes together. The efficiency now counts the stored energy in the balance,
   E_load / (E_VIN + E_VDD - dE), over one fixed window of the last 20 periods, and fails only
   when dE exceeds 1% of E_load or the output drifts by more than 3 mV; and every steady-state
   bench starts from levels settled for its own corner, width, load and VIN (below).

Width change at the end of soft-start
   With the selected width applied only after SOFTSTART, a start-up with 25% width at 50 mA took
   10.7 us at slow_hot to reach 2% of 1.8 V, because the change from four segments to one came
   just before the output settled. The width is now applied halfway through SOFTSTART, when the
   inrush has fallen below a tenth of its start.

Start-up into a pre-biased output too slow at slow_hot
   From a 1.1 V pre-biased output the start-up at slow_hot took 10.38 us against 10 us (startup
   bench with vout_start = 1.1, schematic), about 1.3 us longer than from 0 V. The soft-start rose
   from zero while the output stood at 1.1 V, so FB was above SS for the first microsecond and the
   error amplifier's integrator wound down; once SS passed FB it had to wind back up. With VC held
   at 0 V, C1 also started 0.45 V away from its working voltage. Until release, SS now follows FB
   through a switch while the VREF divider waits at VREF/2, and the error amplifier holds VC at
   the ramp base plus a quarter of VOUT above it, so C1 charges towards its working voltage. The
   start takes 7.88 us from 1.1 V and 6.38 us from 1.7 V at slow_hot, with no overshoot (startup,
   schematic). In this bench the 12 ohm load pulls the 1.1 V output down to 0.82 V before
   release, because the power stage is off until then.

Start from 0 V slower than the plan's 8.5 us (open)
   From 0 V at 150 mA the start-up takes 7.32 us at typical, 8.42 us at slow_cold and 5.82 us at
   fast_hot, but 9.33 us at slow_hot (startup, schematic), against 9.07 us before the change. C1
   charges through the hold divider, R2 and the FB divider, about 2.2 us at 13.4 pF, and only
   from the moment the bias lifts the ramp base, so at release it likely holds about half of its
   working voltage and the loop's slow pole carries the rest: the output still averages 20 mV low
   9 us after release. When the bias turns on, the error amplifier's input pair also pulls FB and
   SS down by up to 0.14 V through its gate capacitance, and FB was still 23 mV below VOUT/4 at
   release in the 1.1 V run. A lower-impedance precharge of C1, with R2 cut from FB during the
   hold, is the next step.

Benches
-------

Loop bench voided by its own report line
   ``$&gains[$&k]`` is not a valid substitution in ngspice's control language, so every loop run
   ended in an error and gave no phase margin. The report line now prints scalars. Known-answer
   tests in ``tests/`` run each measurement file on synthetic signals; they also showed that a
   phase crossing -180 degrees between the two tones around crossover was interpolated the long
   way round, which the interpolation now unwraps.

Loop gain corrupted by the settling tail at slow_cold
   The first whole sign-off read 40.6 deg of phase margin at slow_cold, from tones whose phases
   went +76, -140, -138 and -90 deg, which no settled loop gives: what was left of the start's
   slow tail drifted through the 4 us window and leaked into every tone. The loop bench now
   settles for 2.5 us instead of 1.5 us, and removes from each side its drift, fitted to a line
   made orthogonal to the four tones so that the tones themselves give no slope (a known-answer
   case with a 3 mV drift covers it). The next whole sign-off gave 68.5 deg at slow_cold and 54.7
   to 72 deg over the corners. The tones' phases now lie between -101 and -128 deg, but they still
   scatter by about 10 deg from one tone to the next, and the gain falls faster between 0.5 and
   0.75 MHz than a type-III loop should, so the margin is known to about that much.

Start-up and ramp runs voided by expected misses
   A start-up that never rises above the 2% band has no last exit from its top, and the ramp
   bench's first cycle after a preset has no 20% and 80% crossings; signoff voids a run whose
   measure fails. Those measures are now listed in the benches' ``may_fail``, the start-up time
   takes the later of the two exits that exist, and the ramp's per-cycle search skips such cycles.

Whole sign-off over 30 minutes
   The first whole sign-off on a clean clone took 33 minutes. signoff starts runs in the order of
   the rows, so the review's two start-ups at slow_hot, separate benches behind every locked row,
   ran alone for their last 9 minutes. They are now runs of the startup bench with other
   parameters, and the next two sign-offs took 27 and 28 minutes; signoff still starts them near
   the end, so the margin is small.

Failed measures in ngspice
   A failed ``meas`` can keep an earlier value or return 0, and ``>`` in a ``let`` or ``echo``
   line of a control block redirects output to a file. Every bench sets each figure to a failing
   value first and overwrites it only on success, and comparisons outside ``if`` and ``while`` use
   ``gt`` and ``lt``.

Start levels fitted by VDD
   The steady-state benches started from levels fitted to the four corners by VDD, which slow_cold
   and slow_hot share, and from one level for both widths of the light bench, whose runs need VC
   12 to 16 mV apart. The line step at slow_cold started 21 mV above its settled level. The
   corners now carry their temperature, and ``make settled-levels`` runs each case of the heavy,
   light, line-step and loop benches (corner, VIN, width and load) from the present levels and
   writes the state 5 ns before a clock edge into benches/settled_levels.spice, which the benches
   include. A first pass of 6 us runs still ended 0.2 to 2.6 mV per half microsecond from settled,
   because a 1.55 to 2 us tail had started from up to 20 mV; the settling run now reads the tail's
   decay from the output's averages at 2, 3 and 4 us and extrapolates each level to where the tail
   is heading.

Loop window and phase scatter
   With a settled start the loop bench starts its 4 us window 0.5 us in, where the tones' onset
   still leaves a slow tail. The first build's straight line does not remove a bent tail: a
   known-answer case with a 1.5 us decay of 20 mV reads 54.0 deg for 56.7 through it. A cubic is now fitted
   on copies of its terms made orthogonal to the tones and removed whole, and the bench prints the
   scatter of the four phases about a line in log frequency and the margin less that scatter, a row
   of its own.

Loop window inside the start's ringing
   With the window 0.5 us after a settled start, the first whole sign-off with settled starts read
   loop gains of 0.56, 0.91, 0.54 and 0.45 at typical, no crossover, and so no margin at typical
   and slow_cold: the start's kick rings the output filter at 339 kHz, next to the 500 kHz tone,
   and no cubic removes it. The loop bench again settles 2.5 us before its 4 us window, and gives
   53.8 to 72.8 deg with a scatter of 0.3 to 5.0 deg (loop, extracted stage, 60.5 deg at typical).

Line-step level after the step
   The level after the step is taken where the loop's tail is heading, from the averages over the
   last three half microseconds, so a 3 us run can tell a level that moved from one still settling.


Mismatch samples started away from their settled state
   In the first whole sign-off with settled starts, the heavy bench's mismatch samples at typical
   drifted by -24 to +11 mV over their window, because each starts from the nominal levels, and
   sample 4 read 2.03% of output error against 2%. A sample now runs 3.5 us instead of 2 us, and
   its output level is taken where the output is heading (heading.control), from its averages at
   2, 2.75 and 3.5 us.

Line-step bench started from the heavy bench's levels
   Without the board capacitor the VIN pin dips with every on-time, and the ratiometric ramp
   follows it, so the line-step bench settles at another VC than the heavy bench at 3.3 V. Started
   from the heavy bench's levels it moved by 5 to 18 mV in the 0.25 us before the step (first
   whole sign-off with settled starts), so every run failed the 2 mV check. The line-step bench is
   now a case of its own in the settled levels.

Light bench stored energy over 1% (mended)
   At 60 mW of load a millivolt of drift on the output capacitor alone is 0.9% of the energy
   delivered in a 1 us window, so the light bench needs a start within about 3 mV of its settled
   state, and its slow tail at 25% width has a time constant of up to 3.5 us (slow_cold). Three
   attempts, all on the extracted stage:

   1. Levels from 6 us settling runs started from the first build's fitted levels: the runs were
      still moving 0.7 to 2.6 mV per half microsecond at their end.
   2. Levels extrapolated from 4 us runs (the tail's decay read at 2, 3 and 4 us): the first whole
      sign-off with settled starts gave 1.2% (typical), 7.3% (slow_cold) and 1.8% (slow_hot) at
      25% width, and 78.3% and 72.7% at fast_hot, where the check passes.
   3. A second extrapolated pass from those levels: 1.3%, 5.8% and 1.8% (drift 1.4, 4.8 and
      1.5 mV). What remains is the kick of the operating point's unheld nodes at the start,
      which excites the same slow mode in every run, so better levels alone cannot remove it.

   A longer settle before the window, or start levels corrected for that kick, is the next step.

   4. The kick was found (entry "A start that kicked the ramp base" below), and the charge
      tolerance that let the pulse width move with the time step was tightened (entry "A charge
      tolerance that hid the sampler from the step control"). With the levels written again, the
      light bench's stored energy changed by 0.74, 0.88, 0.81 and 0.90% of the delivered energy
      at 25% width (typical, slow_cold, slow_hot, fast_hot; drift 0.5 to 0.7 mV), and the row is
      met: 78.2% at the worst corner, fast_hot, and 5.0 points of advantage at slow_hot (light,
      one-corner runs, extracted stage).

Output level after a line step (open)
   With the ramp base held, a 3.3 to 3.6 V step moves the output by 14.6 to 17.9 mV at its
   largest (linestep, extracted stage, step 1.5 us in), against 40 mV, but 2 us after the step the
   output still stands 9.6 mV (typical), 2.3 mV (slow_cold) and 11.0 mV (slow_hot) above its level
   before it, where the tail's averages at 2.5, 3.0 and 3.5 us no longer fall like the loop's
   slow pole. The first build's base rose with VIN and cancelled part of this; holding it removed
   that cancellation (ramp notes above). A feed-forward of the PWM path's fixed delay into the
   modulator is the fix to try.

   A run of the same deck without the step, subtracted from the run with it (typical, extracted
   stage), shows where the rest comes from. VC moves by -13.5 mV within 0.3 us of the step and then
   holds, and the ramp's peak follows VIN within 0.2 us while the servo's trim moves by less than
   1 mV, so neither the modulator nor the ramp lags. The output nonetheless goes on rising for
   1.2 us to 16.8 mV and falls back by only 4 mV in the next 0.8 us: the step excites the output
   filter's resonance near 340 kHz, which the loop, with VC already at its new level, damps only
   through the compensator's slow integrating path. The same subtraction shows that the run without
   the step is not flat either: its output swings from +3.7 to -9.2 and back to +9.1 mV in its first
   1.4 us. The line step therefore waits on a start that rings less and on more damping of the
   filter's resonance by the loop; both remain open.

   With the start mended (entries "A charge tolerance that hid the sampler from the step control"
   and "A start that kicked the ramp base"), the output moves by only 0.5 mV (typical) and 1.3 mV
   (fast_hot) in the 0.5 us before the step, so the start is no longer the cause. The step still
   lifts the output by 17.3 and 19.7 mV, and 2 us after it the output is still coming back, at
   3.5 mV per half microsecond, towards a level that the tail's extrapolation puts 9.8 and 8.2 mV
   above the level before the step (linestep, one-corner runs, extracted stage). The damping of
   the filter's resonance by the loop is what remains.

   A copy of the whole sign-off's run at typical (commit 03f423c, extracted stage) carried on to
   7.5 us shows the whole return. Over 250 ns averages the output stands 2.5 mV below 1.8 V before
   the step, peaks 16 mV above that 0.8 us after it, and then falls back smoothly with a time
   constant of about 2.4 us: 8 mV above its level 2 us after the step, 4 mV after 3.5 us, and
   within 2 mV only about 5.5 us after the step. So the output does come back to its level, and no
   static shift is left; the extrapolation over the last microsecond reads 8.8 mV because the
   return is not a single decay. The loop's slowest mode, about 2.4 us, is what keeps it out of
   the 2 mV window; a faster integrating path in the compensation is the next attempt.

Start with the low side held off
   The dead-time block's start latch keeps the low side off until the first high-side pulse, so
   that a restart never discharges a pre-biased output. The operating point of the steady-state
   benches left the latch clear, and the low side stayed off for the first 15 ns of every run:
   the switch node sat at -0.77 V on the body diode and the coil lost about 23 mA (linestep deck,
   typical). steady_body.spice now sets the latch, as in a converter that has switched before.
   The start's swing of the output fell only from -9.2 to -7.8 mV, so most of it comes from the
   settled levels themselves: VC rises by 12 mV in the first two periods.

Loop margin that moved with the time step
   At fast_hot the loop bench gave 53.8 deg on one machine and 39.1 deg less scatter on another
   (whole sign-off), and on one machine 50.5, 53.8 and 58.9 deg with time steps of 0.55, 0.5 and
   0.45 ns, with the 500 kHz tone's gain between 1.12 and 2.15 (loop, fast_hot, extracted). The
   start leaves the output filter ringing near 340 kHz, between the 250 kHz grid's bins, and the
   ring's phase depends on the first cycles' edges. The loop deck then ran the same start twice,
   without and with the tones, and demodulated the difference, so the ring cancelled. With 5 mV tones
   that still gave 57.4 and 43.0 deg of margin less scatter at time steps of 0.5 and 0.55 ns: the
   two runs' own numerical error, at ngspice's default relative tolerance of 0.1% of 1.8 V, is of
   the order of the output's response to a 5 mV tone, and a tolerance ten times tighter made each
   run more than twice as slow. The tones are now 10 mV: 60.4 and 67.1 deg at fast_hot, 59.4 deg
   at typical (0.55 ns), with a largest scatter of 10.6 deg (loop, extracted stage).
   With the 1 fC charge tolerance (entry below) the scatter fell to 0.8 to 2.3 deg, and the margin
   to 65.6 to 70.0 deg (loop, whole sign-off, extracted stage).

A charge tolerance that hid the sampler from the step control
   Copies of the heavy run at typical, all from the same start, ended with output averages of
   1.7988 V at a 0.5 ns step limit and 1.7861 V at 1 ns, 12 mV apart, and the difference grew
   over the first 0.7 us to 21 mV while VC rose by 17 mV to make up for it: the modulator's pulse
   width for a given VC had moved by about 1% with the step limit (heavy deck, typical, extracted
   stage, stale settled levels). ngspice bounds each step by the truncation error of every charge,
   but never below its charge tolerance, 10 fC by default; the ramp's peak sampler (40 and 250 fF)
   and the logic's gates hold charges of that order, so their edges went unchecked. With a
   tolerance of 1 fC the two step limits give 1.8018 and 1.8020 V, and with 0.1 fC 1.8020 V at
   both; 1 fC costs about 1.4 times the points of the default. The same error may be behind the
   loop margin and the line step's levels that moved from one time step to the next (entries
   above). Every full-loop bench and the settling runs now use 1 fC and a 1 ns step limit, and
   the settled levels were made again with them. Device bypass, which skips a device whose
   voltages moved by less than the tolerances, shifts the heavy output by 1.5 mV and saves about a
   fifth of the run time; it is used too.

A start that kicked the ramp base
   Settling runs made again from fresh levels still rose by 10 mV in their first microsecond and
   came back with the loop's slow tail, pass after pass (settle deck, slow_cold, 150 mA). The
   per-period record showed why: the ramp base, held at its settled 121 mV in the operating
   point, rose to 212 mV in the first period and needed four periods to come back, and the first
   two pulses were 27 ns long instead of 32, so the coil lost 50 mA and the output fell by 33 mV
   before the loop caught it. The base's follower is a feedback loop; holding its output made the
   operating point put the sink's gate at a rail. Left free, the base still rose by 20 mV at the
   first discharge, because the operating point has no ramp dump for the sink to carry, and the
   output fell by 5 mV. The benches now hold the sink's gate at its settled level 5 ns before a
   clock edge instead of the base, and the settled levels carry that gate in place of the base.

A loop window too short for its lowest tone
   To halve the loop bench's cost, the tones were moved to a 500 kHz grid (0.5, 1.0, 1.5 and
   2.0 MHz) and demodulated over 2 us after 2 us of settling. At fast_hot the three upper tones
   agreed with the 250 kHz grid (a gain of 0.44 at 1 MHz in both), but the 500 kHz tone read a
   gain of 0.56 at -158 deg where the 250 kHz grid reads 1.77 at -105 deg, so no crossover was
   found (loop, fast_hot, extracted stage). Over one period of the lowest tone, the cubic that
   takes out the settling tail shares most of its shape with that tone, and what the tail leaves
   lands in its bin. The bench keeps the 250 kHz grid and its 4 us window. Two things from the
   attempt stay: the window's last sample, which repeats the first one's phase, is dropped, so
   that the tones are exactly orthogonal on the samples, and the toned run comes first, so that
   the tone amplitude is written once.

Heavy run at fast_hot and 3.3 V that still drifts (open)
   With the new options and levels, every heavy run's stored energy stays within 0.3% of the
   delivered energy except fast_hot at 3.3 V, where it changed by 1.12% in the whole sign-off and
   1.15% in a one-corner run with another extraction, against 1%, with 3.4 and 2.3 mV of drift
   (heavy, extracted stage). The sign-off before had met it with 0.19%, from a start whose errors
   happened to cancel there. The settling run of that case had moved by only 0.3 mV over its last
   microsecond, so the start at fast_hot still kicks in a way that the other corners do not;
   fast_hot is also where the output filter rings longest. A per-period record of that run (heavy
   deck, fast_hot, 3.3 V, first 1.5 us) shows the cause: with only the sink's gate held, the
   operating point leaves the base at 140 mV, 55 mV below its settled 195 mV, because it has no
   ramp discharge for the sink to carry; the base jumps to 195 mV at the first discharge, the
   servo's trim and the held peak are thrown by 13 and 44 mV, and the output then sinks by 2 mV
   over the window. The benches now hold both the base and the sink's gate at their settled
   levels, and the settling runs record the base beside the gate. With the levels written again,
   that run's stored energy changed by 0.58% of the delivered energy with 0.3 mV of drift, and its
   efficiency is 87.3% (heavy, fast_hot, one-corner run, extracted stage). In the whole sign-off
   that followed, with another extraction of the same drawing, the same case changed by 1.31% with
   3.6 mV of drift, and the row failed again; the other seven heavy runs stayed within 0.3% and
   0.9 mV, and the light bench's within 0.42% (heavy and light, whole sign-off of commit 03f423c,
   extracted stage). The two runs differ only in the order of the extracted capacitors, and their
   outputs part by 1.5 mV within the first microsecond. So the start at fast_hot now lies within
   the simulator's noise of its settled state, and what moves the output over the window is
   likely a mode that the loop damps weakly there: the output filter's 338 kHz resonance, close to
   the type-III network's two zeros (0.18 and 0.28 MHz), which the loop gain's phase does not show
   but a disturbance excites. The line step's slow return (entry "Output level after a line step")
   looks alike. A copy of that sign-off's run carried on to 6 us shows it: over 250 ns averages
   the output wanders between -1.4 and -5.5 mV from 1.8 V with a period of about 2.7 us and does
   not die away (heavy deck, fast_hot, 3.3 V, extracted stage). A 1 us window then sees anything
   from 0.3 to 3.6 mV of drift, depending on where it falls. With the extracted capacitors written
   in a fixed order (entry below), every run of the case is the same, and it gives 87.2% with
   0.03% of stored-energy change and 0.8 mV of drift (heavy, signoff sim at every corner, extracted
   stage), so the row is met. The wander stays, and a change to the circuit or the bench can move
   the window onto its worse side again; damping that mode in the loop is the next step.

Results that moved with the extraction's capacitor order
   Two extractions of the same drawing gave the same heavy case at fast_hot and 3.3 V 0.58% and
   1.31% of stored-energy change, one inside and one outside the row's 1% (heavy, one-corner run
   and whole sign-off of commit 03f423c, extracted stage), and a third, in a whole sign-off
   stopped early, gave 0.35%.
   The netlists differed in nothing but the order of their 224 parasitic capacitors, which Magic
   writes differently from run to run. The order changes the simulator's rounding, and a switching
   run with a weakly damped mode (entry "Heavy run at fast_hot and 3.3 V that still drifts") turns
   that into millivolts. signoff also fails a pending row under which nothing fails, so such a row
   could neither be listed nor left out safely. layout/junctions.py now writes the capacitors
   sorted by their nets, so that every extraction of one drawing gives the same netlist, and every
   run of one case the same figures.

   That was not enough. Two extractions of the drawing still differed in the terminal order of
   about a hundred capacitors and in the seventh digit of a few capacitances, and the light run at
   fast_hot and 25% width changed its stored energy by 1.197% of the delivered energy (1.14 mV of
   drift) with one netlist and by -0.086% with the other, so a whole sign-off failed on a commit
   that had passed. layout/junctions.py now writes every element line in one form: capacitor
   terminals in order, every parasitic value rounded to 4 significant digits (0.05%, far below
   the extraction's accuracy), the devices and capacitors sorted and numbered in that order. Two
   runs of ``make layout-merged`` here gave raw netlists that differ in 192 lines and merged
   netlists that are byte-identical, and a known-answer test (``tests/run_scripts.py``) feeds the
   writer a netlist and a copy with its lines shuffled, its capacitor terminals swapped and one
   value changed in its seventh digit, and expects the same output.

Canonical writer that refused the planted via fault
   The first whole sign-off with the canonical writer failed the drawn stage's planted fault: with
   the high-side inverter's via left out, Magic marks a net that no device touches by writing
   ``$ **FLOATING`` after its capacitor, and the writer, which now refuses any line it cannot
   read, stopped the fault's build, so LVS never saw the fault. The writer now drops inline
   comments, and its known-answer netlist carries such a line.

Step noise in the full-loop figures
   A canonical netlist makes a run repeatable, not right: a change of 1e-7 in two capacitances
   cannot move a damped circuit by a millivolt, but a different sequence of time steps can. A 6 us
   record of the heavy case at fast_hot and 3.3 V (``benches/spread.sp``, extracted stage, from the
   levels then committed) shows it. With the benches' options (Gear, a charge tolerance of 1 fC,
   device bypass and a 1 ns step limit) the output's 250 ns averages wander irregularly by 5.4 mV
   peak to peak after the first microsecond. Three tighter settings were tried, each on the
   committed netlist and on a copy with its parasitic values rounded to 3 digits (8 to 13 runs on
   the 8 cores of this machine, an AMD EPYC, family 25):

   ====================================  ===========  ===========  =================================
   Added to the benches' options         Time points  Wall time    The two netlists part by
   ====================================  ===========  ===========  =================================
   none                                  61,400       400 s        (one run)
   charge tolerance 0.1 fC               104,000      530 s        up to 1.04 mV, drift 3.00/2.28 mV
   relative tolerance 1e-4               176,000      870 s        up to 0.22 mV, drift 4.57/4.62 mV
   both                                  (stopped after 40 minutes, not finished)
   ====================================  ===========  ===========  =================================

   The charge tolerance alone leaves the noise near a millivolt, and the relative tolerance of
   1e-4 is the cheapest of the three that brings it near the 0.3 mV that the efficiency rows need.
   With it the output settles smoothly with the loop's slow mode, about 5 mV below where the
   committed levels started it, so levels written at one tolerance are not the equilibrium of
   another. With the levels written again at 1e-4, ``make spread`` held the heavy case within its
   bounds (efficiency within 0.05 points, drift within 0.07 mV, wander 0.23 to 0.43 mV), but not
   the light case at 25% width: its drift moved by 0.34 mV with a 0.9 ns step limit, and its
   output wandered by 0.53 mV, against 0.3 and 0.5 mV. The light case therefore runs at 5e-5.
   ``benches/accurate.control`` sets the relative tolerance that ``steady_body.spice`` gives for
   the load (1e-4 at 150 mA, 5e-5 at 50 mA) for the runs whose figures need it: the heavy bench at
   3.3 V (the efficiency rows), the light bench at both widths, and their settling runs. At 5e-5,
   with the light levels written again, the light record stayed within 0.01 points and 0.10 mV of
   its committed run and wandered by 0.25 to 0.41 mV, and every light run's drift in the whole
   sign-off of commit 211e4e9 was at most 0.36 mV (slow_cold, 25% width) at every corner and
   width; the README has the record. A simulated microsecond costs 37 to 45 s here at the
   benches' options, 97 to 115 s in the heavy runs at 1e-4 and 143 to 167 s in the light runs at
   5e-5, with eight runs side by side. The heavy bench at the corner's own VIN and its mismatch
   samples judge only the regulation (at most 0.17% and 0.94% against 2%), and the line-step and
   loop benches keep the benches' options, so they keep their cost. ``make settled-levels`` was run again: each settling run now
   uses its bench's tolerances, so each bench starts at its own equilibrium, except the loop
   bench, which starts from the heavy bench's levels at 3.3 V, about a millivolt from its own;
   its margin is read from tones of 10 mV after 2.5 us of settling. ``reset`` in a control block
   restores the deck's options, so the light bench sets the tolerance again before its second run.

Loop bench run once
   The loop bench ran the same start twice, with and without the tones, so that the start's ring
   cancelled (entry "Loop margin that moved with the time step"); that made it the second most
   costly bench, 2 x 6.5 us per run. With the start no longer kicking the ramp base, one toned run
   at fast_hot gave 63.9 deg of margin with 3.9 deg of scatter, against 68.5 and 2.3 deg from the
   paired runs of the last whole sign-off (loop, fast_hot, extracted stage). The 500 kHz tone's
   gain reads 1.57 against 1.23: what the start leaves ringing at the output filter's 338 kHz
   resonance still leaks into that bin, and the scatter shows it. The margin less scatter, 60.0
   deg, stays 15 deg above its row, and the run takes 791 s instead of about 1,600 s, so the bench
   now runs once.

Mismatch samples shortened
   A mismatch sample of the heavy bench now runs 2.5 us instead of 3.5 us, and takes its level from
   the output's averages at 1.3, 1.9 and 2.5 us. The samples whose output still moves by 10 mV
   over the window read levels up to 9 mV from those of the 3.5 us runs (sample 3: 1.803 V
   against 1.794 V), because a faster mode still shares the first average; the sample with the
   largest error has a small tail and reads 0.88% in the 3.5 us run and 0.90% in the 2.5 us run
   (heavy, typical, 8 samples, extracted stage), against 2%.

Sign-off CPU time (open)
   The plan allows 140 CPU minutes as measured on the first machine. To compare machines, the
   first build's heavy bench (commit da1b7b8, schematic stage, eight 4.5 us runs side by side) was
   run again on this one: 538 to 597 s a run, against the 203 to 243 s that the first machine's
   README gives, so this machine is about 2.5 times slower and the budget is about 350 CPU minutes
   here. Three attempts:

   1. Settled starts and the merged extraction (entries above) shortened the full-loop runs to 2 to
      6.5 us and kept the extracted stage at the schematic's device count.
   2. The 1 fC charge tolerance with device bypass and a 1 ns step limit (entry "A charge
      tolerance that hid the sampler from the step control") cost what the default tolerance with
      a 0.5 ns limit had cost; the whole sign-off summed to about 480 CPU minutes here.
   3. The loop bench runs once and the mismatch samples 2.5 us (entries above), which saves about
      80 CPU minutes here: the whole sign-off of commit 03f423c summed to 384 CPU minutes of
      simulation spans, about 410 with the layout checks, the extractions and the build, which is
      about 165 minutes of the first machine.

   What is left is the full-loop simulated time, 166 us at about 2.1 CPU minutes per microsecond
   here. A profile of the heavy run (typical, first 0.6 us, extracted stage) counts
   557 points per clock period: 380 of them in the 12 ns around the two switching edges, where the
   PWM edge passes the level shifter, the dead-time chain, the tapered drivers and the switches in
   turn, and about one a nanosecond elsewhere, where the 1 ns step limit rules. The seven start-up
   runs, 74 us of it, are bounded by the soft-start that the plan fixes (tau of 1 us, 1.32 us at
   the slow corners).

   The tighter tolerances that the efficiency figures need (entry "Step noise in the full-loop
   figures") cost 2.6 times the benches' own per simulated microsecond in the heavy runs at 3.3 V
   and about 4 times in the light runs. The whole ``.ci/run`` of commit 211e4e9 took 29.5 minutes
   on an 8-core AMD EPYC (159 CPU minutes of simulation spans, 40 of them for the light runs),
   where the benches that did not change ran 3.0 to 3.4 times faster than on the Xeon above. On
   the Xeon it would take about 95 minutes, against the 90 minutes allowed there.

Crossed corners
---------------

The block benches ran once outside the sign-off (``make crossed``, ``benches/crossed.toml``) at
four crossings that the specification's ranges allow: fast transistors at -40 C with VDD 1.98 V
and VIN 3.6 V (fast_cold), fast transistors at 105 C with VDD 1.62 V and VIN 3.0 V
(fast_low_supply), slow transistors at -40 C with low resistor and capacitor values
(slow_rc_low), and fast transistors at 105 C with high resistor and capacitor values
(fast_rc_high). The benches were bias, erramp, ramp, rampstability, pwmcomp, pwmcycle,
levelshift, deadtime (on the extracted stage), sequencing and powerdown, without mismatch samples.
The locked corners stay as they are.

Two rows failed in the first pass, and both blocks were mended (entries above):

============================  ===============  ===============  ================
Row                           First pass       After the mend   Worst crossing
============================  ===============  ===============  ================
ramp_servo_stability          43.6%, 20.9%     4.6%             fast_cold
erramp_hold                   37.2 mV          21.4 mV          fast_rc_high
============================  ===============  ===============  ================

Every other row was met at every crossing in both passes; the worst figures of the second pass
were gate_edge 0.89 ns (fast_low_supply), dead_time 0.85 ns (fast_cold), pwmcomp_delay 2.08 ns
(fast_rc_high), ramp_converter_stability 53.3 deg (fast_cold), erramp_stability 70.8 deg and
erramp_gbw 49.2 MHz (fast_low_supply), ramp_gain 2.7%, levelshift_delay_rise 0.90 ns and
bias_startup 0.44 us (slow_rc_low), and powerdown_current 1.06 uA (fast_cold). The converter benches (heavy, light, linestep, loop, startup) were not run
at the crossings.

