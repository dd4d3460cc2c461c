* Break-before-make logic
.subckt deadtime pwm drv_en pgate0 pgate1 pgate2 pgate3 ngate0 ngate1 ngate2 ngate3 pon non vin pgnd

* high-side gates all off
* A skewed NAND4 on the sensed PMOS gates. Its weak stack pulls highoff_b low once every enabled
* gate has risen, at about the time the last one passes VIN - 0.5 V. While pon is high the stack
* is cut, so any PMOS gate that starts to fall raises highoff_b at once instead of fighting it.
xhighp0 highoff_b pgate0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ detector, strong pull-up
xhighp1 highoff_b pgate1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ detector, strong pull-up
xhighp2 highoff_b pgate2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ detector, strong pull-up
xhighp3 highoff_b pgate3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ detector, strong pull-up
xhighn0 highoff_b pgate0 highs1 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ weak stack of four
xhighn1 highs1 pgate1 highs2 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ weak stack of four
xhighn2 highs2 pgate2 highs3 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ weak stack of four
xhighn3 highs3 pgate3 highs4 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ weak stack of four
xhighcut highs4 pon_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ twice the stack width, adds little resistance
xhighinvp highoff_early highoff_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ minimum logic inverter
xhighinvn highoff_early highoff_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ minimum logic inverter

* delay the all-off, clear it at once
* The resistor and the 15 fF of NAND3 gate it drives hold the low-side turn-on back by 0.35 ns.
* Poly and gate oxide move less over the corners than the logic does, so this share of the gap
* grows only 1.13 times at slow_hot. Keep the 25 kohm net short and away from the switch node.
xhighdelay highoff_early highoff pgnd sky130_fd_pr__res_high_po w=0.35 l=15 $ 15 kohm into 15 fF
xhighreset highoff highoff_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clears 15 fF in 0.1 ns
xhighhold highoff pon pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ holds the net below 0.4 V while pon is high

* low-side gates all off
* The mirror image: a skewed NOR4 whose weak PMOS stack pulls lowoff high only once every enabled
* NMOS gate is low, cut while non is high.
xlowcut lows0 non vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=17 ps=17 $ four times the stack width
xlowp0 lows1 ngate0 lows0 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ weak stack of four
xlowp1 lows2 ngate1 lows1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ weak stack of four
xlowp2 lows3 ngate2 lows2 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ weak stack of four
xlowp3 lowoff ngate3 lows3 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ weak stack of four
xlown0 lowoff ngate0 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ detector, strong pull-down
xlown1 lowoff ngate1 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ detector, strong pull-down
xlown2 lowoff ngate2 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ detector, strong pull-down
xlown3 lowoff ngate3 pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ detector, strong pull-down
xlowinv1p lowoff_b lowoff vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ minimum logic inverter, light load on the stack
xlowinv1n lowoff_b lowoff pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ minimum logic inverter
xlowinv2p lowoff_early lowoff_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ minimum logic inverter
xlowinv2n lowoff_early lowoff_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ minimum logic inverter

* delay the all-off, clear it at once
xlowdelay lowoff_early lowoff_delayed pgnd sky130_fd_pr__res_high_po w=0.35 l=6 $ 7 kohm, so the hold device wins against the inverter
xlowreset lowoff_delayed lowoff_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ clears 15 fF in 0.1 ns
xlowhold lowoff_delayed non pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ holds the net below 0.4 V while non is high

* high-side request: pon = pwm and lowoff and drv_en
xponap1 pon_b pwm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NAND3
xponap2 pon_b lowoff_delayed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NAND3
xponap3 pon_b drv_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NAND3
xponan1 pon_b lowoff_delayed ponas1 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7 $ latest input next to the output
xponan2 ponas1 pwm ponas2 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7 $ three in series
xponan3 ponas2 drv_en pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7 $ three in series
xponinvp pon pon_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=25 ps=25 $ drives four gating NANDs, 0.15 pF
xponinvn pon pon_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=11 ps=11 $ drives four gating NANDs

* low-side request: non = not pwm and highoff and started
xpwminvp pwm_b pwm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ minimum logic inverter
xpwminvn pwm_b pwm pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ minimum logic inverter
xnonap1 non_b pwm_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NAND3
xnonap2 non_b highoff vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NAND3
xnonap3 non_b started vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NAND3
xnonan1 non_b highoff nonas1 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7 $ latest input next to the output
xnonan2 nonas1 pwm_b nonas2 pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7 $ three in series
xnonan3 nonas2 started pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7 $ three in series
xnoninvp non non_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=25 ps=25 $ drives four gating NANDs
xnoninvn non non_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=11 ps=11 $ drives four gating NANDs

* low side held off until the first high-side pulse
* A NOR latch set by pon and cleared while drv_en is low, so a restart never discharges a charged output.
xenlinvp drv_en_b drv_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ minimum logic inverter
xenlinvn drv_en_b drv_en pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ minimum logic inverter
xlatchap1 latcha1 drv_en_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NOR2, started = nor(clear, waiting)
xlatchap2 started waiting latcha1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NOR2
xlatchan1 started drv_en_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ NOR2
xlatchan2 started waiting pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ NOR2
xlatchbp1 latchb1 pon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NOR2, waiting = nor(pon, started)
xlatchbp2 waiting started latchb1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ NOR2
xlatchbn1 waiting pon pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ NOR2
xlatchbn2 waiting started pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ NOR2

.ends deadtime
