* pb_bias of the replica generator case

.subckt pb_bias ib1 ib2 vdd vss
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Triode, 0.2 V
xmnct ntriode ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmp1 ib1 ngate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2
* output to the second cell, kept out of triode
xmp2 ib2 ngate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* copy of the stack, its lower device in triode
xmnsa pcasc ngate nsink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsb nsink ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends pb_bias
