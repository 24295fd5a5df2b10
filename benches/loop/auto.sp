* The whole circuit from power-up: the loop sets the filter's pins, and once done is high the
* function bench's three tones of 100 mVpp differential at 1, 10 and 30 MHz pass through the filter.
.param ramp=100n release=600n period=12.5n refsel=2

.func tones(t) = 25m*(sin(2*pi*1meg*t) + sin(2*pi*10meg*t) + sin(2*pi*30meg*t))
bsigp sigp 0 v = v(ref) + (v(done) > 0.9 ? tones(time) : 0)
bsign sign 0 v = v(ref) - (v(done) > 0.9 ? tones(time) : 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save t0 t1 t2 t3 t4 done outp outn sigp sign
tran 0.5n 3.2u 0 0.5n uic

let last = length(time) - 1
let vdd_end = @vdd[dc]
let code = 0
foreach pin 0 1 2 3 4
  let code = code + (v(t{$pin})[last] gt 0.5 * vdd_end) * 2^$pin
end
meas tran done_rise when v(done) = 0.9 rise = 1
print code done_rise

let vin = v(sigp) - v(sign)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata function.dat vin vout
.endc
