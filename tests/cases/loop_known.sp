Known loop gain for the tone demodulation
* The runner puts .param lines for a1 to a4 (gain) and p1 to p4 (phase in degrees), drift (a
* ramp in volts over the 4 us window, common to both sides) and tail (a 1.5 us exponential decay
* from the window's start, tail volts on sense and twice that on vout) above this deck. sense
* carries the four tones at 5 mV; vout = -gain x sense, shifted by the phase.
vsense1 sense s1 sin(0 5m 500k 0 0 0)
vsense2 s1 s2 sin(0 5m 750k 0 0 0)
vsense3 s2 s3 sin(0 5m 1000k 0 0 0)
vsense4 s3 s4 sin(0 5m 1250k 0 0 0)
vsensedrift s4 s5 pwl(0 0 2u 0 6u {drift})
bsensetail s5 0 v = tail*exp(-max(time-2u, 0)/1.5u)
vout1 vout o1 sin(0 {-5m*a1} 500k 0 0 {p1})
vout2 o1 o2 sin(0 {-5m*a2} 750k 0 0 {p2})
vout3 o2 o3 sin(0 {-5m*a3} 1000k 0 0 {p3})
vout4 o3 o4 sin(0 {-5m*a4} 1250k 0 0 {p4})
voutdrift o4 o5 pwl(0 0 2u 0 6u {drift})
bouttail o5 0 v = 2*tail*exp(-max(time-2u, 0)/1.5u)
rsense sense 0 1k
rout vout 0 1k

.control
set num_threads=1
save v(vout) v(sense)
tran 0.5n 6u 2u
linearize v(vout) v(sense)
.include MEASURE
.endc
.end
