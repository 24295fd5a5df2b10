pleatbiquad cutoff at both ends of the trim range, at the run's temperature and supply

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

xdut inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd 0 pb_lpf

* ibt into a copy of the master cell's reference diode
xibt ibt 0 ibt_load

* supply
vdd vdd 0 {vdd}

* differential source, 500 Ohm per side
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsigp sigp inp 500
rsign sign inn 500

* common-mode reference
vref ref 0 0.9
rref ref vcm 10k
cref vcm 0 10p

* trim pins, set per code below
vt0 code0 0 0
vt1 code1 0 0
vt2 code2 0 0
vt3 code3 0 0
vt4 code4 0 0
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
set wr_singlescale
set wr_vecnames

* straight to gmin stepping, which every operating point of the filter needs
option noopiter

* code 0 is the highest cutoff the trim can reach, code 31 the lowest
let supply = @vdd[dc]
foreach code 00 31
  foreach pin 0 1 2 3 4
    let level = (floor($code / 2^$pin) % 2) * supply
    alter vt{$pin} dc = $&level
  end
  save outp outn sigp sign
  ac dec 100 10k 100meg
  let h = (v(outp)-v(outn))/(v(sigp)-v(sign))
  wrdata reach_{$code}.dat h
end
.endc

.end
