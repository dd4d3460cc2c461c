* PWM latch and clock pulse
.subckt pwmlogic clk cmp enable pwm pulse vdd vss

* clock input buffer
xclk1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input load of about 5 fF on the clock pin
xclk1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
xclk2p clk_in clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharpens the 1 ns edge
xclk2n clk_in clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the 1 ns edge

* pulse width delay
* A poly resistor into a MIM capacitor gives about 6 ns at typical; it moves with R and C by at most
* 1.3 times, which keeps the pulse between the comparator's recovery and a 90% duty limit.
xdelr clk_in delay_a vss sky130_fd_pr__res_high_po w=1 l=190 $ 62 kohm
xdelc delay_a vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 170 fF: tau 10 ns, half swing in 6 ns
xdel1p delay_b delay_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold sensing inverter
xdel1n delay_b delay_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced for a mid-rail threshold
xdel2p delay_c delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the edge
xdel2n delay_c delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* clock pulse: clock and not delayed clock
xpnap1 pulse_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2
xpnap2 pulse_b delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2
xpnan1 pulse_b clk_in pnas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2, two in series
xpnan2 pnas delay_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2
xpinvp pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the ramp reset switch
xpinvn pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the ramp reset switch

* set window after the pulse
* The window is held near 2 ns so that no simulator step can pass over it.
xsd1p set_a pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow inverter, a third of the window
xsd1n set_a pulse vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ slow inverter
xsd2p set_b set_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow inverter
xsd2n set_b set_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ slow inverter
xsd3p pulse_late_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow inverter
xsd3n pulse_late_b set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ slow inverter

* set: enabled, window open and ramp below VC
xeninvp disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xeninvn disable enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ minimum inverter
xsetp1 sets1 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR4, four in series
xsetp2 sets2 pulse_late_b sets1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR4
xsetp3 sets3 disable sets2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR4
xsetp4 set cmp sets3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR4, latest input at the output
xsetn1 set pulse vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ NOR4
xsetn2 set pulse_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ NOR4
xsetn3 set disable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ NOR4
xsetn4 set cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ NOR4

* latch, cleared by the pulse or the comparator
xqp1 qs1 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR3, q = nor(pulse, cmp, q_b)
xqp2 qs2 cmp qs1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR3
xqp3 q q_b qs2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR3
xqn1 q pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR3, fast clear
xqn2 q cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR3, fast clear
xqn3 q q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR3
xqbp1 qbs q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2, q_b = nor(set, q)
xqbp2 q_b set qbs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2
xqbn1 q_b q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2
xqbn2 q_b set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2

* output buffer
xo1p pwm_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ isolates the latch
xo1n pwm_b q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ isolates the latch
xo2p pwm pwm_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the level shifter input
xo2n pwm pwm_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter input

.ends pwmlogic
