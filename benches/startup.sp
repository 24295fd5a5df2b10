pleatbiquad start-up from a supply ramp, code 12

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

.param ramp=100n
.param code=12
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

xdut inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd 0 pb_lpf

* ibt into a copy of the master cell's reference diode
xibt ibt 0 ibt_load

* supply ramp from 0 V
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* common-mode reference, also the input level, 500 Ohm per side
vref ref 0 pwl(0 0 {ramp} 0.9)
rref ref vcm 10k
cref vcm 0 10p
rsigp ref inp 500
rsign ref inn 500

* trim pins high through power-up, code applied with 1 ns edges 0.5 us after the ramp
vt0 code0 0 pwl(0 0 {ramp} {vdd} {ramp+500n} {vdd} {ramp+501n} {bit0*vdd})
vt1 code1 0 pwl(0 0 {ramp} {vdd} {ramp+500n} {vdd} {ramp+501n} {bit1*vdd})
vt2 code2 0 pwl(0 0 {ramp} {vdd} {ramp+500n} {vdd} {ramp+501n} {bit2*vdd})
vt3 code3 0 pwl(0 0 {ramp} {vdd} {ramp+500n} {vdd} {ramp+501n} {bit3*vdd})
vt4 code4 0 pwl(0 0 {ramp} {vdd} {ramp+500n} {vdd} {ramp+501n} {bit4*vdd})
rt0 code0 t0 1k
rt1 code1 t1 1k
rt2 code2 t2 1k
rt3 code3 t3 1k
rt4 code4 t4 1k

* ADC sampling load
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17

* ramp and 32 us after it, from all nodes at 0 V
* The settled rules hold each sample against the supply current 20 us later, so 32 us judges a
* settling time of up to 12 us. Steps of up to 0.5 us are left to the truncation error control,
* which keeps them short wherever the filter moves; the slow ramp and the settled tail need no more.
.tran 10n {ramp+32u} 0 500n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save xdut.n1p xdut.n1n outp outn vcm xdut.ib1 xdut.ib2 xdut.ib3 xdut.ib4 vdd#branch
run
let cm1 = (v(xdut.n1p) + v(xdut.n1n))/2
let cm2 = (v(outp) + v(outn))/2
let b1 = v(xdut.ib1)
let b2 = v(xdut.ib2)
let b3 = v(xdut.ib3)
let b4 = v(xdut.ib4)
let idd = -i(vdd)
linearize cm1 cm2 vcm b1 b2 b3 b4 idd
wrdata startup.dat cm1 cm2 vcm b1 b2 b3 b4 idd
.endc

.end
