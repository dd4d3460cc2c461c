Loop gain demodulation without the sense node
.param a1=1 a2=1 a3=1 a4=1 p1=0 p2=0 p3=0 p4=0
vout1 vout 0 sin(0 5m 500k 0 0 0)
rout vout 0 1k

.control
set num_threads=1
save v(vout)
tran 0.5n 6u 2u
linearize v(vout)
.include MEASURE
.endc
.end
