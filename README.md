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
  pb_bias: one 19.5 uA reference to each G cell        vcm (0.9 V): every cell's CMFB
```

Each cell (pb_gm) is a folded cascode with low-threshold NMOS inputs at 0.9 V common mode. Each
input device has its own tail source and the degeneration resistor joins the two sources, so the
resistor carries only signal current and costs no headroom. A differential-difference pair
(pb_cmfb) holds each cell's outputs at vcm through part of the PMOS folding sources, with a low
loop gain: K is 0.6 mS per cell at tt (one cell on the schematic, outputs held at 0.89 and
0.91 V). With equal cells the gain is G1/G2 = 0 dB, and C1 = 2 C2 gives
Q = 0.707 with w0 = 1.414 G / C2.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input, 0.9 V common mode |
| outp, outn | out | Differential output into the ADC's sampling capacitors, 0.9 V common mode |
| vcm | in | 0.9 V common-mode reference, gates only |
| t0 to t4 | in | Trim code, 1.8 V CMOS levels; a higher code adds capacitance and lowers the cutoff |
| vdd, vss | supply | 1.71 to 1.89 V |

## Results

Every filter figure below comes from the sign-off run of `signoff run signoff/lpf.toml` inside
one CI run of commit e52c7cd on a clean clone (2026-12-21), with the kit's models at each corner:
tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, resistors and capacitors high) and ff_hot (1.89 V,
85 C, low). That run ended SIGNOFF PASS. The four transconductors are the drawn pb_gm, extracted
by Magic with its wiring capacitance (no wire resistance). pb_bias and pb_capbank are still
schematics with estimated wire loads. The sign-off table words every row as "met on the
schematic", although each run's netlist holds the extracted pb_gm. The trim code is found by each
bench at 27 C and 1.8 V and then held; it came out as 13 at tt, 0 at ss_cold and 31 at ff_hot.
doc/datasheet.md is generated from the same run and gives the figures per corner with their
curves, the model's 32-code table and the model's records of HD3 against amplitude and frequency.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Function from power-up, largest departure from the Butterworth response at 1, 10 and 30 MHz (dB) | at most 1.5 | 0.42 | 0.36 | 0.29 |
| Cutoff after trim, 27 C, 1.71 / 1.8 / 1.89 V (MHz) | 9.5 to 10.5 | 9.95 / 9.97 / 9.99 | 9.90 / 9.92 / 9.94 | 10.18 / 10.21 / 10.23 |
| Cutoff drift from 27 C, at -40 / 85 C (%) | within 12 | 1.96 / -2.36 | 1.71 / -2.14 | 2.22 / -2.23 |
| Passband gain at 1 MHz (dB) | within 0.5 | -0.08 | -0.09 | -0.10 |
| Trim span (%) | at least 25 | 25.17 | 25.19 | 25.17 |
| Largest trim step (%) | at most 2.2 | 2.174 | 2.177 | 2.172 |
| HD3, 2 MHz at 300 mVpp differential output (dBc) | at most -40 (stretch -46) | -50.1 | -45.2 | -53.9 |
| Output offset, 3 sigma of 30 mismatch samples (mV) | within 30 | 15.0 | 15.5 | 14.5 |
| Output noise, 10 kHz to 100 MHz (uVrms) | at most 250 | 200 | 186 | 204 |
| Output common mode with the 2 MHz tone (V) | 0.87 to 0.93 | 0.900 | 0.898 | 0.901 |
| Node 1 common mode with the same tone (V) | printed only | 0.900 | 0.897 | 0.901 |
| Supply power (mW) | at most 6 | 4.80 | | |
| Common-mode loop phase margin, worst case (degrees) | at least 45 | 56.9 | 61.0 | 54.5 |
| Start-up, settled after a 100 ns / 100 us ramp (us) | at most 10 | 0.24 / 0.04 | 0.34 / 0.05 | 0.19 / 0.03 |
| Passband peaking (dB) | stretch 0.3 | 0.004 | 0.008 | 0.001 |
| Phase of one cell's G at 10 MHz, biased by pb_bias, lag positive (degrees) | within 0.2 (project row) | 0.02 | -0.10 | 0.12 |
| Smallest folding-branch current in 30 mismatch samples (uA) | at least 65 (project row) | 115.1 | 72.9 | 169.3 |
| Smallest Vds - Vdsat of the devices that must be saturated (mV) | at least 50 (project row) | 83.2 | 55.0 | 70.5 |
| Model cutoff against the transistors, worst of the 32 codes (%) | within 3 | +0.032 | +0.026 | +0.034 |
| Model cutoff against the transistors at the trimmed code (%) | printed only | +0.020 | +0.020 | +0.017 |
| Model cutoff at the trimmed code (MHz) | 9.5 to 10.5 at tt (project row) | 9.977 | | |

The worst common-mode case at every corner is node 2 at code 0 with the ADC's capacitors removed,
which a floating or switched-off sampling capacitor gives the loop. The headroom figure is set by
pb_bias's gm devices at ss_cold. Four devices of pb_bias are meant to run in triode (the cascode
bias's triode devices and the start-up sense switch), and the headroom bench lists them apart.

The drawn cell has its own sign-off, `signoff run signoff/gm.toml` in the same CI run, which ends
SIGNOFF PASS: no DRC error in the kit's KLayout deck or in Magic's full
rules, an LVS match against pb_gm with pb_cmfb under it, and the planted layout fault caught.

| Figure of the drawn pb_gm (extracted) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Phase of G at 10 MHz, reference from vdd through a kit poly resistor (degrees) | within 0.2 | 0.02 | -0.16 | 0.15 |
| Area (um2) | | 9324 | | |
| Extracted wiring capacitance, sum over nets (fF) | | 848 | | |

The model rows compare the Verilog-A filter, with every value characterised at the same corner on
the extracted pb_gm, against the transistor filter at the same code, temperature and supply. HD3
misses its stretch goal at ss_cold. signoff/pending, which CI prints, is empty.
Each block's shortest bench was also run at the crossings of the
specification's ranges (slow and cold, fast and hot at 1.71 V, and the passives against the
transistors); doc/crossings.md holds those figures.

## Drawn core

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
| Tails, sinks and reference diode | One row of fingers, interdigitated, the diode on the axis, dummies at both ends. The tails balance exactly; the sinks' centroid is 1/6 of a drain pitch off the axis |
| Folding sources | One row: the fixed sources interdigitated in the middle, the steered sources in two mirrored groups at the row ends, dummies at both ends |
| Degeneration | Two equal 5.73 um strips with smid joined on the axis, a dummy strip outside each |
| Lead MIMs | Mirrored about the axis, both bottom plates on smid |
| CMFB pairs | Each pair drawn as one a1 a2 a2 a1 device; the two pairs mirror each other but are not interleaved |

The PMOS and NMOS cascodes and the small bias devices have no dummies. In the extraction of the
same CI run, the wiring of fn carries 59.7 fF against 56.7 fF on fp, because one folding track runs
nearer the vdd rail; outp and outn carry 21.3 and 21.2 fF, and s1p and s1n 47.5 and 47.8 fF.

![pb_gm layout](doc/pb_gm_layout.png)

## Behavioural model

models/ holds a Verilog-A model of the filter for system simulation, compiled by OpenVAF (`make
models` writes build/models/pb_gm_va.osdi and pb_capbank_va.osdi). It is continuous-time and uses
no event functions.

Each transconductor (pb_gm_va) pushes a differential current I_max tanh(G y / I_max) into its
outputs, where y follows the input difference v through (1 + s tau) / (1 + s / 2 pi f_p). The pole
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
| I_max | DC sweep of the differential input, tanh fitted where the current is below 3/4 of its plateau |
| C_0, C_u, R_on | Each bank's admittance at 10 MHz at codes 0 and 31, with the sizes that pb_lpf_open places |
| Supply current | The bias cell's and four times one cell's, at the operating point |

I_max is fitted to the curvature of the cell's DC curve at the filter's signal levels, which sets
HD3. The cell itself clips harder, at its folding-branch current (the plateau, printed as
model.plateau_ua), so the model is not meant for overload. The bench then runs the transistor
filter and the model filter with the same source and ADC load at all 32 codes and prints the worst
cutoff error (model.fc_err_pct), the error at the code the trim search picks at 27 C and 1.8 V,
and the model's cutoff at every code. It fails on any negative element other than tau. Each
corner's values are in the datasheet and in models/corners/.

A deck uses the model like this (the values of one corner included from models/corners/):

```
.include models/corners/tt.spice
.include models/pb_lpf_model.spice
xlpf inp inn outp outn vcm t0 t1 t2 t3 t4 vdd 0 pb_lpf_model
+ g={g} tau={tau} fp={fp} imax={imax} go={go} co={co} ci={ci} k={k}
+ c0_n1={c0_n1} cu_n1={cu_n1} ron_n1={ron_n1} c0_n2={c0_n2} cu_n2={cu_n2} ron_n2={ron_n2} idd={idd}
.control
pre_osdi build/models/pb_gm_va.osdi build/models/pb_capbank_va.osdi
.endc
```

The subcircuit has the pins of pb_lpf and holds no ADC load, so the deck adds its own. Run its
transients with `.option method=gear`: the bank's switch time constant (about 57 ps) is far below a
useful step, and under the trapezoidal rule a tone run at ss_cold did not finish.

## Setup and use

The project needs ngspice 45, OpenVAF, the sky130A kit under `$PDK_ROOT`, Magic, Netgen and KLayout
with its Python module (the flow's `$PYTHON_EXE` has it), Python 3 with numpy, matplotlib and
pytest, and `signoff`, the project's sign-off tool, which runs the benches at every corner, checks
the layout (DRC, LVS, extraction) and judges the rows of the specification. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

```
make layout     # draws pb_gm from layout/pb_gm.py into build/layout/pb_gm.gds
make            # the main benches (tune, function, hd3, noise, power) at tt, on the extracted pb_gm
make test       # the measurement code's tests, then signoff run on every configuration in signoff/
make crossings  # each block's shortest bench at the crossings, written to doc/crossings.md
make layout-png # doc/pb_gm_layout.png from the built GDS
make replica    # the headroom bench's replica devices, after any change to the cells
make models     # the Verilog-A model, compiled by OpenVAF into build/models/
make datasheet RUN=build/signoff/lpf RUN_NAME="..."   # doc/datasheet.md from one sign-off run
```

`bash .ci/run` installs the packages the project uses, builds the layout and calls `make test`.
Two whole CI runs on clean clones, with an empty HOME and CI=true, took 1787 s (commit e52c7cd)
and 2214 s (commit ab9b89b, which only drops an unused import) of wall time on 8 cores. In the
second, the filter's rows took 1351 s and its three planted circuit faults 785 s, a time set by the
start-up fault, since the faults run in parallel. CI therefore runs at or over the 30 minutes it
aims at. The rows are bound by the cores. Their single-threaded runs add up to about 9900 s in the
second run (read from each run folder's file times): the 90 offset samples take 2400 s, start-up
1800 s, HD3 1200 s, tune 1200 s, trim 1000 s and the model bench 960 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block: pb_gm, pb_cmfb, pb_bias, pb_capbank, and the top level pb_lpf with pb_lpf_open |
| layout/ | The script that draws pb_gm with Magic's device generators, and the script that renders it |
| benches/ | Plain ngspice decks, one per bench, trim_search.inc (the trim search that the trimmed benches include), the headroom bench's generated replica devices, and the crossing runs |
| benches/post/ | The measurement code that turns each bench's data into its figures, the model's characterisation code, and the replica generator |
| benches/model/ | The model bench: block decks of pb_gm and pb_capbank, the transistor and model filters at every code, and the script that runs them |
| models/ | The Verilog-A transconductor and trim bank, the model filter subcircuit, and each corner's values (models/corners/, generated) |
| signoff/ | The sign-off configurations (lpf.toml for the filter, gm.toml for the drawn pb_gm), the locked limits (an exact copy) and the pending list |
| tests/ | Tests of the measurement code; tests/cases/ holds the inputs the project wrote for them, tests/faults/ the planted faults |
| doc/ | The design review table, the design failures met so far, the crossing runs and the layout picture |

The benches are the ones the limits file names (tune, trim, function, hd3, noise, offset, power,
cmloop, startup, and model, a command bench in benches/model/), gmcell and gmphase, which print the phase of one cell's G at 10 MHz (biased by
pb_bias, and by a poly resistor from vdd), and headroom. pb_lpf is one instance of pb_lpf_open,
which brings out each node's common-mode sense and each cell's supply. The cmloop bench uses it to
break both cells' common-mode sense of a node with one injection, and the offset bench to read
each cell's folding-branch current from its own supply current, so no bench probes a device
inside the extracted pb_gm. The headroom bench drives a copy of every device at the node voltages
of the running filter, because the extracted cell's devices cannot be probed.

Four planted faults are [[fault]] entries that sign-off applies to a copy: the damping cell's
inputs crossed (must fail function_tt), the start-up device wired to the wrong node (must fail
startup at both ramps and every corner), both degeneration halves drawn and netlisted at half
length (must fail model_trim, the model's cutoff at the trimmed code, which the model only sees
through its characterisation) and one pair of input fingers drawn onto the other folding node
(must fail LVS).
