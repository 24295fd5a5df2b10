* load on the bias cell's fifth output (ibt) where no tuner is in the testbench, and on the four
* filter outputs where the tuner's benches leave the filter's cells out

* a copy of pb_gm's reference diode xmb0, so the bias cell sees the master cell's load
.subckt ibt_load ibt vss
xdiode ibt ibt vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
.ends ibt_load
