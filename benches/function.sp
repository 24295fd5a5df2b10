pleatbiquad function from power-up: three tones through the trimmed filter

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

.param code=12
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

xdut inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd 0 pb_lpf

* ibt into a copy of the master cell's reference diode
xibt ibt 0 ibt_load

* Every source holds its level for the AC trim search and ramps from 0 V for the power-up transient.

* supply
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* common-mode reference
vref ref 0 dc 0.9 pwl(0 0 100n 0.9)
rref ref vcm 10k
cref vcm 0 10p

* tones of 100 mVpp differential at 1, 10 and 30 MHz, 500 Ohm per side
.func tones(t) = 25m*(sin(2*pi*1meg*t) + sin(2*pi*10meg*t) + sin(2*pi*30meg*t))
btonep tonep 0 v=v(ref) + tones(time)
btonen tonen 0 v=v(ref) - tones(time)
vsigp sigp tonep dc 0 ac 0.5
vsign sign tonen dc 0 ac 0.5 180
rsigp sigp inp 500
rsign sign inn 500

* trim pins: held for the AC search, then high through power-up and the code with 1 ns edges
* 0.5 us after the ramp
vt0 code0 0 dc {bit0*vdd} pwl(0 0 100n {vdd} 600n {vdd} 601n {bit0*vdd})
vt1 code1 0 dc {bit1*vdd} pwl(0 0 100n {vdd} 600n {vdd} 601n {bit1*vdd})
vt2 code2 0 dc {bit2*vdd} pwl(0 0 100n {vdd} 600n {vdd} 601n {bit2*vdd})
vt3 code3 0 dc {bit3*vdd} pwl(0 0 100n {vdd} 600n {vdd} 601n {bit3*vdd})
vt4 code4 0 dc {bit4*vdd} pwl(0 0 100n {vdd} 600n {vdd} 601n {bit4*vdd})
rt0 code0 t0 1k
rt1 code1 t1 1k
rt2 code2 t2 1k
rt3 code3 t3 1k
rt4 code4 t4 1k

* ADC sampling load
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17

* KLU factors this matrix about four times faster than Sparse and gives the same figures
.option klu

.include $ROOT/benches/trim_search.inc

.control

* power-up at the run's temperature and supply, 1.5 us to settle and a 1 us window
* The pins and the supply ramp from 0 V, so their sources are set again by parameter and reset.
alterparam code=$best
alterparam vdd=$runvdd
reset
option temp=$runtemp
save outp outn sigp sign
tran 0.5n 2.5u 0 0.5n uic
let vin = v(sigp) - v(sign)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata function.dat vin vout
.endc

.end
