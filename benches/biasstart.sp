pleatbiquad bias cell alone: start-up from a supply ramp, each output into a cell's reference diode

.param ramp=100n

xbias ib1 ib2 ib3 ib4 vdd 0 pb_bias

* supply ramp from 0 V; the operating point takes the dc value
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* each output through a 0 V source into a copy of pb_gm's reference diode
vsense1 ib1 d1 0
vsense2 ib2 d2 0
vsense3 ib3 d3 0
vsense4 ib4 d4 0
xdiode1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdiode2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdiode3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdiode4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4

* Gear integration: under the trapezoidal rule the sensed currents ring from step to step.
.option method=gear

* ramp and 12 us after it, from all nodes at 0 V, in steps of at most 5 ns or a thousandth of the ramp
.tran 5n {ramp+12u} 0 {max(5n, ramp/1000)} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save vsense1#branch vsense2#branch vsense3#branch vsense4#branch vdd#branch

* operating point at full supply, the reference for the settled currents
* A failed operating point falls back to a transient one without a word, so the post checks that
* it found the cell on.
op
let op1 = i(vsense1)
let op2 = i(vsense2)
let op3 = i(vsense3)
let op4 = i(vsense4)
let opdd = -i(vdd)
echo "i1 $&op1" > biasstart_op.dat
echo "i2 $&op2" >> biasstart_op.dat
echo "i3 $&op3" >> biasstart_op.dat
echo "i4 $&op4" >> biasstart_op.dat
echo "idd $&opdd" >> biasstart_op.dat

run
let i1 = i(vsense1)
let i2 = i(vsense2)
let i3 = i(vsense3)
let i4 = i(vsense4)
let idd = -i(vdd)
linearize i1 i2 i3 i4 idd
wrdata biasstart.dat i1 i2 i3 i4 idd
.endc

.end
