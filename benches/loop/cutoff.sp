* The same bias cell and tuner held as the loop left them (idle, trial code 31, zero high), with the
* filter's cells on the bias cell and the code on their pins, for the cutoff by AC.
.param ramp=100n

vsigp sigp ref dc 0 ac 0.5
vsign sign ref dc 0 ac 0.5 180
vbc4 b_c4 0 {vdd*bit4}
vbc3 b_c3 0 {vdd*bit3}
vbc2 b_c2 0 {vdd*bit2}
vbc1 b_c1 0 {vdd*bit1}
vbc0 b_c0 0 {vdd*bit0}
vbt4 b_t4 0 {vdd}
vbt3 b_t3 0 {vdd}
vbt2 b_t2 0 {vdd}
vbt1 b_t1 0 {vdd}
vbt0 b_t0 0 {vdd}
vbz b_zero 0 {vdd}
vbi b_integrate 0 0
vbh b_chop 0 0
vbs b_strobe 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* keepopinfo keeps the AC analysis' own operating point as plot op1, which saves solving it twice
option keepopinfo
save outp outn sigp sign xtune.mid vcm ibt
ac dec 100 1meg 100meg
let h = (v(outp)-v(outn))/(v(sigp)-v(sign))
wrdata loop_ac.dat h

setplot op1
let mid_op_mv = (v(xtune.mid) - v(vcm)) * 1e3
let ibt_op_mv = v(ibt) * 1e3
print mid_op_mv ibt_op_mv
.endc
