pleatbiquad drawn transconductor alone: phase of G at 10 MHz, reference current from a poly resistor

* supply
vdd vdd 0 {vdd}

* reference current, 19.5 uA into the cell's diode at tt (16 uA at ss_cold, 23.6 uA at ff_hot)
xrib vdd ib 0 sky130_fd_pr__res_high_po_0p35 l=52.5

* cell under test, sense ports on its own outputs
xgm inp inn outp outn outp outn vcm ib vdd 0 pb_gm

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
