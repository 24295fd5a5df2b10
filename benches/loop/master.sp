.include $NODESET
.control
set num_threads=1
let supply = @vdd[dc]
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach pin 0 1 2 3 4
    let level = (floor($code / 2^$pin) % 2) * supply
    alter vtr{$pin} dc = $&level
  end
  save xtune.xopen.cp xtune.xopen.cn
  tran 0.5n 107n
  let vo = v(xtune.xopen.cp) - v(xtune.xopen.cn)
  meas tran vo_$code find vo at=106n
end
.endc
