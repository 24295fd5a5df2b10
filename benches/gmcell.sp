pleatbiquad transconductor alone: G and its phase lag, outputs held at 0.9 V

.include $ROOT/benches/ibt_load.inc

* supply
vdd vdd 0 {vdd}

* bias cell, spare outputs into diodes
xbias ib1 ib2 ib3 ib4 ibt vdd 0 pb_bias
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibt ibt 0 ibt_load

* cell under test, sense ports on its own outputs
xgm inp inn outp outn outp outn vcm ib1 vdd 0 pb_gm

* differential source, 500 Ohm per side
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsigp sigp inp 500
rsign sign inn 500

* common-mode reference
vref ref 0 0.9
rref ref vcm 10k
cref vcm 0 10p

* outputs held at 0.9 V, the sources measure the output currents
voutp outp 0 0.9
voutn outn 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save inp inn voutp#branch voutn#branch
ac dec 40 100k 1g
let g = (i(voutp) - i(voutn))/2/(v(inp) - v(inn))
wrdata gmcell.dat g
.endc

.end
