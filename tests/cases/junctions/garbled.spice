* A capacitor with a value that is not a number

.subckt powerstage vin sw pgnd pdrive ndrive well substrate
X0 sw pdrive vin well sky130_fd_pr__pfet_g5v0d10v5 ad=40 pd=80 as=30 ps=60 w=10 l=0.5 M=1
C0 vin sw 76.6x7519f
.ends
