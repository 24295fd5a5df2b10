* pb_tune_ctrl in Icarus through d_cosim, its inputs from sources and its outputs onto the buffers

* controller inputs; ref_sel = 2 gives N = 8 at 80 MHz
vclk clkraw 0 pulse(0 {vdd} {period/2} 0.1n 0.1n {period/2-0.1n} {period})
vrst rst_n 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
vstart start 0 0
vauto auto 0 {vdd}
vrs1 rs1 0 {vdd*floor(refsel/2)}
vrs0 rs0 0 {vdd*(refsel-2*floor(refsel/2))}
vci4 ci4 0 0
vci3 ci3 0 0
vci2 ci2 0 0
vci1 ci1 0 0
vci0 ci0 0 0

abridge_in [clkraw rst_n start auto rs1 rs0 ci4 ci3 ci2 ci1 ci0 dec]
+ [d_clkraw d_rst_n d_start d_auto d_rs1 d_rs0 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec] bridge_in
.model bridge_in adc_bridge(in_low = 0.9 in_high = 0.9)

* the reference clock stops once done is high
agate_inv d_done d_notdone gate_inv
agate_and [d_clkraw d_notdone] d_clk gate_and
.model gate_inv d_inverter(rise_delay = 1p fall_delay = 1p)
.model gate_and d_and(rise_delay = 1p fall_delay = 1p)

acosim [d_clk d_rst_n d_start d_auto d_rs1 d_rs0 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0 d_zero d_integrate d_chop d_strobe d_busy d_done]
+ tune_ctrl
.model tune_ctrl d_cosim simulation = "ivlng" sim_args = ["$COSIM"]

* bridges with 0.2 ns edges into the buffers
abridge_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0 d_zero d_integrate d_chop d_strobe d_busy d_done]
+ [b_c4 b_c3 b_c2 b_c1 b_c0 b_t4 b_t3 b_t2 b_t1 b_t0 b_zero b_integrate b_chop b_strobe busy done] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.2n t_fall = 0.2n)
