pleatbiquad tuner loops: the string amplifier and the master's common mode, each broken in its own copy

.include $ROOT/cells/pb_tune_analog.spice
.include $ROOT/benches/ibt_load.inc

* Both copies hold the zero phase at code 0, the master's lightest load, since while integrating
* the open-circuit capacitors leave no operating point. Copy a has the amplifier's feedback
* broken by a large inductor, with the test signal through a large capacitor, so its operating point
* is the closed loop's. Copy b injects common mode at both sense ports of the master at once.
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vlow low 0 0
vhigh high 0 {vdd}

* each copy's own bias cell, the four filter outputs into copies of a cell's reference diode
xbiasa ib1a ib2a ib3a ib4a ibta vdd 0 pb_bias
xla1 ib1a 0 ibt_load
xla2 ib2a 0 ibt_load
xla3 ib3a 0 ibt_load
xla4 ib4a 0 ibt_load
xbiasb ib1b ib2b ib3b ib4b ibtb vdd 0 pb_bias
xlb1 ib1b 0 ibt_load
xlb2 ib2b 0 ibt_load
xlb3 ib3b 0 ibt_load
xlb4 ib4b 0 ibt_load

* copy a: amplifier loop broken
xa vcm ibta high low low low low low low low low deca mida fba opa ona opa ona vdd 0 pb_tune_open
lbreak mida fba 1g
cbreak fba inja 1
vinja inja 0 dc 0 ac 1

* copy b: master common mode broken
xb vcm ibtb high low low low low low low low low decb midb midb opb onb spb snb vdd 0 pb_tune_open
vinjpb spb opb dc 0 ac 1
vinjnb snb onb dc 0 ac 1

.control
set num_threads=1
save mida fba opb onb spb snb
ac dec 40 1k 10g

* return ratio: returned signal over injected, negated
let amp = -v(mida)/v(fba)
let master_cm = -(v(opb)+v(onb))/(v(spb)+v(snb))
set wr_singlescale
set wr_vecnames
wrdata tunestab.dat amp master_cm
.endc
.end
