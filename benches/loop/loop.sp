* The loop from power-up: rst_n is released 0.5 us after the supply ramp and the run starts by
* itself; the clock stops at done and the transient ends 20 ns later. The filter's cells are left
* out, because the cutoff deck measures them, and copies of their reference diodes load the bias.
.param ramp=100n release=600n period=12.5n refsel=2

.include $ROOT/benches/ibt_load.inc
xload1 ib1 0 ibt_load
xload2 ib2 0 ibt_load
xload3 ib3 0 ibt_load
xload4 ib4 0 ibt_load

.control
set num_threads=1
save rst_n t0 t1 t2 t3 t4 busy done ibt strobe dec xtune.xopen.cp xtune.xopen.cn xtune.xopen.vap xtune.xopen.van

* While rst_n is low the logic holds every output, so the step there is left to the truncation
* error, and the run is paused as rst_n rises to bring back the 0.5 ns limit. ngspice sets the
* limit anew on each resume, from tstep, or from a fiftieth of the span with nostepsizelimit.
set nostepsizelimit
stop when v(rst_n) > 0.45
tran 0.5n 1.34u uic
unset nostepsizelimit
delete all
resume

meas tran busy_rise when v(busy) = 0.9 rise = 1
meas tran done_rise when v(done) = 0.9 rise = 1
let run_ns = (done_rise - busy_rise) * 1e9
let last = length(time) - 1
let vdd_end = @vdd[dc]
let code = 0
foreach pin 0 1 2 3 4
  let code = code + (v(t{$pin})[last] gt 0.5 * vdd_end) * 2^$pin
end
let ibt_end_mv = v(ibt)[last] * 1e3
print code run_ns ibt_end_mv

* the master's output against the threshold through the run, for the datasheet
set wr_singlescale
set wr_vecnames
let vo = v(xtune.xopen.cp) - v(xtune.xopen.cn)
let vt = v(xtune.xopen.vap) - v(xtune.xopen.van)
let strobe = v(strobe)
let dec = v(dec)
wrdata loop_tran.dat vo vt strobe dec
.endc
