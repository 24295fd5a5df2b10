pleatbiquad saturation margin of every device in pb_gm, pb_cmfb and pb_bias, inputs at 0.9 V, code 12

.include $ROOT/cells/pb_lpf.spice
.include $ROOT/benches/ibt_load.inc

.param code=12
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

xdut inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd 0 pb_lpf

* ibt into a copy of the master cell's reference diode
xibt ibt 0 ibt_load

* supply, 100 ns ramp
vdd vdd 0 pwl(0 0 100n {vdd})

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

* replica devices, written by benches/post/replica.py
* A device is left out of the figure only when a comment line directly above it in its schematic
* begins with "triode". Each copy draws its own mismatch, so the bench is read without mismatch.
.include $ROOT/benches/headroom_replica.inc

.control
set num_threads=1

* power-up transient, because a failed operating point would pass silently as a transient one
save $replica_nets
tran 1n 2u 0 50n uic

* filter nets at the end of the transient onto the replica sources
echo "* net voltages at 2 us" > headroom_nets.dat
let index = 0
foreach net $replica_nets
  let index = index + 1
  let trace = v($net)
  let value = trace[length(trace) - 1]
  echo "$net $&value" >> headroom_nets.dat
  alter vhr$&index dc = $&value
  unlet trace
  unlet value
end

* The supply ramp reads 0 V in op, so only the replicas carry current.
save $replica_nodes
op

* one line per device: path, polarity, role, vds, vdsat, terminal drain-source voltage
echo "devices $#replica_devices" > headroom.dat
echo "* device polarity role vds vdsat drive" >> headroom.dat
let index = 0
foreach device $replica_devices
  let index = index + 1
  set position = $&index
  let vds = @m.{$device}[vds]
  let vdsat = @m.{$device}[vdsat]
  let drive = v($replica_drain[$position]) - v($replica_source[$position])
  echo "$replica_paths[$position] $replica_polarity[$position] $replica_role[$position] $&vds $&vdsat $&drive" >> headroom.dat
  unlet vds
  unlet vdsat
  unlet drive
end
.endc

.end
