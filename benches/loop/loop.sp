* The loop from power-up: rst_n is released 0.5 us after the supply ramp and the run starts by
* itself; the clock stops at done and the transient ends 80 ns later.
.param ramp=100n release=600n period=12.5n refsel=2

vsigp sigp ref 0
vsign sign ref 0

.control
set num_threads=1
save t0 t1 t2 t3 t4 busy done outp outn ibt
tran 0.5n 1.4u uic

meas tran busy_rise when v(busy) = 0.9 rise = 1
meas tran done_rise when v(done) = 0.9 rise = 1
let run_ns = (done_rise - busy_rise) * 1e9
let last = length(time) - 1
let vdd_end = @vdd[dc]
let code = 0
foreach pin 0 1 2 3 4
  let code = code + (v(t{$pin})[last] gt 0.5 * vdd_end) * 2^$pin
end
let offset_end_mv = (v(outp)[last] - v(outn)[last]) * 1e3
let ibt_end_mv = v(ibt)[last] * 1e3
print code run_ns offset_end_mv ibt_end_mv
.endc
