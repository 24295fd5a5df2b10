* The filter's bias cell, the tuner's analog part and the standard-cell buffers between them and
* the logic. The buffers' inputs (b_*) come from the logic, or from sources where a deck holds them.
* The bias cell and the tuner come first in every deck, so a mismatch sample draws the same values
* for them whatever follows.

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/cells/pb_tune_analog.spice

* supply and common-mode reference; the dc values serve an operating point
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref ref 0 dc 0.9 pwl(0 0 {ramp} 0.9)
rref ref vcm 10k
cref vcm 0 10p

* the filter's bias cell, as pb_lpf places it, feeding the master on ibt
xbias ib1 ib2 ib3 ib4 ibt vdd 0 pb_bias
xtune vcm ibt zero integrate chop strobe tr0 tr1 tr2 tr3 tr4 dec vdd 0 pb_tune_analog

* the kit's standard-cell buffers
xbc4 b_c4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbc3 b_c3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbc2 b_c2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbc1 b_c1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbc0 b_c0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbt4 b_t4 0 0 vdd vdd tr4 sky130_fd_sc_hd__buf_2
xbt3 b_t3 0 0 vdd vdd tr3 sky130_fd_sc_hd__buf_2
xbt2 b_t2 0 0 vdd vdd tr2 sky130_fd_sc_hd__buf_2
xbt1 b_t1 0 0 vdd vdd tr1 sky130_fd_sc_hd__buf_2
xbt0 b_t0 0 0 vdd vdd tr0 sky130_fd_sc_hd__buf_2
xbz b_zero 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2
xbi b_integrate 0 0 vdd vdd integrate sky130_fd_sc_hd__buf_2
xbh b_chop 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
xbs b_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
