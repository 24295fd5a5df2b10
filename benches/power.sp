pleatbiquad idle supply power, inputs at 0.9 V, code 12

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

.param code=12
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

xdut inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd 0 pb_lpf

* ibt into a copy of the master cell's reference diode
xibt ibt 0 ibt_load

* supply, 100 ns ramp
vdd vdd 0 pwl(0 0 100n {vdd})

* common-mode reference, also the input level, 500 Ohm per side
vref ref 0 pwl(0 0 100n 0.9)
rref ref vcm 10k
cref vcm 0 10p
rsigp ref inp 500
rsign ref inn 500

* trim pins high through power-up, code applied with 1 ns edges 0.5 us after the ramp
vt0 code0 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit0*vdd})
vt1 code1 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit1*vdd})
vt2 code2 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit2*vdd})
vt3 code3 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit3*vdd})
vt4 code4 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit4*vdd})
rt0 code0 t0 1k
rt1 code1 t1 1k
rt2 code2 t2 1k
rt3 code3 t3 1k
rt4 code4 t4 1k

* ADC sampling load
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17

.control
set num_threads=1

* idle from power-up, averaged over the last 1 us
* The supply current is within 0.1% of its final value 1.5 us after the ramp.
save vdd vdd#branch
tran 1n 2.5u 0 50n uic
let supply_mw = -1e3*v(vdd)*i(vdd)
meas tran p_mw avg supply_mw from=1.5u to=2.5u
.endc

.end
