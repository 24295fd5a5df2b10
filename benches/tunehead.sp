pleatbiquad saturation margin of every device in the tuner's master at the end of a trial at code 0

* Code 0 has the least capacitance, so its trial ends with the largest V_o that the master meets.
.include $ROOT/benches/loop/master.inc

* replica devices, written by benches/post/replica.py
* A device is left out of the figure only when a comment line directly above it in its schematic
* begins with "triode". Each copy draws its own mismatch, so the bench is read without mismatch.
.include $ROOT/benches/tunehead_replica.inc

.control
set num_threads=1

* one trial from the zeroed state, stopped just before integration ends
save $replica_nets
tran 0.5n 105n

* circuit nets at the end of the trial onto the replica sources
echo "* net voltages at 105 ns" > headroom_nets.dat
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

* In op the master sits zeroed again, and the replicas see only their sources.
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
