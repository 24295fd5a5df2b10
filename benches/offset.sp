pleatbiquad output offset and folding-branch currents, inputs shorted at 0.9 V, code 12

.include $ROOT/cells/pb_lpf.spice

.param code=12
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

xdut inp inn outp outn vcm t0 t1 t2 t3 t4 vdd 0 pb_lpf

* supply, 100 ns ramp
vdd vdd 0 pwl(0 0 100n {vdd})

* common-mode reference, also the input level, 500 Ohm per side
vref ref 0 pwl(0 0 100n 0.9)
rref ref vcm 10k
cref vcm 0 10p
rsigp ref inp 500
rsign ref inn 500

* trim pins, code applied with 1 ns edges once the supply is up
vt0 code0 0 pwl(0 0 100n 0 101n {bit0*vdd})
vt1 code1 0 pwl(0 0 100n 0 101n {bit1*vdd})
vt2 code2 0 pwl(0 0 100n 0 101n {bit2*vdd})
vt3 code3 0 pwl(0 0 100n 0 101n {bit3*vdd})
vt4 code4 0 pwl(0 0 100n 0 101n {bit4*vdd})
rt0 code0 t0 1k
rt1 code1 t1 1k
rt2 code2 t2 1k
rt3 code3 t3 1k
rt4 code4 t4 1k

* ADC sampling load
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=15
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 m=15

.control
set num_threads=1

* A transient from power-up, because a failed operating point would pass silently as a transient one.
save outp outn
foreach cell 1 2 3 4
  save @m.xdut.xg{$cell}.xmnsp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xg{$cell}.xmnsn.msky130_fd_pr__nfet_01v8[id]
end
tran 1n 5u 0 10n uic

* averages over the last 0.5 us
* Each current is unlet after use. A failed measure then stops the run rather than repeat the previous value.
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=4.5u to=5u > /dev/null
echo "vos $&vos" > offset.dat
foreach cell 1 2 3 4
  foreach side p n
    meas tran ibranch avg @m.xdut.xg{$cell}.xmns{$side}.msky130_fd_pr__nfet_01v8[id] from=4.5u to=5u > /dev/null
    echo "ibranch $&ibranch" >> offset.dat
    unlet ibranch
  end
end
.endc

.end
