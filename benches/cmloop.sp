pleatbiquad common-mode loop gain, each integrating node broken at both cells' sense ports

* The leaf cells are wired as in pb_lpf twice. Copy a has node 1 broken, copy b node 2.
* One AC source per sense port, in phase, injects common mode into both cells of the node at once,
* so the other cell's loop cannot close around the break. Code 0 is the lightest node.

vdd vdd 0 {vdd}
vcmr vcmr 0 0.9
rcm vcmr vcm 10k
ccm vcm 0 10p

* inputs at the common mode through the source resistance
vicm icm 0 0.9
rip icm inp 500
rin icm inn 500

* trim pins low through 1 kOhm (code 0)
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k

* copy a: node 1 broken
xbiasa iba1 iba2 iba3 iba4 vdd 0 pb_bias
xg1a inp inn n1pa n1na s1pa s1na vcm iba1 vdd 0 pb_gm
xg2a outna outpa n1pa n1na s1pa s1na vcm iba2 vdd 0 pb_gm
xg3a n1pa n1na outpa outna outpa outna vcm iba3 vdd 0 pb_gm
xg4a outna outpa outpa outna outpa outna vcm iba4 vdd 0 pb_gm
xc1a n1pa n1na t0 t1 t2 t3 t4 0 pb_capbank cw=11.6 cl=11.6 nfix=44 wsw=4
xc2a outpa outna t0 t1 t2 t3 t4 0 pb_capbank cw=8.2 cl=8.2 nfix=30 wsw=2
xcadcpa outpa 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=15
xcadcna outna 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=15
vinjpa s1pa n1pa dc 0 ac 1
vinjna s1na n1na dc 0 ac 1

* copy b: node 2 broken
xbiasb ibb1 ibb2 ibb3 ibb4 vdd 0 pb_bias
xg1b inp inn n1pb n1nb n1pb n1nb vcm ibb1 vdd 0 pb_gm
xg2b outnb outpb n1pb n1nb n1pb n1nb vcm ibb2 vdd 0 pb_gm
xg3b n1pb n1nb outpb outnb s2pb s2nb vcm ibb3 vdd 0 pb_gm
xg4b outnb outpb outpb outnb s2pb s2nb vcm ibb4 vdd 0 pb_gm
xc1b n1pb n1nb t0 t1 t2 t3 t4 0 pb_capbank cw=11.6 cl=11.6 nfix=44 wsw=4
xc2b outpb outnb t0 t1 t2 t3 t4 0 pb_capbank cw=8.2 cl=8.2 nfix=30 wsw=2
xcadcpb outpb 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=15
xcadcnb outnb 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=15
vinjpb s2pb outpb dc 0 ac 1
vinjnb s2nb outnb dc 0 ac 1

.control
set num_threads=1
save n1pa n1na s1pa s1na outpb outnb s2pb s2nb
ac dec 40 10k 10g

* return ratio: returned common mode over injected common mode, negated
let t1 = -(v(n1pa)+v(n1na))/(v(s1pa)+v(s1na))
let t2 = -(v(outpb)+v(outnb))/(v(s2pb)+v(s2nb))
set wr_singlescale
set wr_vecnames
wrdata cmloop.dat t1 t2
.endc
.end
