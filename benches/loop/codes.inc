* The filter with every trim pin from a source set in control, and the ADC's load.

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

xdut inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd 0 pb_lpf
xibt ibt 0 ibt_load

vdd vdd 0 {vdd}
vref ref 0 0.9
rref ref vcm 10k
cref vcm 0 10p

vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsigp sigp inp 500
rsign sign inn 500

vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
