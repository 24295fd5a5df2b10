* the filter's cells and banks on the bias cell's four outputs, as in pb_lpf, with the ADC's load
rsigp sigp inp 500
rsign sign inn 500
xopen inp inn outp outn vcm t0 t1 t2 t3 t4 n1p n1n n1p n1n outp outn ib1 ib2 ib3 ib4 vdd vdd vdd vdd 0 pb_lpf_open
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
