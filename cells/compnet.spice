* Type-III compensation network
.subckt compnet vout fb vc vss

* divider VOUT/4 from four equal units
* One 66.7 kohm unit (1 x 204 um) is repeated so that the 1/4 ratio rests on matching alone.
xtop1 vout top1 vss sky130_fd_pr__res_high_po w=1 l=204 $ R1 part 1: 200 kohm top, 9 uA from VOUT
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=1 l=204 $ R1 part 2
xtop3 top2 fb vss sky130_fd_pr__res_high_po w=1 l=204 $ R1 part 3
xbottom fb vss vss sky130_fd_pr__res_high_po w=1 l=204 $ R1/3 for FB = VOUT/4

* second zero and first pole
xc3 vout mid3 sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ C3 2.8 pF: zero at 0.28 MHz with R1
xr3 mid3 fb vss sky130_fd_pr__res_high_po w=1 l=37 $ R3 12.4 kohm: pole at 4.5 MHz with C3

* integrator, first zero, second pole
xr2 fb mid2 vss sky130_fd_pr__res_high_po w=1 l=204 $ R2 66 kohm: R2/R1 = 0.33 sets crossover 0.75 MHz
xc1 mid2 vc sky130_fd_pr__cap_mim_m3_1 w=82 l=82 $ C1 13.4 pF: zero at 0.18 MHz with R2
xc2 fb vc sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ C2 0.2 pF: pole at 12 MHz with R2

.ends compnet
