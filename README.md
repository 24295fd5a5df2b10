# pleatbiquad

pleatbiquad is the channel-select filter of a SKY130 direct-conversion receiver: a fully
differential second-order Butterworth gm-C lowpass with a 10 MHz cutoff. One filter serves each
I and Q path and drives the ADC's 1 pF differential sampling load. Four identical
transconductors with split-tail source degeneration set the response, a constant-gm bias cell
makes every transconductance follow one over the poly resistance, and two 5-bit MIM banks trim
the cutoff from a pin bus. The filter contains no logic.

```
             +-------- G2 (feedback) ---------+        +--- G4 (damping) ---+
             |                                |        |                    |
  inp/inn -> G1 (input) --> node 1 --> G3 (second integrator) --> node 2 --> outp/outn
                            C1 bank                              C2 bank     (ADC, 2 pF per side)
                              ^ t[4:0]                             ^ t[4:0]
  pb_bias: one 19.5 uA reference to each G cell,       vcm (0.9 V): every cell's CMFB
           and a fifth (ibt) to the tuning loop

  pb_tune: master pb_gm on ibt --> C_m (bank on the trial code) --> pb_cmp <-- alpha V_i taps
           string vdd..vss, midpoint at vcm, V_i taps --^      |
           pb_tune_ctrl (clk, rst_n, start, auto) <-- decision +--> trial code, phases; t[4:0] at done
```

Each cell (pb_gm) is a folded cascode with low-threshold NMOS inputs at 0.9 V common mode. Each
input device has its own tail source and the degeneration resistor joins the two sources, so the
resistor carries only signal current and costs no headroom. A differential-difference pair
(pb_cmfb) holds each cell's outputs at vcm through part of the PMOS folding sources, with a low
loop gain. K, a cell's common-mode output current per volt of common-mode error, is 0.6 mS at tt
when taken from one schematic cell with its outputs held at 0.89 and 0.91 V, and 762 uS when the
model bench takes it from the extracted cell's common-mode output admittance at 1 kHz. With equal cells the gain is G1/G2 = 0 dB, and C1 = 2 C2 gives
Q = 0.707 with w0 = 1.414 G / C2.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input, 0.9 V common mode |
| outp, outn | out | Differential output into the ADC's sampling capacitors, 0.9 V common mode |
| vcm | in | 0.9 V common-mode reference, gates only |
| t0 to t4 | in | Trim code, 1.8 V CMOS levels; a higher code adds capacitance and lowers the cutoff. All five must be high from the start of the supply ramp until 0.5 us after its end |
| ibt | out | The bias cell's fifth 19.5 uA reference, into the tuning loop's master cell (a diode to vss) |
| vdd, vss | supply | 1.71 to 1.89 V |

## Power-up

Each trim unit's bottom plate goes to vss through its own NMOS switch, and a switch that is off
leaves its plate floating. A floating plate follows its node. If the trim pins are low while the
filter starts, the plates rise with the nodes to about 0.85 V and keep that charge, and the first
code that closes those switches dumps it onto the nodes, by an amount that depends on how long ago
the chip powered up. So t0 to t4 must all be high from the start of the supply ramp until 0.5 us
after its end, with vcm settling with the supply. Every plate then sits at vss when the first code
arrives, and any code after that moves the common mode by a few millivolts. Releasing the pins at
the end of the ramp is too early: in a run of the code-load bench at tt with code 0 at the ramp's
end and code 31 at 0.7 us, node 1's common mode still fell 350 mV below vcm, because plates that
open while the filter is still starting follow their node up as well. Every power-up bench holds
its pins high this way.

The code-load bench (codeload) ramps the supply in 100 ns with the pins high, applies code 0 at
0.5 us after the ramp and code 31 100 ns later, and prints the largest departure of node 1's and
the output's common mode from vcm in the 100 ns after each load. It also runs the old practice,
pins low through power-up and code 31 at the same time, which the row does not judge:

| Departure from vcm in the 100 ns after a load (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Node 1 after code 0, pins high through power-up | -4.8 | -6.0 | -4.6 |
| Output after code 0, pins high through power-up | -3.9 | -5.1 | -3.7 |
| Node 1 after code 31, pins high through power-up | +2.2 | -1.8 | +3.2 |
| Output after code 31, pins high through power-up | +2.2 | -1.6 | +3.2 |
| Node 1 after code 31, pins low through power-up (not judged) | -355.7 | -357.9 | -353.3 |
| Output after code 31, pins low through power-up (not judged) | -333.3 | -336.5 | -328.7 |

The figures come from the sign-off run of commit 3f4bc7f on the extracted cells (see Results). The
project row code_load holds the largest of the first four at every corner to 30 mV. In the runs
made while the rule was chosen, each load's departure under the rule peaked within 2 ns and was
back within 1 mV in 14 ns at every corner.

## Results

Every filter figure below comes from `signoff run signoff/lpf.toml` on commit 3f4bc7f
(2026-12-21), with the kit's models at each corner: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C,
resistors and capacitors high) and ff_hot (1.89 V, 85 C, low). That run ended SIGNOFF PASS. It ran
in a worktree with no copy of the shared lock beside it, so its lock check read N/A; CI compares
the lock. Every leaf is drawn and extracted by Magic with its wiring
capacitance (no wire resistance): the four transconductors are the drawn pb_gm, and pb_bias,
pb_capbank1 and pb_capbank2 are their drawn cells. Only the model rows read "met on the schematic"
in the sign-off table, because the model bench is a command of the project's own. The trim code is
found by each bench at 27 C and 1.8 V and then held; it came out as 12 at tt, 0 at ss_cold and 31
at ff_hot. doc/datasheet.md is generated from the same run and gives the figures per corner with
their curves, the model's 32-code table and the model's records of HD3 against amplitude and
frequency.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Function from power-up, largest departure from the Butterworth response at 1, 10 and 30 MHz (dB) | at most 1.5 | 0.27 | 0.43 | 0.53 |
| Cutoff after trim, 27 C, 1.71 / 1.8 / 1.89 V (MHz) | 9.5 to 10.5 | 10.06 / 10.08 / 10.10 | 9.89 / 9.91 / 9.93 | 10.06 / 10.09 / 10.10 |
| Cutoff drift from 27 C, at -40 / 85 C (%) | within 12 | 2.04 / -2.31 | 1.72 / -2.16 | 2.23 / -2.32 |
| Passband gain at 1 MHz (dB) | within 0.5 | -0.08 | -0.09 | -0.10 |
| Trim span (%) | at least 25 | 25.22 | 25.18 | 25.24 |
| Largest trim step (%) | at most 2.2 | 2.181 | 2.176 | 2.185 |
| Cutoff at code 0, at -40 / 27 / 85 C (MHz) | at least 9.6 (project row) | 12.99 / 12.73 / 12.44 | 10.06 / 9.89 / 9.68 | 17.29 / 16.93 / 16.53 |
| Cutoff at code 31, at -40 / 27 / 85 C (MHz) | at most 10.4 (project row) | 7.76 / 7.60 / 7.43 | 6.01 / 5.91 / 5.78 | 10.33 / 10.10 / 9.87 |
| HD3, 2 MHz at 300 mVpp differential output (dBc) | at most -40 (stretch -46) | -50.2 | -45.2 | -53.7 |
| Output offset, 3 sigma of 30 mismatch samples (mV) | within 30 | 16.9 | 17.5 | 16.3 |
| Output noise, 10 kHz to 100 MHz (uVrms) | at most 250 | 201 | 186 | 203 |
| Output common mode with the 2 MHz tone (V) | 0.87 to 0.93 | 0.900 | 0.898 | 0.901 |
| Node 1 common mode with the same tone (V) | printed only | 0.900 | 0.897 | 0.901 |
| Supply power, whole filter with its bias, ibt loaded, tuner not included (mW) | at most 6 | 4.84 | | |
| Common-mode loop phase margin, worst case (degrees) | at least 45 | 57.2 | 61.1 | 55.0 |
| Start-up, settled after a 100 ns / 100 us ramp (us) | at most 10 | 0.29 / 0.00 | 0.39 / 0.00 | 0.22 / 0.00 |
| Largest common-mode departure after the first code loads, pins high through power-up (mV) | at most 30 (project row) | 4.8 | 6.0 | 4.6 |
| Passband peaking (dB) | stretch 0.3 | 0.005 | 0.009 | 0.002 |
| Phase of one cell's G at 10 MHz, biased by pb_bias, lag positive (degrees) | within 0.2 (project row) | 0.02 | -0.10 | 0.12 |
| Smallest folding-branch current in 30 mismatch samples (uA) | at least 65 (project row) | 118.9 | 75.9 | 173.6 |
| Smallest Vds - Vdsat of the devices that must be saturated (mV) | at least 50 (project row) | 89.0 | 68.0 | 70.6 |
| Model cutoff against the transistors, worst of the 32 codes (%) | within 3 | +0.150 | +0.153 | +0.176 |
| Model cutoff against the transistors at the trimmed code (%) | printed only | +0.090 | +0.021 | +0.017 |
| Model cutoff at the trimmed code (MHz) | 9.5 to 10.5 at tt (project row) | 10.093 | | |

The trim range's ends, codes 0 and 31, are read by the reach bench at each corner's process and
supply at -40, 27 and 85 C. The two that a loop trimming at the die's temperature leans on are
code 31 at -40 C at ff_hot (10.33 MHz, 1.6% inside the 10.5 MHz edge of the cutoff window) and
code 0 at 85 C at ss_cold (9.68 MHz, 1.9% inside 9.5 MHz). Under the 100 us ramp the filter
follows the supply and has settled when the ramp ends, and the code, applied 0.5 us later with
every plate at vss, does not disturb it, so the start-up figure reads 0.00 us there.

The worst common-mode case at every corner is node 2 at code 0 with the ADC's capacitors removed,
which a floating or switched-off sampling capacitor gives the loop. The headroom figure is set by
pb_bias's gm devices (xmn2) at ss_cold and by the CMFB tails at tt and ff_hot. Seven devices of
pb_bias are meant to run in triode (the cascode bias's triode devices, the start-up sense switch
and the upper three devices of the start-up pull-up), and the headroom bench lists them apart.

Each drawn cell has its own sign-off, `signoff run signoff/gm.toml`, `signoff/bias.toml` and
`signoff/bank.toml`, which the CI run of commit f46a97d on a clean clone ran, and each ended
SIGNOFF PASS: no DRC error in the
kit's KLayout deck or in Magic's full rules, an LVS match against the cell's subcircuit, the cell's
own rows at every corner, and the planted faults of gm.toml and bias.toml caught. The figures below
come from those runs, on the extracted cells.

| Figure of a drawn cell (extracted) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pb_gm: phase of G at 10 MHz, reference from vdd through a kit poly resistor (degrees) | within 0.2 | 0.02 | -0.16 | 0.15 |
| pb_bias: settled after a 100 ns / 100 us ramp, each output into a copy of a cell's reference diode (us) | at most 10 | 0.13 / 0.00 | 0.15 / 0.00 | 0.11 / 0.00 |
| pb_bias: largest departure of an output's settled current from the operating point, either ramp (%) | within 2 | 0.0002 | 0.0001 | 0.0001 |
| pb_capbank1: largest departure from the line through codes 0 and 31, worse side (step) | at most 0.25 | 0.105 | 0.092 | 0.116 |
| pb_capbank1: C0 per side (pF) and step (fF), p side | | 12.53, 278.8 | 14.14, 314.2 | 11.04, 246.1 |
| pb_capbank2: largest departure from the line through codes 0 and 31, worse side (step) | at most 0.25 | 0.076 | 0.066 | 0.085 |
| pb_capbank2: C0 per side (pF) and step (fF), p side | | 4.399, 138.4 | 4.954, 156.1 | 3.884, 122.1 |

The two sides of each bank agree within 0.04% of C0 at every corner. The bias cell's settled
currents are read against an operating point printed to six digits, so 0.0002% is that
resolution.

| Drawn cell | Area (um2) | Extracted wiring capacitance, sum over nets (fF) | Magic antenna violations |
|---|---|---|---|
| pb_gm | 9324 | 848 | 0 |
| pb_bias | 5031 | 608 | 0 |
| pb_capbank1 | 57429 | 4761 | 0 |
| pb_capbank2 | 31134 | 2166 | 0 |

The model rows compare the Verilog-A filter, with every value characterised at the same corner on
the extracted cells, against the transistor filter at the same code, temperature and supply. HD3
misses its stretch goal at ss_cold. Each block's shortest bench, and the trim and reach benches for
the banks' rows, was also run at the crossings of the specification's ranges (slow and cold, fast
and hot at 1.71 V, and the passives against the transistors) on the extracted cells, from the tree
of commit 2ef4c61, before the fifth bias output and the tuner. doc/crossings.md holds those
figures. Every row
is met there but the HD3 stretch at ss_cold. The trim span reads 25.148% at its lowest, the step
2.182% at its highest, code 0 9.680 MHz at its lowest and code 31 10.292 MHz at its highest.

## Drawn cells

Every leaf cell of the filter is drawn by a short script in layout/ and extracted by Magic with its
wiring capacitance in every filter run. Each script takes its devices from Magic's own generators,
places them by hand and draws the wires itself, with no maze routing. Each drawn cell also has a
configuration of its own (gm.toml, bias.toml, bank.toml) with DRC in the kit's KLayout deck and
Magic's full rules, LVS against its subcircuit, and its own rows on the cell alone. `make antenna` runs
Magic's antenna check (antennacheck on the cell's flat extraction, with the kit's ratios from
Magic's technology file) on every drawn cell, and CI fails on any violation.

### pb_gm

layout/pb_gm.py draws one pb_gm with its pb_cmfb, flat, in one cell of 9324 um2. Every device comes
from Magic's own generators; the script places them by hand and draws the wires itself. Each row
has a channel of metal-2 tracks on each side: the nets of the signal path have fixed tracks, and
the remaining nets are packed into the free tracks of their channel by a left-edge rule, with
metal-3 verticals between channels. There is no maze routing. From the bottom,
the cell holds the local bias devices and the CMFB, the row of tails, sinks and reference diode, the
degeneration strips with the lead MIMs beside them, the two rows of the input pair with the NMOS
cascodes at their ends, the PMOS cascodes, and the row of folding sources under the vdd rail. Every
half mirrors the other about the vertical axis.

| Devices | As drawn |
|---|---|
| Input pair xm1p, xm1n | Common centroid, ABBA over BAAB in two rows of two-finger units, one dummy device at each row end |
| Tails, sinks and reference diode | One row of fingers, interdigitated, the diode on the axis, dummies at both ends. The tails and the sinks balance exactly |
| Folding sources | One row: the fixed sources interdigitated in the middle, the steered sources in two mirrored groups at the row ends, dummies at both ends. The fixed sources' centroids sit 0.1 of a drain pitch either side of the axis |
| Degeneration | Two equal 5.73 um strips with smid joined on the axis, a dummy strip outside each |
| Lead MIMs | Mirrored about the axis, both bottom plates on smid |
| CMFB pairs | Each pair drawn as one a1 a2 a2 a1 device; the two pairs mirror each other but are not interleaved |

The PMOS and NMOS cascodes and the small bias devices have no dummies. In the extraction of the
CI run above, the wiring of fn carries 59.7 fF against 56.7 fF on fp, because one folding track runs
nearer the vdd rail; outp and outn carry 21.3 and 21.2 fF, and s1p and s1n 47.5 and 47.8 fF.

![pb_gm layout](doc/pb_gm_layout.png)

### pb_bias

layout/pb_bias.py draws pb_bias flat in one cell. The gm devices sit on the axis in one row of
two-finger units, a dummy, four units of xmn2, the two units of xmn1, four units of xmn2 and a
dummy, so both centroids lie on the axis. The resistor is four vertical 5.73 um strips of l = 13.4
um beside that row (a dummy, xr1, xr2, a dummy), at the degeneration's width and orientation, with
rmid joining the bottom heads as smid does in pb_gm. The PMOS mirror is one row of 40 fingers of w =
6 um and l = 2 um under the vdd rail, with a dummy at each end. Its drains run from the axis outward
with xmp3 on the axis, so every unit's centroid lies on the axis. The 6 um finger is set by xmp3,
which at 12 um would get a lone finger that cannot share a drain strip. The fifth output (ibt, for
the tuning loop's master cell) has one drain on each side between xmp1's outer drain and ib2's, with
the same neighbours as ib4, so it matches the filter's outputs as they match each other. The PMOS
cascodes sit in the row below the mirror, ibt's on the axis between xmpc1 and xmpc2, and the
start-up and cascode bias devices at the right-hand end of the NMOS and PMOS rows. The start-up
pull-up is four pfet_01v8 of w = 0.42 um and l = 5 um in series (0.55 uA at tt), because one device
of w = 0.42 um and l = 20 um falls in a bin whose model is invalid at ss (a negative Pclm, which
BSIM4's parameter check rejects but the sign-off's ngspice set-up does not look at). The script
rounds the cell's width up to an even number of grid steps, so the rail contacts, centred on the
cell, stay on the grid. Every dummy has all its terminals on vss or vdd, so LVS drops it and the
subcircuit lists none.

signoff/bias.toml holds two rows on the cell alone, each with every output into a copy of a cell's
reference diode, after a 100 ns and after a 100 us supply ramp. bias_startup wants every output
current within 5% of the five outputs' mean and of its final value, and the supply current within 2%
of its final value, within 10 us of the end of the ramp. bias_settled wants each output's final
current within 2% of its current at the operating point, which the bench also runs, so a cell that
settles to a wrong current fails too. The bench (biasstart) runs with Gear integration, because
under the trapezoidal rule the sensed currents ring from step to step. The start-up fault, planted
in the schematic and the drawing together, reads as never settled there at every corner and ramp. A
cell with that fault also has a zero-current state at DC, so the operating point starts from ngate
at 0.6 V and finds the on state, while the ramp still starts from 0 V.

![pb_bias layout](doc/pb_bias_layout.png)

### Trim banks

Each node has its own bank cell, pb_capbank1 for node 1 and pb_capbank2 for node 2, drawn by one
script, layout/pb_capbank.py. Every MIM of both banks is one 7.77 um unit
(sky130_fd_pr__cap_mim_m3_1), and every switched unit has its own nfet_01v8 switch of w = 2 um,
l = 0.15 um to vss. Node 2's bit k is 2^k units and node 1's is 2^(k+1) units, so C1 = 2 C2 holds
with one unit. The ADC's sampling capacitors are the ADC's own, and the benches draw them as 17
MIMs of 7.7 um per side (2 pF).

| Cell | Fixed units per side | Switched units per side | LSB |
|---|---|---|---|
| pb_capbank1 | 90 | 62 | 2 units |
| pb_capbank2 | 31 | 31 | 1 unit |

The p and n arrays sit side by side, mirrored about the axis, with one switch device per bit in a
row under each array. Within an array each bit's units are placed in common centroid, the fixed
units around them and one ring of dummy units outside, whose top plates are shorted to their bottom
plates on vss. The bottom plates (metal 3) face the switches and the top plates (metal 4) the node.
The metal-3 strips between units and the metal-2 sheet under the plates belong to the node, so the
coupling of each bottom plate to the node switches with its unit. That keeps the ratio of step to C0
the same over the cap corner: the extracted node-1 bank reads 2.2248, 2.2220 and 2.2285% at tt,
ss_cold and ff_hot (bank bench in the CI run under Results). Each bit's track runs in a 1.3 um slot
of that sheet, which keeps the coupling of the tracks from weighing on the small bits.

By estimate from the extracted wiring, about 9% of node 1's C0 and 7% of node 2's (with the ADC's
2 pF) is capacitance that is not MIM, over the 5% the plan set, and about 10% of each step is too.
Because both shares are alike the ratio stays flat, and the trim rows hold at every corner, so this
is kept.

The bank's own rows, in signoff/bank.toml, are its linearity on the extracted cell: each side's
capacitance at each of the 32 codes from its admittance at 10 MHz with the other side held, and the
largest departure from the straight line through codes 0 and 31 in units of one step (at most
0.25), on the worse side.

The unit sets where the trim range lies. A tuning loop trims at the die's own temperature, so the
range is centred on process and temperature together rather than on 27 C alone: code 31 at -40 C
on ff_hot's process and code 0 at 85 C on ss_cold's must both reach the 9.5 to 10.5 MHz window,
with room. With the 7.7 um unit the first read 10.53 MHz. The 7.77 um unit moves the whole range
down by about 2%, and the reach bench's rows (fc(0) at least 9.6 MHz and fc(31) at most 10.4 MHz
at -40, 27 and 85 C at every corner) hold it there. The generator draws MIMs on a 0.01 um grid,
and 7.79 um leaves only 0.57% of room at code 0 (9.655 MHz at 85 C on ss_cold's process).

The span row needs a per-code increment of at least 2.151% of C0 and the step row at most 2.2%, so
a linear bank can never give 25.5% of span with a step under 2.17%, and the counts centre the two
rows in that window instead. Near Q = 0.707 the -3 dB frequency follows C1 alone, so node 1's count
sets the span and the step and node 2's sets the peaking. One node-1 unit moves the increment by
about 1.1% and the span by about 0.19%, coarser than the window's room. The larger unit raised the
increment by about 0.14%, because the MIM grew while the cells' and the wiring's share of C0 did
not, so node 1's top-plate straps are 6.8 um wide over the fixed units, against 4.6 um in node 2.
There they couple to the vss sheet in the row gaps, which adds to C0 but hardly to the step and
takes that 0.14% back. Both rows then keep the margins they had with the 7.7 um unit.

![pb_capbank1 layout](doc/pb_capbank1_layout.png)

![pb_capbank2 layout](doc/pb_capbank2_layout.png)

## Behavioural model

models/ holds a Verilog-A model of the filter for system simulation, compiled by OpenVAF (`make
models` writes build/models/pb_gm_va.osdi and pb_capbank_va.osdi). It is continuous-time and uses
no event functions.

Each transconductor (pb_gm_va) pushes a differential current I_p tanh(u (1 + c_3 u^2 + c_5 u^4))
into its outputs, with u = G y / I_p, where y follows the input difference v through
(1 + s tau) / (1 + s / 2 pi f_p). I_p is the cell's current plateau, so the model clips where the
cell clips, and c_3 and c_5 shape the knee so the curve follows the cell's DC curve up to it. The pole
f_p is fixed at 1 GHz and tau is signed, so the model carries the cell's small lag or lead at
10 MHz without an unstable pole. Each output has a capacitance C_o to vss, the two outputs share a
conductance g_o / 2 (g_o per side for a differential signal, none for the common mode), and each
input has a capacitance C_i. The common mode is held by equal currents K (vcm - v_cm) into both
outputs, where v_cm is the mean of the sense pins, so K loads only the common mode. A trim bank
(pb_capbank_va) is C_0 + k C_u per side, with the switched part behind its switches' on
resistance (R_on per unit) and k read from the pins t0 to t4 against 0.9 V.

The model bench (`signoff sim signoff/lpf.toml model --corner CORNER`, and every corner in the
sign-off) takes every value at its corner from the transistor cells, with pb_gm extracted and
biased by pb_bias as in the filter:

| Value | Taken from |
|---|---|
| G, tau | Short-circuit transconductance at 10 MHz, outputs held at 0.9 V, tau from the lag against 1 kHz |
| C_i | Input admittance in the same run |
| g_o, C_o | Output admittance at 10 MHz, outputs driven purely differentially |
| K | Output admittance at 1 kHz, outputs driven purely in common mode |
| I_p, c_3, c_5 | DC sweep of the differential input: I_p is the plateau, and c_3 and c_5 come from a weighted least-squares fit of atanh(I / I_p) against odd powers of the input below 3/4 of the plateau |
| C_0, C_u, R_on | Each bank cell's admittance at 10 MHz at codes 0 and 31 |
| Supply current | The bias cell's, with all five outputs loaded, and four times one cell's, at the operating point |

The fit fails on a negative c_3 or c_5, which would fold the curve back, and on a curve more than
1% of the plateau away from the cell below 3/4 of the plateau. The bench prints the largest
departure over the whole sweep as model.curve_err_pct. The datasheet puts a transistor HD3 point
at 600 mVpp beside the model's curve at every corner. The bench then runs the transistor
filter and the model filter with the same source and ADC load at all 32 codes and prints the worst
cutoff error (model.fc_err_pct), the error at the code the trim search picks at 27 C and 1.8 V,
and the model's cutoff at every code. It fails on any negative element other than tau. Each
corner's values are in the datasheet and in models/corners/.

A deck uses the model like this (the values of one corner included from models/corners/):

```
.include models/corners/tt.spice
.include models/pb_lpf_model.spice
xlpf inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd 0 pb_lpf_model
+ g={g} tau={tau} fp={fp} plateau={plateau} cubic={cubic} quintic={quintic} go={go} co={co} ci={ci} k={k}
+ c0_n1={c0_n1} cu_n1={cu_n1} ron_n1={ron_n1} c0_n2={c0_n2} cu_n2={cu_n2} ron_n2={ron_n2} idd={idd}
.control
pre_osdi build/models/pb_gm_va.osdi build/models/pb_capbank_va.osdi
.endc
```

The subcircuit has the pins of pb_lpf and holds no ADC load, so the deck adds its own. Its ibt pin
is left open and gives no current, because idd already counts the fifth output. Run its
transients with `.option method=gear`: the bank's switch time constant (about 57 ps) is far below a
useful step, and under the trapezoidal rule a tone run at ss_cold did not finish.

## Tuning loop

The tuning loop (pb_tune) sets the filter's trim code on chip from a reference clock, so a receiver
at the typical corner needs no code search at test, and a run at the die's own temperature takes
out the cutoff's drift with temperature. Each filter has its own tuner, because the tuner's master
cell takes its reference current from the filter's own bias cell (pin ibt).

The analog part (pb_tune_analog) is a master integrator, a reference string and a comparator. The
master is one pb_gm on ibt, integrating into a pb_capbank2 set by the trial code, one fixed MIM unit
and the comparator's input gates on each side. That fixed part was chosen from the filter's own
cutoff fc(k) at each code, so that fc(k) C_m(k) stays flat over the 32 codes (the flatness bench
below reads it at every corner). A poly
string from vdd to vss, its midpoint held at vcm by a small two-stage amplifier (pb_tune_amp), gives
V_i (about 26 mV) between two taps one unit either side of the midpoint, and alpha V_i between two
more taps, with alpha = 8.476 set by unit counts. For each trial the switches (pb_tune_switch) zero
the capacitors, connect the master's inputs to the V_i taps for exactly T = 100 ns, cross the
master's inputs and outputs at T / 2 so its own offset cancels, and then hold the capacitors while
the comparator decides whether V_o is above alpha V_i. V_o = 2 G V_i T / C_m, so the loop sets
G / C_m, and with it the filter's G / C, from the clock and a ratio of resistor counts. The
comparator (pb_cmp) is a static preamplifier with two input pairs (vop against vrp and vrn against
von), a StrongARM latch fired about 6 ns after the strobe, and a latch that holds the decision.

The controller, pb_tune_ctrl, is described below. Its outputs reach the switches, the master's bank
and the filter's trim pins through the kit's standard-cell buffers.

### Using the tuner

| Pin | Direction | Description |
|---|---|---|
| clk | in | Reference clock, 20, 40 or 80 MHz with ref_sel 0, 1 or 2 |
| rst_n | in | Low through power-up. The filter's pins are 31 while low and the register holds 13 on release |
| start | in | A rising edge starts a run while auto is high |
| auto | in | High: the filter takes the loop's code. Low: it takes code_in and the loop is idle |
| ref_sel[1:0], code_in[4:0] | in | Reference divider and manual code |
| busy, done | out | done is high from the end of a run until the next start |
| vcm, vdd, vss | in, supply | As the filter's |

At power-up, hold rst_n low from the start of the supply ramp until at least 0.5 us after its end,
with the reference clock running. The filter's trim pins are then all high, which is the filter's
own power-up rule, and the bias cell, vcm and the string have settled. When rst_n is released with
auto high, a run starts by itself and done rises 5 (N + 3) cycles later (0.69 us at 80 MHz), when
the filter's pins take the new code. The clock can stop once done is high. To follow a change of
temperature, give start a rising edge; the filter keeps its old code until the new run ends. With
auto low the filter takes code_in and the loop does nothing.

The tuner's analog part has no power-down and stays biased after done. Its supply current is not
in the filter's power figure, and with it a filter draws more than the 6 mW of the specification's
power row at tt.

The code register, the SAR and every phase output are reset by rst_n, and the master's capacitors
are shorted while the loop is idle. The comparator's hold latch has no reset yet, so its output is
undefined from power-up until the first strobe; the controller reads it only after a strobe
(signoff/pending).

The loop benches run the 80 MHz reference (ref_sel = 2). The controller's own bench covers all
three references in RTL.

### Results

The figures below come from `signoff run signoff/tune.toml` on commit da660b9 (2026-12-21). The
tuner's analog cells are schematics; pb_gm, pb_bias and both banks are extracted. The run ended
SIGNOFF OPEN on two project rows, cmp_offset and master_headroom, which stand in signoff/pending.
Every loop, comparator, stability, logic and flow figure is the same to its printed digits as in
the CI run of commit f46a97d, before the benches' CPU cuts; the whole-circuit masks moved by at
most 0.0013 dB. The datasheet's tuning loop section comes from the same run, with the error budget
line by line against the plan's and a plot of V_o against the threshold through a run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Cutoff at the loop's code, loop at -40 / 27 / 85 C (MHz) | 9.5 to 10.5 | 9.79 / 9.91 / 9.85 | 9.85 / 9.68 / 9.68 | 10.33 / 10.10 / 10.12 |
| Code the loop left, at -40 / 27 / 85 C | | 15 / 13 / 12 | 1 / 1 / 0 | 31 / 31 / 29 |
| Cutoff at the loop's code, 30 mismatch samples at tt (MHz) | 9.5 to 10.5 | 9.56 to 10.33, mean 9.91, sigma 0.17 | | |
| Whole circuit from power-up, tone mask (dB) | at most 1.5 | 0.55 (code 13) | 0.80 (code 1) | 0.11 (code 29) |
| fc(k) / V_o(k) over the 32 codes, largest departure from its mean (%) | at most 1.5 (project row) | 0.28 | 0.99 | 1.13 |
| Master's smallest saturation margin over the trials of a run (mV) | at least 50 (project row) | 64.1 | 67.3 | 41.6, missed |
| Phase margin, string amplifier / master's common mode (deg) | at least 45 | 66.0 / 79.7 | 73.0 / 102.0 | 61.8 / 74.9 |
| Comparator offset, 3 sigma of 30 samples at tt (mV) | within 2.2 (project row) | 2.28, missed | | |
| Comparator delay at 1 mV, strobe to decision (ns) | at most 9 (project row) | 6.05 | 7.13 | 5.24 |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Flow: violations, setup and hold slack (ns), cell area (um2) | 0, at least 0 | 0, 5.10, 0.080, 2320 | | |
| Run length at 80 MHz (ns) | | 687.5 | 687.5 | 687.5 |

At ss_cold and ff_hot the loop sits at or near the ends of the array, as the filter's own trim does.
At tt the codes lie inside it and move the way the filter needs (higher in the cold), so a loop
error in either direction shows there. The mismatch samples' mean sits 0.9% under 10 MHz. The
mismatch samples ran at tt only. At ss_cold, with mismatch, the loop was seen to leave the cutoff
under 9.5 MHz, so a receiver that must hold the cutoff window at every corner keeps the code search
at test. The threshold was set on the nominal loop at tt, which stopped on code 13 (9.91 MHz), one
of the two codes equally near the target.

The flatness bench (benches/loop/flatness.py) reads the filter's cutoff at all 32 codes by AC, each
code's sweep a passband reference and a narrow window around -3 dB placed from the code before, and
runs the master alone through one trial at every code. A trial ends at V_o(k) = 2 G V_i T / C_m(k),
so fc(k) / V_o(k) follows fc(k) C_m(k) with everything the loop meets: the chop moves charge off the
master's own outputs, and their conductance acts over T. A small-signal C_m leaves those out: in a
development run at tt, an AC reading of C_m between the master's outputs came out about 0.7 pF
below what the trials imply, and its product with fc(k) was 3.1% from flat, where fc(k) / V_o(k)
is within 0.28%. The error budget gives 0.5% each way to C_m against the
filter and 1% to the master's departures over the corners, and V_o(k) carries both, so the row
holds their sum. The tilt rises with the code at ss_cold and falls at ff_hot (1.8% end to end at
each), so no fixed count flattens both. Both decks start their operating points from a .nodeset of
the circuit's own first solution, which takes each one from several hundred iterations of gmin
stepping to a few. The cutoffs read that way differ from the model bench's transistor cutoffs by up
to 1.3e-4 at tt, through the DC level of the open units' floating bottom plates, which is why the
filter's own benches keep gmin stepping.

The master's headroom bench (benches/tunehead.sp) copies the master's devices as replicas, as the
filter's headroom bench does, and runs the controller's search with an ideal comparator: each
trial from the zeroed state to the end of integration, the replicas read at its last point, the
bit kept while V_o ends above alpha V_i. A run always tries code 16 first and goes below it only
while V_o stays under the threshold, so the figure covers the largest V_o that a run meets. At
ff_hot the master's common-mode feedback tail (xmta) keeps 41.6 mV at the end of every trial near
the threshold, where V_o is about 230 mV and the lower output sits 115 mV under vcm. The loop's
cutoff still lands at 10.10 to 10.33 MHz there, but the row is open.

The loop bench and the headroom bench also ran at the crossings of the specification's ranges
(`make crossings`, doc/crossings_tuner.md, revision be5f8db). The loop's cutoff stays inside the
window at all four, 9.50 to 10.29 MHz, though at ff, 1.89 V and 85 C with high passives it lands at
9.502 MHz, just inside the window's lower edge. The master's headroom misses at ff, 1.71 V and 85 C with low
passives, where the output cascode xm4n leaves saturation at the end of the first trial (-14.4 mV),
and at ss, 1.71 V and -40 C with low passives (40.0 mV, the common-mode feedback tail). That is
design review R24's case, and it stands in signoff/pending.

In the loop's mismatch samples the tightest decision ended within 0.04 mV of the threshold (sample
11, its fourth trial, read at the strobe in the run of da660b9). The logic's phase edges follow the
analog clock's crossings, which ngspice places at the first time point after them, so a change in
the step history moves the margins: starting the clock only a few cycles before rst_n's release
moved those at tt by up to 0.1 mV. A sample that close could land one code away after an unrelated
change.

Both planted faults are caught: logic_polarity (the decision kept on the wrong polarity) fails
logic_bench, and chopper_straight (the chopper's crossed output switches wired straight, so V_i
cancels over a trial) drives every decision to 0 and fails loop_tt.

The loop bench (benches/loop/run.py) is a command that runs two decks. The first ramps the supply in
100 ns, holds rst_n low for 0.5 us more, runs the loop with the controller in Icarus through
d_cosim and stops the clock at done. It carries the filter's bias cell with copies of the cells'
reference diodes, not the filter's cells, because the whole filter made it 6 minutes a run. The
second deck holds the same bias cell and tuner as the loop left them, adds the filter's cells on the
bias cell with the loop's code on their pins, and takes the cutoff by AC. Icarus cannot be started a
second time in one ngspice session, which is why the cutoff is a second deck rather than a second
analysis. Both decks list the bias cell and the tuner first, so a mismatch sample draws the same
values in both, and the bench fails if the master's reference level (ibt) differs between them by
more than 0.1 mV. The whole-circuit bench (run.py auto) keeps the filter in the transient, and once
done is high sends the function bench's three tones through it. The time step is left to the
truncation error while rst_n is low and held to 0.5 ns from its release. The whole-circuit bench
also frees it from done to 1.8 us and stops the clock's source at done, because its edges would
keep cutting the step through the tones.

## Tuning loop logic

The tuning loop's controller, pb_tune_ctrl (rtl/pb_tune_ctrl.sv), runs from the reference clock and
finds the trim code with a 5-bit successive-approximation search, MSB first. Each trial sets one bit
of the master's bank on top of the bits already kept, zeroes the master, integrates for N reference
cycles (T = 100 ns at every reference) and strobes the comparator. A decision of 1 means that the
master's voltage passed the threshold, so G / C is too high and the bit is kept. The search ends on
the largest code whose decision is still 1, and only then does the filter's code register load it,
so the filter never passes signal through a trial code.

| Port | Direction | Description |
|---|---|---|
| clk | in | Reference clock, 20, 40 or 80 MHz |
| rst_n | in | Asynchronous reset, active low, released through two flops |
| start | in | A rising edge starts a run, ignored while busy; asynchronous, synchronised by two flops |
| auto | in | High: code is the loop's register. Low (manual mode): code is code_in and the loop is idle |
| ref_sel[1:0] | in | N = 2, 4 or 8 for 0, 1 or 2 (3 gives 8), read when a run starts |
| code_in[4:0] | in | Manual code |
| decision | in | The comparator's held decision, 1 when the master is above the threshold |
| code[4:0] | out | To the filter's t0 to t4: 31 while rst_n is low, then the register (13 after reset) or code_in |
| trial[4:0] | out | To the master's bank: the SAR with the bit under test set during a run, 31 otherwise |
| busy | out | High during a run |
| done | out | High from the end of a run until the next start, low after reset until the first run ends |
| zero | out | Master's capacitors shorted and its inputs at the string's midpoint; high while idle |
| integrate, chop, strobe | out | Phases of a trial, low while idle |

Every output but code comes straight from a flop. One trial takes N + 3 cycles, so a run takes
5 (N + 3) cycles (25, 35 or 55, which is 1.25, 0.875 and 0.69 us at 20, 40 and 80 MHz):

| Cycles | zero | integrate | chop | strobe |
|---|---|---|---|---|
| 2 | 1 | 0 | 0 | 0 |
| N / 2 | 0 | 1 | 0 | 0 |
| N / 2 | 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 1 |

Strobe rises on the edge on which integrate falls, so the comparator samples after exactly N
cycles, and the decision is read on the edge that ends the strobe cycle. Chop stays high through the
strobe cycle, so the master's output switches do not move while the comparator decides.

A run starts by itself once rst_n is released with auto high, so the loop tunes at power-up without a
start pulse. If auto is low at release, that first run waits until auto goes high. While rst_n is low,
code and trial are both 31 and every bank switch is on (see Power-up). Taking auto low during a run
abandons it and the register keeps its old value.

### Checks

The logic bench (`make logic`, benches/logic/run.py) compiles two testbenches in Icarus
(`iverilog -g2012`) and prints `failures = N` and `x_outputs = N`. It exits non-zero, with no figure
printed, on a compile error, a missing tool or a log without its figure line.

rtl/tb/pb_tune_tb.sv wraps the controller in a model of the master and its comparator. The model
integrates only while integrate is high, adds the signal on every such cycle and the master's offset
with the sign of the chop, and decides trial <= target when the strobe rises, for one clock period.
A trial decides correctly only after at least 2 zero cycles, N integration cycles with the chop in
the second half, and a strobe right after them; any other sequence is a counted failure and gives
the opposite decision. The bench searches every target from -1 to 32 at every ref_sel (codes 0 and
31 at the ends), and checks the power-up run, a reset in mid-run (code 31 while low, 13 after), a
start while busy, manual mode with an abandoned run, and that code never moves during a run. A bench
that does not reach its end reports a non-zero count. rtl/tb/pb_tune_reset_tb.sv drives every input
to a known value and checks every output bit for x or z in reset, after release, in a run cut by a
second reset and in manual mode.

### Flow

`make flow` (flow/run.sh) runs the kit's stock OpenROAD-flow-scripts for sky130hd from flow/config.mk
and flow/pb_tune_ctrl.sdc, with everything written under build/flow (the GDS is
build/flow/results/sky130hd/pb_tune_ctrl/base/6_final.gds). The SDC sets the 80 MHz clock
(12.5 ns), a 5% derate (early 0.95, late 1.05) and 20% of the period for the timed inputs and
outputs, and leaves start and rst_n untimed because each has its own synchroniser. The flow repairs
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together. After it, OpenSTA
reads 6_final.odb with its SPEF and one corner at a time, and flow/report.py prints the worst setup
and hold slack of the two, the violations (routing DRC, antenna, and maximum slew, capacitance and
fanout) and the cell area, taps included. The figures are from the flow bench of the tuning loop's
sign-off run named under Tuning loop, Results, with the first cut's `make flow` in brackets.

| Figure | Value |
|---|---|
| Violations | 0 |
| Worst setup slack (ns) | 5.10 at the slow corner (5.04 before, auto to code) |
| Worst hold slack (ns) | 0.080 at the fast corner (0.097 before chop was held through the strobe cycle) |
| Cell area (um2) | 2320 (2326 before, 37 flops) |
| Run time of `make flow` | 5.5 minutes |

### Co-simulation in ngspice

rtl/pb_tune_cosim.sv wraps the controller in one input and one output vector for ngspice's d_cosim,
because the Icarus interface reorders separate ports. `make cosim` builds build/cosim/pb_tune_cosim
with `iverilog -g2012`, and `make cosim-check` runs benches/logic/cosim_check.sp, which brings the
controller out of reset at 40 MHz with a decision pattern that leaves code 21 and prints the code in
reset (31), before the run ends (13) and after it. A vector maps onto the instance's node list most
significant bit first:

| Vector | Bits, most significant first |
|---|---|
| in[11:0] | clk, rst_n, start, auto, ref_sel[1], ref_sel[0], code_in[4] to code_in[0], decision |
| out[15:0] | code[4] to code[0], trial[4] to trial[0], zero, integrate, chop, strobe, busy, done |

```
acosim [d_clk d_rst_n d_start d_auto d_rs1 d_rs0 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0 d_zero d_integrate d_chop d_strobe d_busy d_done]
+ tune_ctrl
.model tune_ctrl d_cosim simulation = "/usr/local/lib/ngspice/ivlng.so"
+ sim_args = ["build/cosim/pb_tune_cosim"]
```

## Setup and use

The project needs ngspice 45 with its Icarus interface (ivlng), OpenVAF, Icarus Verilog 13, the
sky130A kit under `$PDK_ROOT`, the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and
KLayout with its Python module (the flow's `$PYTHON_EXE` has it), Python 3 with numpy, matplotlib and
pytest, and `signoff`, the project's sign-off tool, which runs the benches at every corner, checks
the layout (DRC, LVS, extraction) and judges the rows of the specification. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

```
make layout     # draws every cell from its script in layout/ into build/layout/
make antenna    # Magic's antenna check on every drawn cell; any violation fails
make            # the main benches (tune, function, hd3, noise, power) at tt, on the extracted cells
make test       # the measurement code's tests, then signoff run on every configuration in signoff/
make crossings  # each block's shortest bench, trim and reach, and the tuner's loop and headroom benches
                # at the crossings, written to doc/crossings.md and doc/crossings_tuner.md
make layout-png # doc/CELL_layout.png of every drawn cell from the built GDS
make replica    # the headroom benches' replica devices, after any change to the cells
make models     # the Verilog-A model, compiled by OpenVAF into build/models/
make datasheet RUN=build/signoff/lpf TUNE_RUN=build/signoff/tune RUN_NAME="..."   # doc/datasheet.md from the two sign-off runs
make logic      # the tuning loop's testbench and reset test in Icarus
make flow       # the tuning loop's logic through the OpenROAD flow, with its slack, violations and area
make cosim      # the logic for ngspice's d_cosim, in build/cosim/
make cosim-check  # a short ngspice deck that runs it through a power-up search
python3 benches/cputime.py build/signoff/lpf         # runs and single-threaded time of each bench
```

`bash .ci/run` installs the packages the project uses, builds the layout, runs the antenna check
and calls `make test`. A whole CI run on a clean clone of commit f46a97d, with an empty HOME and
CI=true, took 3264 s of wall time on 8 cores (2026-12-21): the filter's rows 1045 s and its faults
295 s, the tuner's rows 1536 s and its faults 151 s, and the drawn cells' three configurations,
pytest, the layout and the antenna check the rest. The benches' second round of cuts (see CPU time)
brought the two large configurations from 3027 s to 1846 s when run on their own.

## CPU time

Every bench runs its circuit single-threaded, and signoff runs the benches' corners and samples in
parallel. Most of the time went to transients longer than their figures need and to reloading the
circuit for each trial code, so the benches were cut as follows, each without touching the
circuit or a row's conditions:

- The trim search and the 32-code sweeps set the trim pins and the supply with alter on their
  sources instead of alterparam and reset, which reloaded the whole circuit for every code.
- The trim search reads fc(13), guesses the code from a cutoff that goes as 1 / (1 + 0.0218 k),
  and walks one code at a time until fc(k) is at or above 10 MHz and fc(k + 1) below it, which is
  the code the bisection found, in about three trials instead of six.
- The cutoff is read from a parabola through the three sweep points around the -3 dB crossing,
  so the trim bench needs 100 points a decade instead of 400. The straight line between two points
  read every cutoff low by up to 0.08% at the tune bench's 40 points a decade.
- Offset runs 2 us from power-up (5 us before) and start-up 32 us after the ramp (40 us), both with
  steps of up to 50 ns. HD3 runs 1 us of settling and a 1 us window at 1 ns steps (2 us and 2 us at
  0.25 ns), and the function bench 1.5 us and 1 us (3 us and 2 us). Power and headroom run 2.5 and
  2 us (5 us).

Each bench was run before and after at tt on one netlist, with pb_gm extracted and the bias cell
and banks still schematics (`signoff sim signoff/lpf.toml BENCH --corner tt`, HD3 also at
ss_cold and ff_hot):

| Bench | Figure | Before | After |
|---|---|---|---|
| tune | code, cutoff at 1.71 / 1.8 / 1.89 V (MHz), drift at -40 / 85 C (%) | 13, 9.9513 / 9.9733 / 9.9904, 1.9581 / -2.359 | the same with the bisection's read-out; 9.9747 at 1.8 V from the parabola |
| trim | span, largest step (%) | 25.163, 2.1729 | 25.163, 2.1735 (400 points a decade read with the parabola also give 2.1735) |
| function | mask (dB) | 0.44653 | 0.44653 |
| hd3 | HD3 at tt / ss_cold / ff_hot (dBc) | -50.093 / -45.189 / -53.853 | -50.094 / -45.190 / -53.854 |
| noise | output noise (uVrms) | 199.93 | 199.93 |
| offset | 3 sigma of 30 samples (mV), smallest branch (uA) | 14.992, 115.127 | 14.992, 115.127 |
| power | supply power (mW) | 4.8027 | 4.8027 |
| startup | settled after 100 ns / 100 us (us) | 0.24 / 0.04 | 0.24 / 0.04 |
| cmloop | worst phase margin (degrees) | 56.893 | 56.893 |
| headroom | smallest margin (mV) | 83.201 | 83.103 |

Function at 1 ns steps read 0.48 dB in place of 0.45 dB, so it stays at 0.5 ns. Only the
headroom figure moved by more than its last digit: the filter's nodes still drift by 0.1 mV
between 2 and 5 us.

A second round of cuts came with the tuning loop, again without touching a circuit or a row's
conditions:

- Every operating point of the filter fails ngspice's first Newton pass and is found by gmin
  stepping, which starts again from zero, so the AC benches, the trim search, the model bench's
  decks and cmloop set `noopiter` and go straight to it. The offset, function and HD3 transients use
  KLU. KLU or a larger gminfactor in the AC benches moved code 0 at tt and 85 C from 12.4375 to
  12.4388 MHz, so those stay on Sparse.
- cmpoffset finds the 2 mV step that holds the offset with a coarse staircase, then walks that
  step at 0.25 mV (3.8 us in place of 7.8 us). Start-up takes steps of up to 0.5 us (50 ns), and
  cmloop's sweep ends at 1 GHz (10 GHz), far above every loop's unity gain.
- The loop and whole-circuit benches leave the step to the truncation error while rst_n is low,
  the loop deck ends 20 ns after done (80 ns), the cutoff deck reads its levels from the AC
  analysis' own operating point, and the whole-circuit bench frees the step from done to 1.8 us and
  stops the clock's source at done.

Every figure of lpf.toml in the run of commit 3f4bc7f (177 values) is equal to the CI run of commit
f46a97d, and so is every figure of tune.toml in the run of commit da660b9 but the whole-circuit
masks, which moved by at most 0.0013 dB. Tried and not taken: starting each code's operating point
from a .nodeset of the trimmed filter cut a model run from about 338 to 149 s but moved the
transistor cutoffs by up to 1.8e-4 and with them model_fc's worst code, and starting the clock only
a few cycles before rst_n's release moved the loop's comparator margins by up to 0.1 mV.

Single-threaded time by `python3 benches/cputime.py`, each configuration run whole with 8 runs at
once on 8 cores. Before is the CI run of commit f46a97d, after the runs of 3f4bc7f (lpf.toml) and
da660b9 (tune.toml):

| Bench | Runs | Before (s) | After (s) | Longest run after (s) | Limit (minutes) |
|---|---|---|---|---|---|
| offset | 90 | 1683 | 1177 | 18 | 5 |
| trim | 3 | 1001 | 729 | 290 | 20 |
| model | 3 | 1073 | 658 | 246 | 30 |
| tune | 18 | 814 | 617 | 44 | 5 |
| function | 3 | 553 | 423 | 145 | 15 |
| hd3 | 3 | 423 | 231 | 81 | 10 |
| reach | 9 | 268 | 192 | 25 | 5 |
| cmloop | 3 | 185 | 170 | 73 | 6 |
| startup | 6 | 471 | 158 | 48 | 10 |
| noise, headroom, codeload, power, gmcell | 13 | 323 | 249 | 37 | 5 |
| lpf.toml rows | 151 | 6794 | 4604 | | |
| lpf.toml faults | 8 | 803 | 306 | 154 | |
| loop | 40 | 5353 | 3527 | 106 | 10 |
| auto | 3 | 2564 | 1342 | 448 | 45 |
| cmpoffset | 33 | 1501 | 681 | 25 | 5 |
| flatness (new) | 3 | | 591 | 204 | 15 |
| flow | 1 | 259 | 236 | 236 | 30 |
| tunehead (new) | 3 | | 126 | 46 | 5 |
| tunestab, logic | 4 | 37 | 26 | 10 | 5, 3 |
| tune.toml rows | 87 | 9713 | 6531 | | |
| tune.toml faults | 2 | 127 | 66 | 66 | |

cmloop's limit went from 5 to 6 minutes, because one run under a heavily loaded machine took 116 s.
The drawn cells' own configurations add about 70 s. Together that is about 11,600 s against about
17,500 s before, and the two configurations took 868 and 978 s of wall time (1340 and 1687 s in the
CI run of f46a97d). It is still about twice the 6000 s that the plan allows the whole sign-off, and
the two configurations' 1846 s of wall time alone is over CI's 20-minute aim. What is left is mostly the filter's
operating points (each code of the trim and model benches about 5 s of gmin stepping), the 40
loop runs of about 90 s, and the whole-circuit runs of about 450 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block: pb_gm, pb_cmfb, pb_bias, pb_capbank1, pb_capbank2, and the top level pb_lpf with pb_lpf_open; the tuner's pb_tune_string, pb_tune_amp, pb_tune_switch and pb_cmp, and pb_tune_analog with pb_tune_open above them |
| layout/ | One script per drawn cell (pb_gm.py, pb_bias.py, and pb_capbank.py for both banks) with Magic's device generators, the antenna check and the script that renders a cell |
| benches/ | Plain ngspice decks, one per bench, trim_search.inc (the trim search that the trimmed benches include), ibt_load.inc (a copy of a cell's reference diode, on ibt where no tuner is present and on the filter outputs in the tuner's benches), the filter's and the master's headroom benches with their generated replica devices, the crossing runs, the datasheet generator and the run-time tally |
| benches/post/ | The measurement code that turns each bench's data into its figures, the model's characterisation code, and the replica generator |
| benches/logic/ | The logic bench's command, and the deck that runs the logic through d_cosim |
| benches/loop/ | The loop and whole-circuit benches: the shared circuit, the logic's d_cosim instance, the loop, cutoff and whole-circuit decks, and the command that runs them; the flatness bench (the master alone for one trial, the filter at every code, and its command) |
| benches/model/ | The model bench: block decks of pb_gm and the two banks, the transistor and model filters at every code, and the script that runs them |
| models/ | The Verilog-A transconductor and trim bank, the model filter subcircuit, and each corner's values (models/corners/, generated) |
| rtl/ | The tuning loop's controller (pb_tune_ctrl) and its d_cosim wrapper |
| rtl/tb/ | The controller's self-checking testbench and its reset test |
| flow/ | The OpenROAD flow's configuration, SDC, run script, OpenSTA script and report reader |
| signoff/ | The sign-off configurations (lpf.toml for the filter, tune.toml for the tuning loop, gm.toml, bias.toml and bank.toml for the drawn cells), the locked limits (exact copies of lpf.limits.toml and tune.limits.toml) and the pending list |
| tests/ | Tests of the measurement code; tests/cases/ holds the inputs the project wrote for them, tests/faults/ the planted faults |
| doc/ | The datasheet, the design review table, the design failures met so far, the crossing runs of the filter and of the tuner, and the layout pictures |

The benches are the ones the limits file names (tune, trim, function, hd3, noise, offset, power,
cmloop, startup, and model, a command bench in benches/model/), gmcell and gmphase, which print the
phase of one cell's G at 10 MHz (biased by pb_bias, and by a poly resistor from vdd), headroom,
reach (the cutoff at codes 0 and 31), codeload (the common mode after the first code loads from
power-up), and the drawn cells' own benches, bank (each side's capacitance of each bank at every
code) and biasstart (pb_bias alone from a supply ramp). pb_lpf is pb_bias and one instance of
pb_lpf_open, which brings out each node's common-mode sense, each cell's reference input and each
cell's supply. The cmloop bench uses it to break both cells' common-mode sense of a node with one
injection, and the offset bench to read each cell's reference through a 0 V source and its
folding-branch current from its own supply current, so no bench probes a device inside an extracted
cell. The headroom bench drives a copy of every device at the node voltages of the running filter,
because the extracted cells' devices cannot be probed.

Five planted faults are [[fault]] entries that sign-off applies to a copy: the damping cell's
inputs crossed (must fail function_tt), the start-up device wired to the wrong node in pb_bias's
schematic and layout together (must fail startup at both ramps and every corner in lpf.toml, and
bias_startup in bias.toml), both degeneration halves drawn and netlisted at half
length (must fail model_trim, the model's cutoff at the trimmed code, which the model only sees
through its characterisation) and one pair of input fingers drawn onto the other folding node
(must fail LVS in gm.toml). tune.toml plants two: the controller keeps the trial bit on the wrong comparator polarity (must
fail logic_bench), and the chopper's crossed output switches are wired straight (must fail
loop_tt). The tuner's own benches are loop and auto (benches/loop/), tunestab (the phase margins of
the string amplifier and of the master's common-mode loop, each broken in its own copy at code 0),
cmpoffset (the comparator's offset from a coarse and a fine staircase of strobed decisions, its
delay and its kick), flatness (fc(k) / V_o(k) over the codes), tunehead (the master's saturation
margins over the trials of a run), logic and flow.
