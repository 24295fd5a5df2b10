Design failures
===============

Each failure met while designing the filter, with its cause and its fix.

Output common mode 60 to 90 mV low in the first whole-filter run
-----------------------------------------------------------------
The first pb_lpf at tt settled with node 1 at 0.81 V and node 2 at 0.84 V against vcm = 0.9 V.
The fixed PMOS folding sources delivered 156 uA where 206 uA was meant, because they sit at
0.5 V of Vds while their reference diode sits at 1.34 V, and the low-gain CMFB could not take up
the 50 uA shortfall without a large common-mode error. The fixed sources were widened from 41 to
58 um for 214 uA at their real Vds, and the DDA sense devices were made wider and shorter
(W = 4 um, L = 0.5 um) to raise K. Both nodes then settle within 7 mV of vcm at tt.

NMOS sinks at the edge of saturation
------------------------------------
In the first cell the vbnc diode was strong enough to put the folding-branch sinks at 0.22 V of
Vds against a Vdsat of 0.20 V. The diode was lengthened (L from 2 to 3 um), which raises vbnc to
1.18 V and gives the sinks 0.32 V.

Input tails out of saturation at ff_hot
---------------------------------------
With a fixed 28 uA reference (the constant-gm cell's ff_hot current) the tails of the first cell
sat at 0.285 V of Vds against a Vdsat of 0.26 V, because the lvt input devices need little Vgs when
hot but the tails' Vdsat grows with the current. The plan expected the source node to be tightest
at ss_cold, where the margin was 0.1 V. Every NMOS mirror of the cell, its reference diode
included, was widened 1.5 times, which gives the tails 58 mV of margin at ff_hot and costs 9 uV
of output noise at tt (182 to 191 uVrms).

Output common mode near its limit with the tone applied
-------------------------------------------------------
With the first, smaller K, the hd3 bench at tt read an output common mode of 0.927 V against
the 0.93 V limit. Most of it was static: the fixed folding sources and the sinks did not balance
at vcm, and a low K turns a small current error into a large voltage. The steered share of the
folding sources was raised from 4 to 8 times the ctl diode, the fixed share was
trimmed until the cell balances at vcm with its outputs held, and the DDA devices were enlarged to
8/1 to keep their offset, and the current it trades between the two cells of a node, small.

Common-mode loop at 39 degrees after K was raised
-------------------------------------------------
The larger steered sources first used L = 1 um, which loaded the ctl diode with 280 fF and put its
pole near 57 MHz, against a loop unity gain of 27 MHz at node 2: the cmloop bench read 38.8
degrees at tt. The ctl diode and the steered sources were shortened to L = 0.5 um at the same
W/L, which reads 63.6 degrees.

Folding sources off their ratio across corners
----------------------------------------------
Even with the CMFB's K raised, the output common mode read 0.861 V at ss_cold in the first whole
sign-off run. With the outputs held at vcm the cell was 15 uA short at ss_cold and 18 uA over at
ff_hot. The vbp reference was a single 2 um PMOS diode and a single NMOS mirror at a Vds far from
the sinks', while the folding sources were 7 um fingers, so narrow-width and channel-length effects
moved the ratio with the corner. Every mirror is now built from fingers equal to its reference
(2.4 um NMOS, 2 um PMOS, 6 um input fingers at the bias cell's gm device), and vbp comes from a
replica of the output branch with both cascodes. The spread fell to between -8 and -2 uA, and the
output common mode reads 0.876 to 0.898 V.

No current after power-up
-------------------------
The first replica branch took its NMOS cascode gate from vbnc, while vbnc's diode was fed from a
PMOS at vbp. Together they had a stable state with no current: the operating point found the
right state, but every power-up transient stayed dead (function 71 dB off the mask, start-up never
settled, 40 pA in the folding branches of every offset sample). vbnc's source now mirrors vbpc,
which depends on the reference diode alone.

Folding branch under budget
---------------------------
After the change to unit fingers the folding branch was 99.5 uA at tt against the 106 uA budget,
and one ss_cold mismatch sample fell to 64.3 uA against the 65 uA row. The sinks went from 11 to
12 fingers (108 uA at tt), with the fixed folding sources one finger wider to match.

Cutoff below its window at ss_cold
----------------------------------
The first whole run trimmed ss_cold to code 0 and still read 9.49 MHz at 1.71 V, while ff_hot
used code 28 and tt code 10: the typical corner was not centred in the array. Lowering R alone
raised G but cut N, and HD3 at tt fell from -49 to -46 dBc. The input devices went to 8 fingers
with 16-finger tails (gm1 from 2.1 to 2.28 mS), R was set for G = 354 uS at tt, and node 2 got one
more fixed unit. The codes are now 0, 12 and 31, ss_cold reads 9.70 MHz at 1.71 V, and HD3 is
-48.6 dBc at tt.

Trim steps read with 0.05% of noise
-----------------------------------
The trim bench first swept 40 points per decade. Interpolating the -3 dB point between points
that far apart put about 0.05% of noise on each step, and the first step read 2.29% where the
array's true step was 2.24%. The trim bench now sweeps 400 points per decade, which reads a
smooth set of steps (2.19% down to 1.35% at tt). The fixed parts of both nodes were then set from
the filter's own fc(k) to put x between the span and step limits at every corner.

Poly resistor at a width the kit does not draw
----------------------------------------------
The degeneration halves and the bias cell's resistor were res_high_po strips 4 um wide. Magic's
generator draws the P+ poly resistor, and the kit calibrates it, only at 0.35, 0.69, 1.41, 2.85
and 5.73 um, so the drawn cell could not have held the simulated device. Both cells now use
sky130_fd_pr__res_high_po_5p73: 13 um per degeneration half and 13.4 um per bias segment give the
same 0.81 and 0.83 kOhm as before at tt (1 V across, checked in ngspice).

PMOS stack out of saturation at low supply and high temperature
----------------------------------------------------------------
With the operating point of every device printed at the corners and crossings, the PMOS cascodes
ran 55 mV into triode at ff, 1.71 V and 85 C, while the steered folding sources had only 10 mV of
margin at ss_cold. The cascode gate vbpc comes from a weak lvt diode whose overdrive roughly doubles
from cold to hot, and the folding sources and cascodes ran at high current density, so there was
no bias that fitted both ends. The folding sources went to 4 um fingers (40 to 80 um), the cascodes
from 20 to 60 um, the steered sources and the CMFB diodes 2.5 times wider, and the vbpc diode from
0.8 to 1.6 um. Every device of pb_gm and pb_cmfb now has at least 55 mV at every corner and
crossing.

vbnc source in triode when hot
------------------------------
xmbn1, the source of the NMOS cascode bias, mirrored the vbpc diode, whose overdrive reaches
0.92 V at ff_hot. Its Vdsat of 0.73 V was above the 0.67 V it had. It now mirrors a diode of its
own (xmbn4, 4/1 lvt) fed from ib through xmbn3, with Vdsat near 0.28 V when hot. The new branch
is fed from the reference alone, so it adds no loop that could hold a state with no current.

Replica cascode that could not be saturated
-------------------------------------------
The vbp replica had an NMOS cascode at vbnc under its PMOS diode. Its margin is vbp - vbnc + Vth,
whatever its size, which came to 0.2 mV at ff_hot and -128 mV at 1.71 V and 85 C. At ss_cold it
also left the replica sink 35 mV from the edge, so the fixed folding sources ran 4.5% short of
their tt ratio and the output common mode fell 18 mV below vcm (24 mV with the tone). The cascode
was removed. The replica sink now sits at vbp, and the replica finger width (4.2 um against the
sources' 4 um fingers) was set so the idle common mode stays within 8 mV of vcm at every corner
and crossing.

DDA tails at the edge when hot
------------------------------
The DDA tails had 36 mV of margin at ff_hot, under pairs whose Vgs left their common source at
0.25 V. Low-threshold pairs were tried first: they freed the tails but left the pairs' drains too
low under the standard-threshold diode loads at ss with low passives (42 mV), and low-threshold
loads could not hold their own cascodes (down to -197 mV at ff_hot). The pairs stayed standard and
went to 16/1 in two fingers, which lowers their Vgs in weak inversion and doubles their gate
area against offset; the tails now have at least 62 mV.

Folding branch traded away at ss_cold
-------------------------------------
Once each cell's folding branch was read from its own supply current, rather than from the sinks
that its mirrors fix, 8 of 30 mismatch samples at ss_cold read under the 65 uA row, the lowest
60.1 uA: the two CMFB loops of a node trade current through their shared output, and the 77 uA
branch at ss_cold had too little to give. The sinks went from 12 to 16 fingers (144 uA at tt), the
fixed folding sources to 4.6 um fingers and the PMOS cascodes to 80 um with them, and the NMOS
cascodes to 16 um so the sinks keep their Vds. The lowest sample now reads 72.9 uA on the extracted
cell, and the supply power at tt rose from 4.28 to 4.80 mW.

Headroom bench blind inside the extracted cell
----------------------------------------------
The headroom bench first read the nets of pb_cmfb by their hierarchical names (xg1.xcm.x). The
extracted pb_gm is flat and names them xg1.xcm_x, so every run on the drawn cell stopped with no
value. The replica generator now reads which cells signoff/lpf.toml simulates from their layout and
names the nets inside them as the extraction does.

Phase of G off centre once the cell was drawn
---------------------------------------------
With the PMOS stack re-sized, the folding node's pole moved up and the 10 um lead capacitors
over-compensated it: the drawn cell read -0.180 degrees at ss_cold against the 0.2 degree window,
with 0.139 at ff_hot. The lead capacitors went to 9.75 um, which reads -0.156 and 0.154 on the
extracted cell.


Current-limit check that could not fail
---------------------------------------
The first characterisation code took the plateau of the DC sweep as its largest current and asked
both ends of the sweep to reach it. On a monotonic curve the ends are the largest currents, so the
check passed a sweep that stopped well short of the limit. The known-answer test of a tanh sampled
only to 1.2 times its knee caught it. The check now asks the slope over the last 5% of each end to
be below 5% of the slope at zero.

Noise density written from a plot that does not exist
-----------------------------------------------------
The noise bench first wrote its density from the plot named noise1. ngspice numbers its plots by
analysis, and the trim search's AC runs come first, so the noise plots are not the first ones and
the run stopped with no value. The bench now steps back from the integrated-noise plot to the
density plot that the same analysis made.

Model transients that did not finish
------------------------------------
The first model cell formed its phase term by differentiating its input, and the first tone run
of the model filter at ss_cold, code 0, did not finish under ngspice's trapezoidal rule. The model
has states far faster than a 0.25 ns step (the cell's 1 GHz pole and the bank's 57 ps switch time
constant), and the trapezoidal rule leaves such states ringing. The cell now forms the same
transfer from a lowpass of its input with no differentiation, which let that run finish, but the
next tone at ss_cold still stalled on the bank's inner nodes, which carry no current at code 0.
The datasheet's model transients run with Gear integration, which gives the same HD3 at tt within
0.001 dB, and the model's usage notes ask for it.

Bias currents that rang from step to step
-----------------------------------------
The first start-up bench of the drawn pb_bias read each output current through a 0 V source.
After the 100 ns ramp those currents alternated by about 1% from one time step to the next, and
the last sample differed from the 100 us ramp's value by 1.7% at ff_hot. The trapezoidal rule
leaves a source's branch current ringing when it feeds a capacitive node. The bench now runs
with Gear integration, which gives both ramps the same current within 0.01%. The offset bench
reads its supply and reference currents through 0 V sources as well, and averages them over its
last 0.5 us, which removes the same ringing.

A bias cell drawn with a wide empty band
----------------------------------------
The first floorplan of pb_bias put the resistor strips in a band of their own between the NMOS row
and the PMOS mirror. The mirror row, 82 um long, sets the width, so about 40% of the 5343 um2 was
empty. The strips now sit beside the gm array at the NMOS row's height (4501 um2), and the
layout script stops if a metal-3 vertical would have to cross them.

An antenna check that passed an empty cell
------------------------------------------
Magic's load command makes a new empty cell when the name is not in the GDS, and antennacheck
finds nothing on an empty cell. The check first asks the GDS for its cell list and fails when the
cell is missing, and it also fails when the extraction holds no MOSFET. Plain antennacheck only
marks violations as feedback areas; it prints them only in debug mode, and then on standard error,
so the script reads both streams and fails when the feedback count and the printed violations
disagree.

Trim bank with metal-3 slivers
------------------------------
The first bank drawing kept its vss sheet 0.3 um from the MIM plates, while metal 3 wider than
3 um needs 0.4 um, and the union of two cut-out boxes left slivers under the minimum area. Each
plate now has one rectangular cut-out at 0.4 um, with coordinates rounded to the grid.

Trim bank bowed by coupling between bits
----------------------------------------
In the first extracted bank the capacitance against code bowed by 0.21 of a step. Bottom plates
and tracks of different bits coupled to each other, and such a coupling adds capacitance only
while exactly one of the two bits is on, so the single-bit steps summed to 0.44 of a step more
than the full step. A metal-3 strip now separates every two units, the tracks are narrower on a
wider pitch, and a vss track runs between collector tracks. The departure fell to 0.10 to 0.17
of a step.

Floating strips that LVS did not see
------------------------------------
The vias of the p half of a bank were mirrored twice, so its node metal-2 strips floated. LVS
passed, because metal with no device is not compared, but the extraction held unnamed nets that
coupled every bit, and the departure from a straight line rose to 0.29 of a step. The via
coordinates were mended, and an extracted bank must now hold no unnamed net.

Trim span that followed the cap corner
--------------------------------------
With vss strips between the units, about 10% of each node's C0 was wiring to vss, which does not
follow the MIM's corner while the step does. The span then read 25.32% at ss_cold and 24.87% at
ff_hot, under its row. The strips between units and the metal-2 under the plates were handed to
the node, so the ratio of step to C0 no longer moves with the corner.

Cutoff out of reach at ss_cold with the 8.26 um unit
----------------------------------------------------
Handing the strips to the node couples each unit's bottom plate to the node by about 17 fF, which
switches with the unit, so the node-2 step grew from 140 to 157 fF. Holding the step at 2.18% of
C0 then needed 11% more C0, and the whole filter sat 13% low: the trim landed on code 5 at tt and
code 0 gave only 8.7 MHz at ss_cold, under the cutoff row. The one MIM unit of the banks and of
the benches' ADC load was made smaller (7.7 um), so the unit with its coupling is again about
140 fF.

A model curve that could not hold both ends
-------------------------------------------
The model cell's current was I_max tanh(G y / I_max), with I_max fitted below 3/4 of the cell's
plateau. The fit gave 256 uA at tt while the cell clips at 144 uA, so at 600 mVpp the model's HD3
was 3.5 dB optimistic at ss_cold, and at 300 mVpp it was 0.9 to 2.4 dB pessimistic. With the
plateau taken exactly and only a cubic term fitted, the knee still sat 2.5% of the plateau soft at
ss_cold, where the cells work at 600 mVpp. The curve now takes the plateau exactly and fits a
cubic and a quintic term together with the linear one, in one weighted least-squares solve. A
slope at zero taken by finite differences had given a plain tanh a small negative quintic, which
the check for a curve that folds back would refuse, so the linear term is fitted with the others.

Bank bits whose first steps were too large
------------------------------------------
With a 1 um slot in the node's metal-2 sheet around each bit's track, every track coupled to the
sheet along its whole length, which weighs most on the bits with few units. Node 2's bit 0 stepped
1.6% over the mean step, and the filter's first step sat 1% over what the span allowed. Slots of
1.3 um take sheet from under the centre columns, where the small bits sit, and bring node 1's
worst unit step to 1.0006 of its mean. Slots of 1.6 um went too far: the small bits lost and bit 3
gained, so the filter's 7 to 8 step read 2.27% while the bank's own linearity row still passed.

Cutoff set by node 1 alone
--------------------------
The first estimate of the fixed counts took the cutoff as following 1 / sqrt(C1 C2) and put the
span at 25.07% for 89 and 30 fixed units, where the bench read 25.33%. Near Q = 0.707 the -3 dB
frequency follows C1 alone, because C2's effects on w0 and on Q cancel there. Node 1's count sets
the span and the step, and node 2's count sets the peaking.

Bias headroom lost to the drawn cascodes
----------------------------------------
With pb_bias extracted, the headroom row read 43.9 mV at ss_cold against its 50 mV. The drawn
NMOS cascodes xmnc1 and xmnc2 were two 4 um fingers each where the schematic had one 8 um finger,
and the narrow fingers need about 8 mV more Vgs, so the gm devices' drains fell by 12 mV. Making
the triode devices that set ncasc narrower (1.1 um) gave 63.4 mV at ss_cold, but the crossing fast
and hot at 1.71 V then read 44.0 mV on xmnc2, whose drain is pgate: raising ncasc takes from the
cascode's own room what it gives the gm devices. The sum of the two margins grows only with a lower
overdrive in the cascodes, so they became four 4 um fingers (16 um), and the triode devices went
to 1.35 um to share the room. On the extracted cell the smallest margin then reads 68.1 mV at
ss_cold, 67.2 mV fast and hot at 1.71 V and 61.4 mV with ss transistors and low passives.

Floating bottom plates after power-up
-------------------------------------
The power-up benches held the trim pins low through the supply ramp and loaded the code at its
end. Every off switch then left its unit's bottom plate floating, and the plates followed their
node up to about 0.85 V. When a later code closed those switches, their charge landed on the node:
code 0 through power-up and code 31 at 0.7 us took node 1's common mode 356 mV below vcm at tt
(358 mV at ss_cold, 353 mV at ff_hot) and the output's 332 mV. Every switch is now on from the
start of the ramp until 0.5 us after its end, so every plate starts at vss, and then the first code
loads move either node by at most 6.1 mV at any corner (codeload bench). Holding the pins high
only until the ramp ends is not enough. With code 0 at the end of the ramp, the code 31 load at
0.7 us still took node 1 350 mV low at tt, because the plates that opened while the filter was
starting followed their node up. At ss_cold, whose filter starts last, code 0 at 0.3 us after the
ramp left 99 mV at a code 31 load at 1.1 us, and code 0 at 0.4 us after the ramp left 5.1 mV.
Every power-up bench now follows the same rule.

Start-up pull-up on an invalid model at ss
------------------------------------------
The start-up pull-up of pb_bias was one pfet_01v8 of w = 0.42 um and l = 20 um. That size falls in
the kit's bin for 0.42 to 0.55 um of width and 8 to 20.2 um of length (pshort_model.41), whose
Pclm is negative at ss. BSIM4's parameter check stops a run on it, but the sign-off's ngspice
set-up turns the check off (ng_nomodcheck), so every ss run of the cell used the invalid model
without a word. No single device in a valid bin gives this current. 0.42 um is the narrowest
width, and at that width a length under 8 um gives at least 2.5 times the W/L. The 0.55 to 1 um
bin is valid, but a device of w = 0.6 um and l = 20 um draws 0.73 uA at tt, and the 1 to 3 um bin
has the same fault as the old one (Pclm = -0.0088 at ss for w = 1 um). The pull-up is now four
devices of w = 0.42 um and l = 5 um in series (xmpulla to xmpulld), in the 4 to 8 um bin, with the
gate area and the current of the old one. Three devices of l = 7 um, or two of w = 0.6 um and
l = 14 um, were also valid at every corner, at 0.52 and 0.51 uA at tt. The upper three devices of
the stack run in triode at 0.1 to 0.2 V each and are marked so in the schematic, so the headroom
bench leaves them out, and the bottom one takes the rest of the supply.

The check is an operating point of pb_bias alone in a plain ngspice deck outside the project,
which loads the kit's sky130.lib.spice at section tt (1.8 V, 27 C), ss (1.71 V, -40 C)
and ff (1.89 V, 85 C) with ngbehavior=hsa and without ng_nomodcheck, with each output into a
copy of a cell's reference diode, as the start-up bench does. Before the change the ss run stopped
with "Fatal: Pclm = -0.00102272 is not positive" for xbias.xmpull in bsim4v5.out. After it, no
corner complains about the pull-up. The standing current is read from xmsense, which carries it to
vss.

======  =====================  ==============
Corner  Before (uA)            After (uA)
======  =====================  ==============
tt      0.545                  0.549
ss      none, the run stopped  0.396
ff      0.727                  0.725
======  =====================  ==============

The bias currents did not move (19.59 uA per output at tt and 21.60 uA at ff, with the kit's
nominal passives; 16.89 uA at ss after the change). At ff the check also warns, before and after,
that Eta0 of the bin of xmn1a (nfet_01v8_lvt, w = 6 um, l = 0.5 um) is negative, -1.36e-5. That
is a warning, not a fatal error, and it was left as it is. On the extracted cell the start-up
bench now reads 0.12, 0.14 and 0.10 us after the 100 ns ramp at tt, ss_cold and ff_hot, against
0.11, 0.125 and 0.09 us with the old pull-up.

Contacts off the grid after a width change
------------------------------------------
The four pull-up devices made pb_bias 88.155 um wide (87.29 um before), an odd number of 5 nm grid
steps. The rails centre their contacts on the cell, so every rail contact was snapped to 0.175 um
and the kit's deck reported 336 contacts over 0.17 um (ct.1_b). The layout script now rounds the
cell's width up to an even number of grid steps, 88.16 um (4546 um2).

Trim range short of the window when cold on the fast process
-------------------------------------------------------------
With the 7.7 um unit the trim range covered the process at 27 C and no more. The reach bench read
10.528 MHz at code 31 at -40 C on ff_hot's process and supply, so no code could put the filter in
the 9.5 to 10.5 MHz window there, and 9.861 MHz at code 0 at 85 C on ss_cold's. A tuning loop that
trims at the die's own temperature needs both ends inside the window. The unit was grown to
7.77 um (7.78 um read 10.325 and 9.678 MHz, 7.79 um 10.300 and 9.655 MHz), which moves the whole
range down by about 2%. The ADC's sampling capacitors stay at 17 units of 7.7 um per side, as the
receiver gives them. The generator snaps a MIM to 0.01 um, so 7.785 um could not be drawn.

Larger unit, larger increment per code
--------------------------------------
At 7.78 um the trim step rose to 2.179, 2.185 and 2.189% at ss_cold, tt and ff_hot (2.176 to
2.186% before) and the span to 25.21 to 25.27%, because the MIM grew while the cells' and the
wiring's share of C0 did not, which raises the increment per code by about 0.14%. One fixed
node-1 unit moves the increment by 1.1%, far more than that. Widening the bank switches from 2 to
2.4 um, which would add a little junction capacitance to C0 only, failed DRC and LVS (metal-1
pads under the minimum area and the trim tracks shorted to the substrate), because the switch
row of layout/pb_capbank.py is drawn for 2 um fingers, so the switches stayed as they were. Node
1's top-plate straps were widened instead, from 4.6 to 6.8 um over the fixed units, where they
couple to the vss sheet in the row gaps. The extracted node-1 bank then reads 12.533 pF of C0 and
278.8 fF of step at tt, and the filter 25.182 to 25.237% of span and 2.176 to 2.185% of step over
the corners, inside the margins the 7.7 um banks had. A 7.2 um strap with a 7.77 um unit gave a
span of 25.178% at ss_cold, just under the earlier 25.179%.

Tuning loop logic left with two routing violations
--------------------------------------------------
The first flow run of pb_tune_ctrl used the stock 1 um core margin, which gave a 70.6 um die for
the 40% utilisation. The detailed router stopped improving at two met3 spacing violations between
the busy pin on the die's right edge and a VSS via stack of the power grid at the core edge, and
was still trying after five minutes of stubborn-tile iterations. With a 4 um core margin
(CORE_MARGIN in flow/config.mk) the pins sit clear of the grid and routing ends clean after six
iterations.

Start-up fault read as an error once the bias cell had five outputs
-------------------------------------------------------------------
With the fifth output (ibt) added, the planted start-up fault of bias.toml no longer failed its row
at ss_cold but ended in an error. A cell with that fault has a zero-current state at DC as well as
its on state, and the solver now landed in the former, so the start-up bench's reference operating
point read the cell as off and the measurement refused the run. The bench now gives ngate a nodeset
of 0.6 V. A healthy cell has one operating point, and its currents came out the same to nine
digits at every corner. The first try set pgate to vdd / 2 instead, which lies above its on level
(0.41 to 0.70 V) and sent the tt run to the off state too. Under uic ngspice also starts the
transient from a node's nodeset, and with ngate at 0.6 V from the start the sense switch held the
start-up off, so the healthy cell never started at ss_cold. A .ic of 0 V on ngate puts the ramp
back on every node at 0 V, and the record then matches the one without a nodeset sample for sample.

Comparator input pairs kicked by their own gate charge
------------------------------------------------------
The first pb_cmp has four 24 / 4 um input devices (96 um2 each) straight on the master's
capacitors and on the string taps, as the tuning loop's architecture draws it. When the strobe
turns the tail on, the common source falls and each input device's channel forms. The channel
charge is drawn from its gate, and the two devices of a pair differ by about two thirds of their
gate capacitance times the 250 mV across the pair, some 130 fC. On a 10 pF master capacitor this
lowers V_o by about 13 mV before the latch decides. A 5 kOhm tap cannot supply the charge within
the decision either, so the threshold pair's gates follow the common source down and V_t nearly
vanishes. In the cmpoffset bench at tt the comparator decided 1 at every level down to
V_o - V_t = -200 mV, at tt, ss_cold and ff_hot alike.

With ideal sources on all four inputs the same cell works: its offset at tt is 0.13 mV nominal,
and over 30 mismatch samples the mean is 0.04 mV, sigma 1.39 mV (3 sigma 4.2 mV, worst -4.37 mV),
with a decision delay at 1 mV overdrive of 3.1, 3.2 and 3.0 ns at tt, ss_cold and ff_hot. Its
mismatch alone is therefore about twice the 2.2 mV allowed, and four times the input devices'
threshold spread, which points to the latch devices and to the small gain of the input pairs
before regeneration.

Making both sides look alike does not rescue it. With 10 pF from each tap to ground in the
testbench the threshold came out near +2 mV, but it moved with every change of that capacitance
(2 pF put it below -6 mV and 20 pF above +6 mV), because the kick then cancels only while the tap capacitance equals the master's, which
changes with the trim code. Smaller input devices kick less but miss the offset by more, because
the kick grows with the gate area and the mismatch falls only with its square root.

The fix is an input stage whose gate charge does not change at the strobe. pb_cmp now has a
static preamplifier ahead of a StrongARM with one pair, clocked by the strobe delayed by about
3 ns inside the cell, and the hold latch of the first cut.

The preamplifier's pairs are not one on V_o and one on V_t. A pair on V_o alone has to stay linear
over 150 to 400 mV, so its current per volt is about its tail current over 0.4 V, and every
current mismatch after it (the other pair's tail, the loads) refers to the input multiplied by
that 0.4 V. A mismatch of 0.1% then costs 0.4 mV, and a resistor load cannot give that pair a gain
above about 1.5 within the supply. So one pair compares vop with vrp and the other vrn with von,
and each pair sees only (V_o - V_t) / 2 plus the difference of the two common modes. The pairs run
near gm / Id = 20, and a current mismatch refers through about 0.1 V instead. The pairs' common
modes then sit V_o / 2 above and below 0.9 V, so each has its own tail, and their ratio weighs
only the difference of the master's and the string's common modes (0.32 mV of threshold for
10 mV of difference at tt).

With that preamplifier (gain 7.0 at tt, 7.2 at ss_cold, 6.6 at ff_hot, 240 uA from vdd at tt,
150 uA at ss_cold, 378 uA at ff_hot), the cmpoffset bench on the real taps and held capacitors
gives:

======================================  =========  =========  =========
Figure                                  tt         ss_cold    ff_hot
======================================  =========  =========  =========
Offset, nominal (mV)                    0.12       0.12       0.12
Delay at 1 mV, strobe to dec (ns)       4.08       4.74       3.55
Kick on V_o or V_t, largest (uV)        619        399        893
======================================  =========  =========  =========

Over 30 mismatch samples at tt the offset's mean is 0.04 mV, sigma 0.56 mV (3 sigma 1.68 mV,
worst -1.13 mV), inside the 2.2 mV allowed. The staircase steps by 0.25 mV, so each figure is
within 0.125 mV. Two earlier sizings missed: 4 x 480 um2 inputs (60 / 8 um) with 8 um2 latch
inputs and a gain of 4.4 gave 2.56 mV at 3 sigma, and 780 um2 inputs (120 / 6.5 um) at 110 uA a
tail, for a faster preamplifier, gave a gain of 3.4.

Two points are still open. The kick is the latch's own gate charge, carried from the
preamplifier's outputs onto vop and vrp by the input devices' gate-drain capacitance (320 um wide
each). It is common to both pairs' drains, so most of it cancels, and it arrives after the latch
has started to decide, but it is 4 to 9 times the 100 uV row. The preamplifier's time constant is
3.0 ns at tt and 3.2 ns at ss_cold, set by the same wide drains and the latch's 16 um2 inputs on
9 kOhm loads. The bench holds its inputs 10 ns before the strobe, so it does not see this, but a
master still integrating up to the strobe leaves about 2 mV of lag at a 3 ns delay. A cascode
above each input device would take both the drain capacitance and the kick path off the
preamplifier's outputs.

Comparator's gate load too large for the master's capacitance
-------------------------------------------------------------
With 800 um2 input devices the preamplifier's gates added about 2.5 pF to each side of the master,
almost all of the fixed part that fc(k) C_m(k) allows (about 46 bank steps in all, against the
bank's own 31 fixed units and the master's wiring). No count of fixed units could then keep the
product flat, and the first loop run at tt stopped at code 0. The inputs were halved to 400 um2
(160 / 2.5 um). Their gates now stand for about 12 units, and one fixed unit keeps fc(k) C_m(k)
within 0.22% over the codes at tt. The offset at 3 sigma rose from 1.68 to 2.28 mV over 30
samples at tt, just over the 2.2 mV row, which stays open in signoff/pending. The loop's own
mismatch row holds with it.

Threshold taps moved by the preamplifier's displacement current
----------------------------------------------------------------
In the loop, the first cuts decided several mV away from V_t, by an amount that changed with V_t
itself. The preamplifier's pairs compare vop with vrp and vrn with von, so their common sources
follow V_o, and the gates on the string's taps draw displacement current from them while V_o
ramps. On the bare taps (about 4 kOhm) that moved V_t by up to 6 mV, then it relaxed through the
decision. A 10 pF MIM on each threshold tap holds V_t within 1 mV through a trial.

Comparator latched while its preamplifier still carried the ramp
-----------------------------------------------------------------
With the latch fired 3 ns after strobe, one time constant of the preamplifier, trials that crossed
V_t in their last few ns came out wrong, in either direction, although the comparator on its own
bench with inputs held 10 ns before the strobe had 0.1 mV of offset. A bench of the comparator
with a 100 ns ramp that stops at the strobe showed it. The strobe delay inside pb_cmp now has
2.8 um gates in its three slow inverters, about 6 ns, and the ramp bench then decides within
2 mV at every corner.

Master's switches too weak at mid-supply in the cold
-----------------------------------------------------
Three faults of pb_tune_switch showed up as a loop that tracked temperature backwards (code 4 at
-40 C against 12 at 27 C at tt, where the filter needs a higher code in the cold):

* The output chopper (1 / 2 um devices) dropped over 100 mV at the master's 9 uA, so the master's
  outputs swung twice as far as the capacitors and its output conductance took a share of the
  current that grew in the cold. The switches are now 8 / 16 um.
* The input chopper ran on chop directly while the output chopper ran through its enable gates, so
  the inputs crossed 3 to 6 ns ahead of the outputs and the signal integrated with the wrong sign
  in between. Both now run on the same enables.
* The input switches (0.84 / 1.68 um) took 4 to 6 ns in the cold to settle the master's inputs
  after each crossing. They are now 4 / 8 um.

With standard devices, both halves of every transmission gate passing 0.9 V were nearly off at
1.71 V and -40 C, which left the master's outputs floating behind the switches and its
common-mode loop at 35 degrees at ss_cold. Every such switch is now low-threshold (nfet_01v8_lvt,
and pfet_01v8_lvt at its 0.35 um minimum length). The master's loop then reads 75 degrees or
more, and the loop's codes at tt run 15, 13 and 12 at -40, 27 and 85 C.

Threshold counted one unit long
-------------------------------
The first string had seven series units between the V_i tap and the first fraction where six were
meant, so alpha was 8.7 against the 7.7 intended, and the loop at tt stopped six codes low. The
string's comment now counts the whole span from the midpoint to the alpha tap.

Loop bench could not run its cutoff after the transient
--------------------------------------------------------
Icarus under d_cosim cannot be started twice in one ngspice session: the AC analysis after the
loop's transient re-initialised the logic, ngspice printed "This VVP simulation has already run
and can not be reused" and a count mismatch of the co-simulator's ports, and the sign-off took the
run as failed. The bench is now a command that runs two decks on the same circuit, the loop and
then the cutoff, both listing the bias cell and the tuner first so a mismatch sample draws the same
values in both. It checks that on the master's reference level (ibt), which differs by a few mV
between samples. Running the whole filter through the loop's transient cost 6 minutes a run, so
the loop deck carries the bias cell with copies of the cells' reference diodes, and the cutoff
deck adds the filter's cells.

String edit dropped its lower leg
---------------------------------
An edit of pb_tune_string removed the outer leg from the lower tap to vss, so the string hung from
vdd alone and the amplifier could not hold the midpoint. The tunestab bench caught it before any
committed run: the amplifier's loop gain stayed below 1 at every frequency. The leg was restored.

Master's headroom at the end of a trial
---------------------------------------
The master integrates to about 230 mV at every trial near the threshold, so its lower output sits
about 115 mV under vcm when the trial ends. At ff_hot that leaves the tail of its common-mode
feedback 41.6 mV, and at ff, 1.71 V and 85 C the output cascode xm4n leaves saturation at the end of
the first trial. The filter's own cells keep 70.6 mV at rest at ff_hot. The loop's cutoff stays in
the window at every corner and crossing, and the row stands open. A smaller threshold, or a master
common mode set apart from vcm, would each cut the cause.
