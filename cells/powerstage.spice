* Segmented power stage
.subckt powerstage pdrive0 pdrive1 pdrive2 pdrive3 ndrive0 ndrive1 ndrive2 ndrive3
+ pgate0 pgate1 pgate2 pgate3 ngate0 ngate1 ngate2 ngate3 sw vin pgnd
xsegment0 pdrive0 ndrive0 pgate0 ngate0 sw vin pgnd powersegment
xsegment1 pdrive1 ndrive1 pgate1 ngate1 sw vin pgnd powersegment
xsegment2 pdrive2 ndrive2 pgate2 ngate2 sw vin pgnd powersegment
xsegment3 pdrive3 ndrive3 pgate3 ngate3 sw vin pgnd powersegment
.ends powerstage

* One quarter of the stage with its last driver inverters
* Fingers are 85 um (PMOS) and 100 um (NMOS) wide, with gates contacted at both ends, so that the
* drawn stage stays near 300 devices when Magic extracts every finger.
.subckt powersegment pdrive ndrive pgate ngate sw vin pgnd

* high-side switch
xhigh sw pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=85 l=0.5 m=50 ad=42.5 as=42.5 pd=86 ps=86 $ 4.25 mm: 1.6 ohm, 0.40 ohm at full width
* low-side switch
xlow sw ngate pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 m=20 ad=50 as=50 pd=101 ps=101 $ 2.0 mm: 1.28 ohm, 0.32 ohm at full width

* last inverter, high-side gate
xpgup pgate pdrive vin vin sky130_fd_pr__pfet_g5v0d10v5 w=85 l=0.5 m=4 ad=42.5 as=42.5 pd=86 ps=86 $ 20 ohm: turns 6.5 pF off in 0.6 ns at typical, 0.8 ns at slow_hot
xpgdown pgate pdrive pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 m=3 ad=32 as=32 pd=65 ps=65 $ 13 ohm: gate edge under 1 ns at slow_hot

* last inverter, low-side gate
xngup ngate ndrive vin vin sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 m=3 ad=37.5 as=37.5 pd=76 ps=76 $ 30 ohm into 3 pF: edge under 1 ns at slow_hot
xngdown ngate ndrive pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 m=2 ad=25 as=25 pd=51 ps=51 $ 25 ohm: fast turn-off of the low side

.ends powersegment
