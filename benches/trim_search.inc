* Trim search at 27 C and 1.8 V for the benches that need a trimmed filter. It leaves the code
* in $best and the run's own temperature and supply in $runtemp and $runvdd for the deck's
* next .control block. The deck names its source nodes sigp and sign and has a parameter code.

* run conditions, read back in control
brtemp temp_probe 0 v=temper
brvdd vdd_probe 0 v={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run conditions
save temp_probe vdd_probe
op
let value = v(temp_probe)
set runtemp = $&value
let value = v(vdd_probe)
set runvdd = $&value

* trim search at 27 C and 1.8 V, MSB first, keeping a bit while fc stays at or above 10 MHz
* The cutoff is preset before each measure because a failed measure keeps its old value.
* A preset of 1e12 stands for a cutoff above the sweep, which keeps the bit.
alterparam vdd=1.8
set code = 0
foreach bit 16 8 4 2 1
  let value = $code + $bit
  set trial = $&value
  alterparam code=$trial
  reset
  option temp=27
  save outp outn sigp sign
  ac dec 40 10k 100meg
  let gain = db((v(outp)-v(outn))/(v(sigp)-v(sign)))
  let level = gain[0] - 3.0103
  let cutoff = 1e12
  meas ac cutoff when gain=level fall=1 > /dev/null
  echo trim search: code $trial cutoff $&cutoff Hz
  if cutoff >= 10e6
    set code = $trial
  end
end

* code or code + 1, whichever lands nearer 10 MHz
set above = $code
if $code < 31
  let value = $code + 1
  set above = $&value
end
set best = $code
set miss = 1e99
foreach trial $code $above
  alterparam code=$trial
  reset
  option temp=27
  save outp outn sigp sign
  ac dec 40 10k 100meg
  let gain = db((v(outp)-v(outn))/(v(sigp)-v(sign)))
  let level = gain[0] - 3.0103
  let cutoff = 1e12
  meas ac cutoff when gain=level fall=1 > /dev/null
  let value = abs(cutoff - 10e6)
  if value < $miss
    set miss = $&value
    set best = $trial
  end
end
echo "code = $best"
.endc
