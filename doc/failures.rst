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
With K near 0.5 mS per cell, the hd3 bench at tt read an output common mode of 0.927 V against
the 0.93 V limit. Most of it was static: the fixed folding sources and the sinks did not balance
at vcm, and a low K turns a small current error into a large voltage. The steered share of the
folding sources was raised from 4 to 8 times the ctl diode (K near 1 mS), the fixed share was
trimmed until the cell balances at vcm with its outputs held, and the DDA devices were enlarged to
8/1 to keep their offset, and the current it trades between the two cells of a node, small.

Common-mode loop at 39 degrees after K was raised
-------------------------------------------------
The larger steered sources first used L = 1 um, which loaded the ctl diode with 280 fF and put its
pole near 57 MHz, against a loop unity gain of 27 MHz at node 2: the cmloop bench read 38.8
degrees at tt. The ctl diode and the steered sources were shortened to L = 0.5 um at the same
W/L, which reads 63.6 degrees.
