* Trim search at 27 C and 1.8 V for the benches that need a trimmed filter. It leaves the code
* in $best, the run's own temperature and supply in $runtemp and $runvdd, and the filter at those
* conditions with the code on its pins. The deck names its source nodes sigp and sign, its supply
* source vdd and its trim sources vt0 to vt4, and has a parameter code.

* run conditions, read back in control
brtemp temp_probe 0 v=temper
brvdd vdd_probe 0 v={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every operating point of the filter fails the direct Newton attempt and is found by gmin
* stepping, which starts again from zero. noopiter goes straight to gmin stepping, so each
* analysis skips 100 wasted iterations and finds the same solution.
option noopiter

* run conditions
save temp_probe vdd_probe
op
let value = v(temp_probe)
set runtemp = $&value
let value = v(vdd_probe)
set runvdd = $&value

* Codes and the supply are changed with alter on the sources. alterparam needs a reset, which
* reloads the whole circuit and took most of the search's time.
alter vdd dc=1.8
option temp=27

* trim search: the code k with fc(k) at or above 10 MHz and fc(k + 1) below it
* The first guess comes from fc(13) and a cutoff that goes as 1 / (1 + 0.0218 k), then k walks
* one code at a time until both sides of the bracket are measured. On a cutoff that falls with
* the code this is the code a bisection finds, in about three trials instead of six.
* The cutoff is preset before each measure because a failed measure keeps its old value.
* A preset of 1e12 stands for a cutoff above the sweep, which counts as at or above 10 MHz.
* The table lives in the const plot, so every analysis's plot can read and write it.
setplot const
let cutoffs = vector(32) * 0
set pending = ( 13 )
set k = -1
set code = -1
repeat 40
  foreach trial $pending
    if cutoffs[$trial] = 0
      foreach pin 0 1 2 3 4
        let level = (floor($trial / 2^$pin) % 2) * 1.8
        alter vt{$pin} dc = $&level
      end
      save outp outn sigp sign
      ac dec 40 10k 100meg
      let gain = db((v(outp)-v(outn))/(v(sigp)-v(sign)))
      let level = gain[0] - 3.0103
      let cutoff = 1e12
      meas ac cutoff when gain=level fall=1 > /dev/null
      echo trim search: code $trial cutoff $&cutoff Hz
      let cutoffs[$trial] = cutoff
    end
  end

  if $k < 0
    let value = floor(((1 + 13 * 0.0218) * cutoffs[13] / 10e6 - 1) / 0.0218)
    let value = min(max(value, 0), 31)
  else
    if cutoffs[$k] < 10e6
      if $k = 0
        set code = 0
        break
      end
      let value = $k - 1
    else
      if $k = 31
        set code = 31
        break
      end
      let value = $k + 1
      if cutoffs[$&value] < 10e6
        set code = $k
        break
      end
    end
  end
  set k = $&value
  let value = min($k + 1, 31)
  set pending = ( $k $&value )
end
if $code < 0
  echo "trim search: no bracket after 40 steps"
  quit 1
end

* code or code + 1, whichever lands nearer 10 MHz
set best = $code
if $code < 31
  let value = $code + 1
  if abs(cutoffs[$&value] - 10e6) < abs(cutoffs[$code] - 10e6)
    set best = $&value
  end
end
echo "code = $best"

* the filter at the run's own conditions, code held
alter vdd dc=$runvdd
option temp=$runtemp
foreach pin 0 1 2 3 4
  let level = (floor($best / 2^$pin) % 2) * $runvdd
  alter vt{$pin} dc = $&level
end
.endc
