* Segment gate driver
.subckt driver pon non enable pdrive ndrive vin pgnd

* high-side path: pdrive = pon and enable
xpnand1 pnand pon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ gating NAND sized to drive the x5 inverter in 0.3 ns
xpnand2 pnand enable vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ gating NAND
xpnand3 pnand pon pstack pgnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ two in series at the PMOS width
xpnand4 pstack enable pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=9 ps=9 $ gating NAND
xpinvp pdrive pnand vin vin sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=50 as=50 pd=101 ps=101 $ taper x6 into the last inverter's 1.2 pF
xpinvn pdrive pnand pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=41 ps=41 $ taper x6

* low-side path: ndrive = not (non and enable)
xnnand1 nnand non vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ gating NAND
xnnand2 nnand enable vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ gating NAND
xnnand3 nnand non nstack pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ two in series
xnnand4 nstack enable pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ gating NAND
xninv1p nmid nnand vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13 $ taper x3
xninv1n nmid nnand pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=6 ps=6 $ taper x3
xninv2p ndrive nmid vin vin sky130_fd_pr__pfet_g5v0d10v5 w=54 l=0.5 ad=27 as=27 pd=55 ps=55 $ taper x4 into the last inverter's 0.6 pF
xninv2n ndrive nmid pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=21 l=0.5 ad=10.5 as=10.5 pd=22 ps=22 $ taper x4

.ends driver
