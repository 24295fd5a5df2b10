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
save rst_n t0 t1 t2 t3 t4 done outp outn sigp sign

* The step is held to 0.5 ns through the loop and over the last 1.4 us, which hold the mask's 1 us
* window. While rst_n is low, and from done to 1.8 us while the filter settles onto the tones, it is
* left to the truncation error. ngspice sets the limit anew on each resume, from tstep, or from a
* fiftieth of the span with nostepsizelimit.
set nostepsizelimit
stop when v(rst_n) > 0.45
tran 0.5n 3.2u uic
unset nostepsizelimit
delete all
stop when v(done) > 0.9
resume

* Once the logic has gated the clock off, its source is stopped too (a delay of 1 s), because its
* edges would keep cutting the step through the tones.
alter @vclk[pulse] = [ 0 0 1 0.1n 0.1n 6.15n 12.5n ]
set nostepsizelimit
delete all
stop when time = 1.8u
resume
unset nostepsizelimit
delete all
resume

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
