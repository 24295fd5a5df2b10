* pb_lpf: second-order Butterworth gm-C lowpass, 10 MHz

* The filter body, with each node's common-mode sense (s1p s1n, s2p s2n), node 1, each cell's
* reference input and each cell's own supply brought out, so a testbench can break a common-mode
* loop or read a cell's currents.
.subckt pb_lpf_open inp inn outp outn vcm t0 t1 t2 t3 t4 n1p n1n s1p s1n s2p s2n ib1 ib2 ib3 ib4 vdd1 vdd2 vdd3 vdd4 vss

* input and feedback cells into node 1
xg1 inp inn n1p n1n s1p s1n vcm ib1 vdd1 vss pb_gm
xg2 outn outp n1p n1n s1p s1n vcm ib2 vdd2 vss pb_gm

* second integrator and damping into node 2
xg3 n1p n1n outp outn s2p s2n vcm ib3 vdd3 vss pb_gm
xg4 outn outp outp outn s2p s2n vcm ib4 vdd4 vss pb_gm

* drawn trim banks, C1 = 2 C2 with the ADC's 2 pF per side counted in node 2
* Their fixed counts come from the filter's own fc(k) on the extracted banks and pb_gm.
* Over the corners the largest step is 2.176 to 2.185% and the trimmed cutoff 9.89 to 10.10 MHz.
xc1 n1p n1n t0 t1 t2 t3 t4 vss pb_capbank1
xc2 outp outn t0 t1 t2 t3 t4 vss pb_capbank2

.ends pb_lpf_open

* the filter as used: the bias cell, sense ports on their nodes, one supply
* ibt is the bias cell's fifth output, the reference of the tuning loop's master cell.
.subckt pb_lpf inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd vss
xbias ib1 ib2 ib3 ib4 ibt vdd vss pb_bias
xopen inp inn outp outn vcm t0 t1 t2 t3 t4 n1p n1n n1p n1n outp outn ib1 ib2 ib3 ib4 vdd vdd vdd vdd vss pb_lpf_open
.ends pb_lpf
