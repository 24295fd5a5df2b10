replica generator case: a filter of two cells with a bias cell and a bank

xdut inp inn outp outn vcm t0 vdd 0 pb_lpf
vdd vdd 0 1.8
