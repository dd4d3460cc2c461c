* Level shifter from VDD to VIN
.subckt levelshift in out force_off vdd vss vin pgnd

* true and complement inputs
xinv1p in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one thick 12 um gate
xinv1n in_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one thick 12 um gate
xinv2p in_t in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one thick 12 um gate
xinv2n in_t in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one thick 12 um gate

* invert force_off
xforceinvp force_b force_off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ light load, one 6 um gate
xforceinvn force_b force_off pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ light load, one 6 um gate

* cross-coupled latch
* The input pair sees only VDD on its gates, 1.62 V at slow_cold against a 0.9 V threshold, so it is
* twelve times as wide as the latch PMOS to win the fight. With VIN at 3.6 V it still flips at 1.15 V.
* While force_off is high, xcut_b opens the branch that sets the latch, and xforce holds the latch
* off. Nothing fights, so the state holds under any mismatch and with VDD absent or ramping.
xpulldown_b cut_b in_t pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13 $ flips at VDD 1.62 V, ss, -40 C, VIN 3.6 V
xcut_b latch_b force_b cut_b pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7 $ full VIN on its gate, so half the pair's width is enough
xpulldown latch in_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13 $ flips at VDD 1.62 V, ss, -40 C, VIN 3.6 V
xpullup latch latch_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ weak latch side, loses to the pair
xpullup_b latch_b latch vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ weak latch side, loses to the pair
xforce latch force_off pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ twice the 1 um latch PMOS at full gate drive

* output buffer, out follows in
* The first inverter switches low, so it catches the latch node early on its slow rise through the
* 1 um PMOS and late on its fast fall. Rise and fall delays then agree within 0.1 ns.
xbuf1p out_b latch vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ weak, low threshold, matches the latch rise
xbuf1n out_b latch pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ strong, low threshold
xbuf2p out out_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13 $ drives the deadtime gates, about 50 fF
xbuf2n out out_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=6 ps=6 $ drives the deadtime gates

.ends levelshift
