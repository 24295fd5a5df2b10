pleatbiquad common mode after the first code loads from power-up, pins high through the ramp

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

* Every trim pin is held high from the start of the ramp until 0.5 us after its end, so every
* bottom plate sits at vss at the first load. Plates opened while the filter is still starting
* follow their node up, and a code 0 load at the ramp's end left 350 mV at the next load at tt.
.param ramp=100n
.param first_load={ramp+500n}

* code 0 at first_load, code 31 one window later
* Each load's departure peaks within 2 ns and is back within 1 mV in 14 ns at every corner.
.param window=100n
.param second_load={first_load+window}

* pin level through power-up: 1 follows the supply, 0 holds the pins low
.param powerup=1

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

* trim pins, all five from one drive, each through its own 1 kOhm with 1 ns edges
vpins pins 0 pwl(0 0 {ramp} {powerup*vdd} {first_load} {powerup*vdd} {first_load+1n} 0
+ {second_load} 0 {second_load+1n} {vdd})
rt0 pins t0 1k
rt1 pins t1 1k
rt2 pins t2 1k
rt3 pins t3 1k
rt4 pins t4 1k

* ADC sampling load
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17

* load times, read back in control
bfirst first_probe 0 v={first_load}
bsecond second_probe 0 v={second_load}
bwindow window_probe 0 v={window}

* from all nodes at 0 V
* Steps of up to 50 ns are left to the truncation error control, which follows every pin edge.
* At 2 ns steps every figure at tt moved by at most 0.2 mV.
.tran 1n {second_load+window} 0 50n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pins high through power-up
save xdut.n1p xdut.n1n outp outn vcm first_probe second_probe window_probe
run
let cm1 = (v(xdut.n1p) + v(xdut.n1n))/2
let cm2 = (v(outp) + v(outn))/2
wrdata codeload.dat cm1 cm2 vcm
let value = v(first_probe)[0]
echo "first_load $&value" > codeload_loads.dat
let value = v(second_probe)[0]
echo "second_load $&value" >> codeload_loads.dat
let value = v(window_probe)[0]
echo "window $&value" >> codeload_loads.dat

* pins low through power-up and at the first load, code 31 at the second
alterparam powerup=0
reset
save xdut.n1p xdut.n1n outp outn vcm
run
let cm1 = (v(xdut.n1p) + v(xdut.n1n))/2
let cm2 = (v(outp) + v(outn))/2
wrdata codeload_low.dat cm1 cm2 vcm
.endc

.end
