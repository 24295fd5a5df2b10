pleatbiquad common-mode loop gain, each integrating node broken at both cells' sense ports

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

* Three copies of the filter at code 0, the lightest node: a has node 1 broken, b node 2, and c
* node 2 with no ADC load. One AC source per sense port, in phase, injects common mode into both
* cells of the node at once, so the other cell's loop cannot close around the break.
* Case c stands for an ADC whose capacitors float between the outputs or whose sampling
* switches are open, which leaves the common-mode loop of node 2 without that capacitance.

* Each copy has its own vcm filter and source resistors, so no copy's injection reaches another
* through the gates it would share.
vdd vdd 0 {vdd}
vcmr vcmr 0 0.9
vicm icm 0 0.9

* trim pins low through 1 kOhm (code 0)
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k

* copy a: node 1 broken
rcma vcmr vcma 10k
ccma vcma 0 10p
ripa icm inpa 500
rina icm inna 500
xbiasa ib1a ib2a ib3a ib4a ibta vdd 0 pb_bias
xibta ibta 0 ibt_load
xa inpa inna outpa outna vcma t0 t1 t2 t3 t4 n1pa n1na s1pa s1na outpa outna ib1a ib2a ib3a ib4a vdd vdd vdd vdd 0 pb_lpf_open
xcadcpa outpa 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcna outna 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
vinjpa s1pa n1pa dc 0 ac 1
vinjna s1na n1na dc 0 ac 1

* copy b: node 2 broken
rcmb vcmr vcmb 10k
ccmb vcmb 0 10p
ripb icm inpb 500
rinb icm innb 500
xbiasb ib1b ib2b ib3b ib4b ibtb vdd 0 pb_bias
xibtb ibtb 0 ibt_load
xb inpb innb outpb outnb vcmb t0 t1 t2 t3 t4 n1pb n1nb n1pb n1nb s2pb s2nb ib1b ib2b ib3b ib4b vdd vdd vdd vdd 0 pb_lpf_open
xcadcpb outpb 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcnb outnb 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
vinjpb s2pb outpb dc 0 ac 1
vinjnb s2nb outnb dc 0 ac 1

* copy c: node 2 broken, no ADC load
rcmc vcmr vcmc 10k
ccmc vcmc 0 10p
ripc icm inpc 500
rinc icm innc 500
xbiasc ib1c ib2c ib3c ib4c ibtc vdd 0 pb_bias
xibtc ibtc 0 ibt_load
xc inpc innc outpc outnc vcmc t0 t1 t2 t3 t4 n1pc n1nc n1pc n1nc s2pc s2nc ib1c ib2c ib3c ib4c vdd vdd vdd vdd 0 pb_lpf_open
vinjpc s2pc outpc dc 0 ac 1
vinjnc s2nc outnc dc 0 ac 1

.control
set num_threads=1
save n1pa n1na s1pa s1na outpb outnb s2pb s2nb outpc outnc s2pc s2nc

* The operating point's first Newton pass fails from the kit's junction guesses, and gmin stepping
* starts again from zero whatever it left, so noopiter skips it and changes no result.
option noopiter

* The read-out needs only the first fall through unity, below 50 MHz at every corner, so the sweep
* ends at 1 GHz on the same 40 points a decade.
ac dec 40 10k 1g

* return ratio: returned common mode over injected common mode, negated
let t1 = -(v(n1pa)+v(n1na))/(v(s1pa)+v(s1na))
let t2 = -(v(outpb)+v(outnb))/(v(s2pb)+v(s2nb))
let t2_unloaded = -(v(outpc)+v(outnc))/(v(s2pc)+v(s2nc))
set wr_singlescale
set wr_vecnames
wrdata cmloop.dat t1 t2 t2_unloaded
.endc
.end
