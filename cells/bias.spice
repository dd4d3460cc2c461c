* Beta-multiplier bias
.subckt bias en ierramp ipwmcomp iramp vdd vss

* enable
xeninvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xeninvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum inverter

* beta multiplier core
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit NMOS, long L for output resistance
xn2 pmirror nbias nsource vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4 times the unit
xres nsource vss vss sky130_fd_pr__res_high_po w=1 l=27 $ 9.2 kohm sets 10 uA; R and mobility drift together
xp1 nbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror, 0.3 V overdrive
xp2 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror

* outputs
xout1 ierramp pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA to the error amplifier
xout2 ipwmcomp pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA to the comparator
xout3 iramp pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA to the ramp

* start-up
* The weak pull-up holds kick high while nbias sits at zero, and the kick device then pulls the PMOS
* mirror on; once the core runs, nbias overpowers the pull-up and the kick ends.
xkickup kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ weak pull-up, about 1 uA
xkickdown kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins once nbias passes 0.45 V
xkick pmirror kick kickfoot vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up current into the mirror
xkicken kickfoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no kick while disabled

* off state
xoffn nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the core off
xoffp pmirror en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns every output off

.ends bias
