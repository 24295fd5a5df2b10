* pb_lpf of the replica generator case

.subckt pb_lpf_open inp inn outp outn vcm t0 n1p n1n vdd1 vdd2 vddb vss
xbias ib1 ib2 vddb vss pb_bias
xg1 inp inn n1p n1n vcm ib1 vdd1 vss pb_gm
xg2 n1p n1n outp outn vcm ib2 vdd2 vss pb_gm
xc1 n1p n1n t0 vss pb_capbank1
.ends pb_lpf_open

.subckt pb_lpf inp inn outp outn vcm t0 vdd vss
xopen inp inn outp outn vcm t0 n1p n1n vdd vdd vdd vss pb_lpf_open
.ends pb_lpf
