pb_tune_ctrl in ngspice through d_cosim and Icarus

* run from the project's root after make cosim
.param supply = 1.8

* 40 MHz reference, rst_n released at 100 ns, auto high, ref_sel = 1 (N = 4)
vclk clk 0 pulse(0 {supply} 12.5n 0.5n 0.5n 12n 25n)
vrst rst_n 0 pwl(0 0 100n 0 100.5n {supply})
vstart start 0 0
vauto auto 0 {supply}
vrs1 rs1 0 0
vrs0 rs0 0 {supply}
vci4 ci4 0 0
vci3 ci3 0 0
vci2 ci2 0 0
vci1 ci1 0 0
vci0 ci0 0 0

* The decision is high, low, high, low, high at the five strobes of the power-up run, so the
* loop leaves code 10101 (21).
vdec dec 0 pulse(0 {supply} 251.25n 0.5n 0.5n 174.5n 350n)

abridge_in [clk rst_n start auto rs1 rs0 ci4 ci3 ci2 ci1 ci0 dec]
+ [d_clk d_rst_n d_start d_auto d_rs1 d_rs0 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec] bridge_in
.model bridge_in adc_bridge(in_low = 0.9 in_high = 0.9)

acosim [d_clk d_rst_n d_start d_auto d_rs1 d_rs0 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0 d_zero d_integrate d_chop d_strobe d_busy d_done]
+ tune_ctrl
.model tune_ctrl d_cosim simulation = "/usr/local/lib/ngspice/ivlng.so"
+ sim_args = ["build/cosim/pb_tune_cosim"]

abridge_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0 d_zero d_integrate d_chop d_strobe d_busy d_done]
+ [c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zero integrate chop strobe busy done] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = {supply} t_rise = 0.5n t_fall = 0.5n)

.control
set num_threads = 1
tran 0.5n 1.3u

* code during reset, before the run ends and at the end
meas tran reset_c4 find v(c4) at = 50n
meas tran reset_c3 find v(c3) at = 50n
meas tran reset_c2 find v(c2) at = 50n
meas tran reset_c1 find v(c1) at = 50n
meas tran reset_c0 find v(c0) at = 50n
meas tran mid_c4 find v(c4) at = 900n
meas tran mid_c3 find v(c3) at = 900n
meas tran mid_c2 find v(c2) at = 900n
meas tran mid_c1 find v(c1) at = 900n
meas tran mid_c0 find v(c0) at = 900n
meas tran end_c4 find v(c4) at = 1.25u
meas tran end_c3 find v(c3) at = 1.25u
meas tran end_c2 find v(c2) at = 1.25u
meas tran end_c1 find v(c1) at = 1.25u
meas tran end_c0 find v(c0) at = 1.25u
meas tran end_done find v(done) at = 1.25u
meas tran busy_rise when v(busy) = 0.9 rise = 1
meas tran busy_fall when v(busy) = 0.9 fall = 1

* gt, not >, which .control reads as a redirect
let code_reset = 16 * (reset_c4 gt 0.9) + 8 * (reset_c3 gt 0.9) + 4 * (reset_c2 gt 0.9) + 2 * (reset_c1 gt 0.9) + (reset_c0 gt 0.9)
let code_mid = 16 * (mid_c4 gt 0.9) + 8 * (mid_c3 gt 0.9) + 4 * (mid_c2 gt 0.9) + 2 * (mid_c1 gt 0.9) + (mid_c0 gt 0.9)
let code_final = 16 * (end_c4 gt 0.9) + 8 * (end_c3 gt 0.9) + 4 * (end_c2 gt 0.9) + 2 * (end_c1 gt 0.9) + (end_c0 gt 0.9)
let done_final = end_done gt 0.9
print code_reset code_mid code_final done_final
.endc
.end
