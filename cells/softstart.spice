* Soft-start filter
.subckt softstart vref ss release vdd vss fb

* divider VREF/2 in equal units
* Three 66.7 kohm units on each side give a 100 kohm Thevenin resistance, which with 10 pF sets tau = 1.0 us.
xupper1 vref up1 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit, 2.3 uA from VREF
xupper2 up1 up2 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xupper3 up2 divided vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xlower1 divided low1 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xlower2 low1 low2 vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xlower3 low2 vss vss sky130_fd_pr__res_high_po w=1 l=204 $ 66.7 kohm unit
xcap ss vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF: tau 1.0 us with 100 kohm

* SS follows FB until release
* The divider stays at VREF/2 while it is cut off, so at release SS starts from FB and rises to VREF/2 through the same 100 kohm.
xinvp hold release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinvn hold release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum inverter
xconnect divided release ss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a few hundred ohm at 0.45 V, under 1% of the 100 kohm that sets tau
xfollow fb hold ss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, small beside the 50 kohm behind FB

.ends softstart
