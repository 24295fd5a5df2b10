pleatbiquad response at each of the 32 trim codes

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

.param code=0
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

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

* trim pins
vt0 code0 0 {bit0*vdd}
vt1 code1 0 {bit1*vdd}
vt2 code2 0 {bit2*vdd}
vt3 code3 0 {bit3*vdd}
vt4 code4 0 {bit4*vdd}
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

* codes set with alter on the trim sources, which needs no reset
* 100 points a decade suffice, because the cutoff is read from a parabola through the points
* around the -3 dB crossing.
let supply = @vdd[dc]
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach pin 0 1 2 3 4
    let level = (floor($code / 2^$pin) % 2) * supply
    alter vt{$pin} dc = $&level
  end
  save outp outn sigp sign
  ac dec 100 10k 100meg
  let h = (v(outp)-v(outn))/(v(sigp)-v(sign))
  wrdata trim_{$code}.dat h
end
.endc

.end
