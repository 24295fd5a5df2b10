pleatbiquad comparator offset and decision delay, V_t = 250 mV at 0.9 V common mode

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.9
.param vt=0.25
.param ramp=100n

* One strobe per level of V_o - V_t. A level lasts one trial at 80 MHz (11 cycles). The master's
* capacitors track for 90 ns and then hold, the strobe rises 10 ns later and stays high for one
* cycle, and the decision must hold for the 10 cycles after.
* A coarse staircase of 2 mV from -6 to +6 mV finds the step that holds the offset. The fine
* staircase then walks that step at 0.25 mV with one more level at each end. Each level from the
* step's lower end up follows a decision of 0 at 0.25 mV below it, as on one staircase from -6 mV,
* and an end of the step that the coarse pass decided the other way is still bracketed.
.param first=-6m
.param highest=6m
.param coarse_increment=2m
.param coarse_levels=7
.param increment=0.25m
.param period=137.5n
.param start=200n
.param track=90n
.param strobe_at=100n
.param strobe_width=12.5n
.param coarse_end={start+coarse_levels*period}
.param toggles=5
.param toggle_end={start+toggles*period}

xdut vop von vrp vrn strobe dec vdd 0 pb_cmp

* supply ramp from 0 V
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* strobe from a standard-cell buffer, 50 ps edges at its input
vclk clk 0 pulse(0 {vdd} {start+strobe_at} 50p 50p {strobe_width} {period})
xbuf clk 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* V_o - V_t: the staircase, plus a shift and a toggle of one level each way, all set in control
vstair stair_on 0 1
vfirst stair_first 0 {first}
vstep stair_step 0 {coarse_increment}
vcount stair_levels 0 {coarse_levels}
vshift shift 0 0
vtoggle toggle_size 0 0
vsign sign 0 pulse(-1 1 {start+period} 10p 10p {period-10p} {2*period})
bdiff diff 0 v=v(stair_on)*(v(stair_first)+v(stair_step)*min(v(stair_levels)-1, max(0, floor((time-{start})/{period}))))
+ + v(shift) + v(toggle_size)*v(sign)

* master's outputs, 10 pF each, tracking through 100 Ohm switches and held before each strobe
bop srcp 0 v=v(vdd)/{vdd}*({vcm}+({vt}+v(diff))/2)
bon srcn 0 v=v(vdd)/{vdd}*({vcm}-({vt}+v(diff))/2)
vtrack track 0 pulse(0 1 {start+1n} 100p 100p {track-1n} {period})
vtrackup trackup 0 pwl(0 1 {start} 1 {start+100p} 0)
btrack hold_open 0 v=max(v(track), v(trackup))
strackp srcp vop hold_open 0 hold
strackn srcn von hold_open 0 hold
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e13
cop vop 0 10p
con von 0 10p

* threshold taps of the string, 5 kOhm each
bthp tapp 0 v=v(vdd)/{vdd}*({vcm}+{vt}/2)
bthn tapn 0 v=v(vdd)/{vdd}*({vcm}-{vt}/2)
rthp tapp vrp 5k
rthn tapn vrn 5k

* timing for control
.csparam start={start}
.csparam period={period}
.csparam first={first}
.csparam highest={highest}
.csparam coarse_increment={coarse_increment}
.csparam coarse_levels={coarse_levels}
.csparam increment={increment}
.csparam coarse_end={coarse_end}
.csparam toggle_end={toggle_end}
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* At the default reltol and 1 ns steps, decisions within 6 mV of the threshold came out at random.
option reltol=1e-4

* V_o from the held capacitors, V_t from the taps' open-circuit levels, so the taps' own
* disturbance by the comparator counts in its offset
save strobe dec vop von vrp vrn tapp tapn

* coarse staircase, from all nodes at 0 V
tran 20p $&coarse_end 0 0.1n uic
let vin = v(vop) - v(von) - v(tapp) + v(tapn)
wrdata cmpcoarse.dat v(strobe) v(dec) vin
let levels = coarse_levels
let low = 0
let level = 0
while level < levels
  let sample = start + (level + 1)*period - 1n
  meas tran held find v(dec) at=$&sample > /dev/null
  if held < supply/2
    let low = low + 1
  end
  unlet held
  let level = level + 1
end

* A coarse pass with no step from 0 to 1 leaves the offset outside the staircase, which the post
* script reports from cmpcoarse.dat, so the fine and delay runs are left out.
if low > 0
if low < coarse_levels

* fine staircase over the coarse step, clipped to the coarse staircase's span
let fine_first = first + coarse_increment*(low - 1) - increment
if fine_first < first
  let fine_first = first
end
let fine_last = first + coarse_increment*low + increment
if fine_last > highest
  let fine_last = highest
end
let levels = floor((fine_last - fine_first)/increment + 0.5) + 1
let fine_end = start + levels*period
alter vfirst dc=$&fine_first
alter vstep dc=$&increment
alter vcount dc=$&levels

* Vectors stay with the plot that made them, so the fine pass's first level and count go through
* shell variables to the next plot.
set fine_first = $&fine_first
set fine_levels = $&levels
tran 20p $&fine_end 0 0.1n uic
let vin = v(vop) - v(von) - v(tapp) + v(tapn)
wrdata cmpstair.dat v(strobe) v(dec) vin
let fine_first = $fine_first
let levels = $fine_levels

* offset from the count of low decisions, each read just before the next level starts
let low = 0
let level = 0
while level < levels
  let sample = start + (level + 1)*period - 1n
  meas tran held find v(dec) at=$&sample > /dev/null
  if held < supply/2
    let low = low + 1
  end
  unlet held
  let level = level + 1
end
let offset = fine_first + increment*(low - 0.5)

* 1 mV each way about that offset, one strobe each
alter vstair dc=0
alter vshift dc=$&offset
alter vtoggle dc=1m
tran 20p $&toggle_end 0 0.1n uic
let vin = v(vop) - v(von) - v(tapp) + v(tapn)
let vo = v(vop) - v(von)
let vt = v(vrp) - v(vrn)
wrdata cmpdelay.dat v(strobe) v(dec) vin vo vt

end
end
.endc

.end
