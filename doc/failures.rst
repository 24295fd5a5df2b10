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
