* The master alone: the filter's bias cell with its four outputs on copies of the cells' reference
* diodes, and the tuner's analog part running one trial at the code of the vtr sources.

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/cells/pb_tune_analog.spice
.include $ROOT/benches/ibt_load.inc

vdd vdd 0 {vdd}
vref ref 0 0.9
rref ref vcm 10k
cref vcm 0 10p

xbias ib1 ib2 ib3 ib4 ibt vdd 0 pb_bias
xtune vcm ibt zero integrate chop strobe tr0 tr1 tr2 tr3 tr4 dec vdd 0 pb_tune_analog
xload1 ib1 0 ibt_load
xload2 ib2 0 ibt_load
xload3 ib3 0 ibt_load
xload4 ib4 0 ibt_load

* trial code, 0 unless set in control
vtr4 tr4 0 0
vtr3 tr3 0 0
vtr2 tr2 0 0
vtr1 tr1 0 0
vtr0 tr0 0 0

* One trial as the controller runs it at any reference: the capacitors zeroed, then T = 100 ns of
* integration with the chop halfway. The operating point sits in the zeroed state.
vzero zero 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
vintegrate integrate 0 pwl(0 0 5n 0 5.2n {vdd} 105n {vdd} 105.2n 0)
vchop chop 0 pwl(0 0 55n 0 55.2n {vdd})
vstrobe strobe 0 0
