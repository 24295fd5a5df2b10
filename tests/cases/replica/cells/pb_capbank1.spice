* pb_capbank1 of the replica generator case

.subckt pb_capbank1 p n t0 vss
xcp0 p bp0 sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26 m=2
xmsp0 bp0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
.ends pb_capbank1
