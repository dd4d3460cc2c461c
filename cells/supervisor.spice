* Supply supervisor
.subckt supervisor vin pgnd vdd vss force_off supply_ok

* VDD present
* Both devices are gated by VDD itself: the PMOS pull-up from VIN is strong while VDD is absent
* and fades as VDD rises, so the node falls once VDD passes about 1.3 V at typical.
xvddup vdd_low vdd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.2 as=0.2 pd=1.3 ps=1.3 $ long: 70 nA from VIN at fast_hot
xvdddown vdd_low vdd pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.2 as=0.2 pd=1.3 ps=1.3 $ equal W/L: trip near 1.3 V

* VIN above VDD plus a PMOS threshold
* This trips near 2.7 V at every corner, because the threshold is measured from VDD.
xvinup vin_good vdd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5 $ strong: trips within 0.1 V of VDD + |Vtp|
xvindown1 vin_good vdd vinsink pgnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.2 as=0.2 pd=1.3 ps=1.3 $ weak sink, two in series for 0.25 uA
xvindown2 vinsink vdd pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.2 as=0.2 pd=1.3 ps=1.3 $ weak sink

* force off: vdd_low or not vin_good
xfvddinvp vdd_good vdd_low vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum inverter
xfvddinvn vdd_good vdd_low pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum inverter
xfnandp1 force_raw vdd_good vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ NAND2
xfnandp2 force_raw vin_good vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ NAND2
xfnandn1 force_raw vdd_good fnands pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ NAND2
xfnandn2 fnands vin_good pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ NAND2
xfbuf1p force_b force_raw vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ buffer
xfbuf1n force_b force_raw pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ buffer
xfbuf2p force_off force_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ drives six level-shifter clamps, 40 fF
xfbuf2n force_off force_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ drives six level-shifter clamps

* supply_ok into the VDD domain
xokup ok_raw vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak pull-up, current only while forced off
xokdown ok_raw force_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ thick gate takes the VIN-level force_off
xokinv1p ok_b ok_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xokinv1n ok_b ok_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum inverter
xokinv2p supply_ok ok_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xokinv2n supply_ok ok_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum inverter

.ends supervisor
