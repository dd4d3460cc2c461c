* Logic buffer for sequencer outputs
.subckt ctrlbuf in out vdd vss
xinv1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ input stage of the kit's buf_2
xinv1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input stage of the kit's buf_2
xinv2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage of buf_2, two 1 um fingers
xinv2n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output stage of buf_2, two 0.65 um fingers
.ends ctrlbuf
