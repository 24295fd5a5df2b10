.include $NODESET
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* Each code's sweep is the passband reference at 50, 75 and 100 kHz and a window of 200 points a
* decade around the cutoff, placed from the code before it. Code 0 first finds its cutoff coarsely.
save outp outn sigp sign
ac dec 20 1meg 100meg
let h = (v(outp) - v(outn)) / (v(sigp) - v(sign))
let halfpower = vdb(h)[0] - 3.0103
meas ac coarse when vdb(h) = $&halfpower
set guess = "$&coarse"

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach pin 0 1 2 3 4
    let level = (floor($code / 2^$pin) % 2) * supply
    alter vt{$pin} dc = $&level
  end
  ac lin 3 50k 100k
  let h = (v(outp) - v(outn)) / (v(sigp) - v(sign))
  wrdata reference_{$code}.dat h
  let halfpower = vdb(h)[0] - 3.0103
  set halfpower = "$&halfpower"

  let low = $guess * 0.94
  let high = $guess * 1.02
  ac dec 200 $&low $&high
  let h = (v(outp) - v(outn)) / (v(sigp) - v(sign))
  wrdata window_{$code}.dat h
  meas ac cross when vdb(h) = $halfpower
  set guess = "$&cross"
end
.endc
