pleatbiquad bias cell alone: start-up from a supply ramp, each output into a cell's reference diode

.param ramp=100n

xbias ib1 ib2 ib3 ib4 ibt vdd 0 pb_bias

* supply ramp from 0 V; the operating point takes the dc value
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* each output through a 0 V source into a copy of pb_gm's reference diode, i5 from ibt
vsense1 ib1 d1 0
vsense2 ib2 d2 0
vsense3 ib3 d3 0
vsense4 ib4 d4 0
vsense5 ibt d5 0
xdiode1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdiode2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdiode3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdiode4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdiode5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4

* first guess of the reference operating point: the gm devices' gate near its on level
* A cell with a broken start-up also has a zero-current state at DC, and with five outputs the
* solver fell into it at ss_cold. A healthy cell has one operating point, which the guess does not
* move (the same currents to 9 digits at every corner).
* Under uic ngspice also starts the transient from a node's nodeset, which kept the start-up off,
* so the .ic puts ngate back at 0 V for the ramp.
.nodeset v(xbias.ngate)=0.6
.ic v(xbias.ngate)=0

* Gear integration: under the trapezoidal rule the sensed currents ring from step to step.
.option method=gear

* ramp and 12 us after it, from all nodes at 0 V, in steps of at most 5 ns or a thousandth of the ramp
.tran 5n {ramp+12u} 0 {max(5n, ramp/1000)} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save vsense1#branch vsense2#branch vsense3#branch vsense4#branch vsense5#branch vdd#branch

* operating point at full supply, the reference for the settled currents
* A failed operating point falls back to a transient one without a word, so the post checks that
* it found the cell on.
op
let op1 = i(vsense1)
let op2 = i(vsense2)
let op3 = i(vsense3)
let op4 = i(vsense4)
let op5 = i(vsense5)
let opdd = -i(vdd)
echo "i1 $&op1" > biasstart_op.dat
echo "i2 $&op2" >> biasstart_op.dat
echo "i3 $&op3" >> biasstart_op.dat
echo "i4 $&op4" >> biasstart_op.dat
echo "i5 $&op5" >> biasstart_op.dat
echo "idd $&opdd" >> biasstart_op.dat

run
let i1 = i(vsense1)
let i2 = i(vsense2)
let i3 = i(vsense3)
let i4 = i(vsense4)
let i5 = i(vsense5)
let idd = -i(vdd)
linearize i1 i2 i3 i4 i5 idd
wrdata biasstart.dat i1 i2 i3 i4 i5 idd
.endc

.end
