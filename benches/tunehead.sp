pleatbiquad saturation margin of every device in the tuner's master at the end of each trial of a run

* The trials follow the controller's search, each bit kept while V_o ends above alpha V_i, so the
* figure covers the largest V_o that a run meets at the corner: code 16, which every run tries first,
* or the trials just above the threshold where the loop settles on a low code.
.include $ROOT/benches/loop/master.inc

* replica devices, written by benches/post/replica.py
* A device is left out of the figure only when a comment line directly above it in its schematic
* begins with "triode". Each copy draws its own mismatch, so the bench is read without mismatch.
.include $ROOT/benches/tunehead_replica.inc

.control
set num_threads=1
let supply = @vdd[dc]
let devices = 5 * $#replica_devices
echo "devices $&devices" > headroom.dat
echo "* device@trial polarity role vds vdsat drive" >> headroom.dat
echo "* net voltages at 105 ns of each trial" > headroom_nets.dat

* Vectors belong to the plot of the analysis that made them, so the search keeps its codes in
* variables.
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  foreach pin 0 1 2 3 4
    let level = (floor($trial / 2^$pin) % 2) * supply
    alter vtr{$pin} dc = $&level
  end

  * one trial from the zeroed state, stopped just before integration ends
  save $replica_nets xtune.xopen.cp xtune.xopen.cn xtune.xopen.vap xtune.xopen.van
  tran 0.5n 105n
  let last = length(time) - 1
  let vo = v(xtune.xopen.cp)[last] - v(xtune.xopen.cn)[last]
  let vt = v(xtune.xopen.vap)[last] - v(xtune.xopen.van)[last]
  echo "trial $trial vo $&vo vt $&vt" >> headroom_nets.dat

  * the controller's decision, with an ideal comparator
  if vo > vt
    set code = $trial
  end

  * circuit nets at the end of the trial onto the replica sources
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

  * one line per device and trial: path, polarity, role, vds, vdsat, terminal drain-source voltage
  let index = 0
  foreach device $replica_devices
    let index = index + 1
    set position = $&index
    let vds = @m.{$device}[vds]
    let vdsat = @m.{$device}[vdsat]
    let drive = v($replica_drain[$position]) - v($replica_source[$position])
    echo "$replica_paths[$position]@$trial $replica_polarity[$position] $replica_role[$position] $&vds $&vdsat $&drive" >> headroom.dat
    unlet vds
    unlet vdsat
    unlet drive
  end
end
.endc

.end
