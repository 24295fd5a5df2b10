pleatbiquad output offset and folding-branch currents, inputs shorted at 0.9 V, code 12

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

.param code=12
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

* folding branch from a cell's supply current
* The PMOS folding sources carry the two tails and both folding branches, and every other current
* of the cell is mirrored from the reference ib that pb_bias gives it. In fingers against the two
* of xmb0 (2.4 um, l = 1) these are:
*   xm2p, xm2n (tails)           2 x 8
*   xmbp1 (vbp replica)          0.5
*   xmbc1 (vbpc)                 0.25
*   xmbn3 (vbnq), and xmbn1      0.25 + 0.25, xmbn1 mirroring xmbn4 one to one
*   xmta, xmtb (pb_cmfb)         2 x 0.5
* That is 18.25 ib, but the tails sit at about 0.25 V against the diode's 0.76 V and carry 7.4 ib
* each, so the schematic gives 16.95 at tt and ff_hot and 16.80 at ss_cold. With 16.95 each side's
* branch, (I(vdd) - fixed_ratio ib) / 2, read without mismatch 0.3 uA below the PMOS cascode
* currents at tt, 3.1 uA below at ss_cold and 1.6 uA above at ff_hot (144 uA sinks). The trade
* between the two CMFB loops of a node is common mode, so it moves both sides of a cell alike.
* Measure fixed_ratio again after any change to these mirrors.
.param fixed_ratio=16.95

* the filter with a 0 V source in each cell's reference line, which reads that cell's ib
xbias ib1 ib2 ib3 ib4 ibt vdd 0 pb_bias
xibt ibt 0 ibt_load
vib1 ib1 ibc1 0
vib2 ib2 ibc2 0
vib3 ib3 ibc3 0
vib4 ib4 ibc4 0
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 n1p n1n n1p n1n outp outn ibc1 ibc2 ibc3 ibc4 vdd1 vdd2 vdd3 vdd4 0 pb_lpf_open

* supply, 100 ns ramp, one 0 V source per cell
vdd vdd 0 pwl(0 0 100n {vdd})
vdd1 vdd vdd1 0
vdd2 vdd vdd2 0
vdd3 vdd vdd3 0
vdd4 vdd vdd4 0

* common-mode reference, also the input level, 500 Ohm per side
vref ref 0 pwl(0 0 100n 0.9)
rref ref vcm 10k
cref vcm 0 10p
rsigp ref inp 500
rsign ref inn 500

* trim pins high through power-up, code applied with 1 ns edges 0.5 us after the ramp
vt0 code0 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit0*vdd})
vt1 code1 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit1*vdd})
vt2 code2 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit2*vdd})
vt3 code3 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit3*vdd})
vt4 code4 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {bit4*vdd})
rt0 code0 t0 1k
rt1 code1 t1 1k
rt2 code2 t2 1k
rt3 code3 t3 1k
rt4 code4 t4 1k

* ADC sampling load
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=17

* fixed ratio, read back in control
bratio ratio_probe 0 v={fixed_ratio}

* KLU factors this matrix about four times faster than Sparse and gives the same figures
.option klu

.control
set num_threads=1

* A transient from power-up, because a failed operating point would pass silently as a transient one.
save outp outn ratio_probe vdd1#branch vdd2#branch vdd3#branch vdd4#branch vib1#branch vib2#branch vib3#branch vib4#branch
* The offset settles within 1 us of the 100 ns ramp and the supply currents within 0.1%. Steps
* of up to 50 ns are left to the truncation error control.
tran 1n 2u 0 50n uic

* averages over the last 0.5 us
* Source currents ring from step to step under the trapezoidal rule, which the average removes.
* Each value is unlet after use. A failed measure then stops the run rather than repeat the previous value.
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=1.5u to=2u > /dev/null
echo "vos $&vos" > offset.dat
meas tran ratio avg v(ratio_probe) from=1.5u to=2u > /dev/null
echo "ratio $&ratio" >> offset.dat
foreach cell 1 2 3 4
  meas tran supply avg i(vdd{$cell}) from=1.5u to=2u > /dev/null
  echo "supply $&supply" >> offset.dat
  unlet supply
  meas tran ib avg i(vib{$cell}) from=1.5u to=2u > /dev/null
  echo "reference $&ib" >> offset.dat
  unlet ib
end
.endc

.end
