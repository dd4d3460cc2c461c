* Segmented power stage
* Each segment keeps its own straps and gate nets as ports, so that the level above adds the metal and
* poly resistance that a capacitance-only extraction of the drawn stage cannot carry.
.subckt powerstage pdrive0 pdrive1 pdrive2 pdrive3 ndrive0 ndrive1 ndrive2 ndrive3
+ pout0 pout1 pout2 pout3 nout0 nout1 nout2 nout3 pgate0 pgate1 pgate2 pgate3
+ ngate0 ngate1 ngate2 ngate3 sw0 sw1 sw2 sw3 vin0 vin1 vin2 vin3 pgnd0 pgnd1 pgnd2 pgnd3
+ well substrate
xsegment0 pdrive0 ndrive0 pout0 nout0 pgate0 ngate0 sw0 vin0 pgnd0 well substrate powersegment
xsegment1 pdrive1 ndrive1 pout1 nout1 pgate1 ngate1 sw1 vin1 pgnd1 well substrate powersegment
xsegment2 pdrive2 ndrive2 pout2 nout2 pgate2 ngate2 sw2 vin2 pgnd2 well substrate powersegment
xsegment3 pdrive3 ndrive3 pout3 nout3 pgate3 ngate3 sw3 vin3 pgnd3 well substrate powersegment
.ends powerstage

* One quarter of the stage with its last driver inverters
* Fingers are 85 um (PMOS) and 50 um (NMOS) wide, with gates contacted at both ends, so that each
* finger's gate resistance stays small against the last inverter's. Every PMOS sits in the one
* n-well (well) and every NMOS inside the one p-tap ring (substrate).
.subckt powersegment pdrive ndrive pout nout pgate ngate sw vin pgnd well substrate

* high-side switch
xhigh sw pgate vin well sky130_fd_pr__pfet_g5v0d10v5 w=85 l=0.5 m=50 ad=12.3 as=12.3 pd=85.3 ps=85.3 $ 4.25 mm: 1.6 ohm, 0.40 ohm at full width; junctions as drawn, 0.29 um shared between fingers
* low-side switch
xlow sw ngate pgnd substrate sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 m=40 ad=7.25 as=7.25 pd=50.3 ps=50.3 $ 2.0 mm in 50 um fingers: 1.1 ohm, 0.27 ohm at full width

* last inverter, high-side gate
xpgup pout pdrive vin well sky130_fd_pr__pfet_g5v0d10v5 w=85 l=0.5 m=5 ad=14.8 as=14.8 pd=102.3 ps=102.3 $ 16 ohm: gate edge under 1 ns at slow_hot, extracted; junctions as drawn, six 0.29 um stripes for five fingers
xpgdown pout pdrive pgnd substrate sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 m=4 ad=24 as=24 pd=49 ps=49 $ 13 ohm: gate edge under 1 ns at slow_hot; 48 um fingers fit the low-side row

* last inverter, low-side gate
xngup nout ndrive vin well sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 m=3 ad=37.5 as=37.5 pd=76 ps=76 $ 30 ohm into 3 pF: edge under 1 ns at slow_hot
xngdown nout ndrive pgnd substrate sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 m=2 ad=25 as=25 pd=51 ps=51 $ 25 ohm: fast turn-off of the low side

.ends powersegment
