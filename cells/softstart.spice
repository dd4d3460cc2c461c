* Soft-start filter
.subckt softstart vref ss release vdd vss

* divider VREF/2 in equal units
* Three 66.7 kohm units on each side give a 100 kohm Thevenin resistance, which with 10 pF sets tau = 1.0 us.
xupper1 vref up1 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit, 2.3 uA from VREF
xupper2 up1 up2 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xupper3 up2 ss vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xlower1 ss low1 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xlower2 low1 low2 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xlower3 low2 vss vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xcap ss vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF: tau 1.0 us with 100 kohm

* discharge until release
xinvp hold release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinvn hold release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum inverter
xdump ss hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 kohm: empties 10 pF in 0.1 us, long L for low leakage at 105 C

.ends softstart
