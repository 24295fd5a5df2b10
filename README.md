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

Every figure below comes from one run of `signoff run signoff/lpf.toml` on the schematic
netlists (no block is drawn yet), with the kit's models at each corner: tt (1.8 V, 27 C),
ss_cold (1.71 V, -40 C, resistors and capacitors high) and ff_hot (1.89 V, 85 C, low). The
trim code is found by each bench at 27 C and 1.8 V and then held; it came out as 12 at tt, 0 at
ss_cold and 31 at ff_hot.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Function from power-up, largest departure from the Butterworth response at 1, 10 and 30 MHz (dB) | at most 1.5 | 0.31 | 0.80 | 0.51 |
| Cutoff after trim, 27 C, 1.71 / 1.8 / 1.89 V (MHz) | 9.5 to 10.5 | 9.96 / 10.03 / 10.08 | 9.70 / 9.78 / 9.85 | 9.98 / 10.06 / 10.11 |
| Cutoff drift from 27 C, at -40 / 85 C (%) | within 12 | 1.96 / -2.58 | 1.08 / -2.04 | 2.38 / -2.68 |
| Passband gain at 1 MHz (dB) | within 0.5 | -0.12 | -0.15 | -0.15 |
| Trim span (%) | at least 25 | 25.33 | 25.34 | 25.34 |
| Largest trim step (%) | at most 2.2 | 2.193 | 2.193 | 2.191 |
| HD3, 2 MHz at 300 mVpp differential output (dBc) | at most -40 (stretch -46) | -48.6 | -44.4 | -51.6 |
| Output offset, 3 sigma of 30 mismatch samples (mV) | within 30 | 13.0 | 13.4 | 12.6 |
| Output noise, 10 kHz to 100 MHz (uVrms) | at most 250 | 179 | 165 | 180 |
| Output common mode with the 2 MHz tone (V) | 0.87 to 0.93 | 0.890 | 0.876 | 0.898 |
| Supply power (mW) | at most 6 | 4.21 | | |
| Common-mode loop phase margin, worst node (degrees) | at least 45 | 76.2 | 77.9 | 75.2 |
| Start-up, settled after a 100 ns / 100 us ramp (us) | at most 10 | 0.26 / 0.04 | 0.38 / 0.07 | 0.20 / 0.03 |
| Passband peaking (dB) | stretch 0.3 | 0.002 | 0.004 | 0.0001 |
| Phase of one cell's G at 10 MHz, lag positive (degrees) | within 0.2 (project row) | 0.04 | -0.05 | 0.12 |
| Smallest folding-branch current in 30 mismatch samples (uA) | at least 65 (project row) | 96.7 | 67.2 | 135.5 |

The model row (the Verilog-A filter against the transistors) has no figure yet, because the
model is not built. HD3 misses its stretch goal at ss_cold. What is still open is listed in
signoff/pending, which CI prints.

## Setup and use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest,
and `signoff`, the project's sign-off tool, which runs the benches at every corner and judges the
rows of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

```
make        # the main benches (tune, function, hd3, noise, power) at tt, with their figures
make test   # the measurement code's tests, then signoff run on every configuration in signoff/
```

`bash .ci/run` installs the packages the project uses and calls `make test`. A whole CI run on a
clean clone, with an empty HOME, took 151 s and 177 s of wall time in two runs on 8 cores, of
which the sign-off run was 130 to 150 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block: pb_gm, pb_cmfb, pb_bias, pb_capbank, and the top level pb_lpf |
| benches/ | Plain ngspice decks, one per bench, and trim_search.inc, the trim search that the trimmed benches include |
| benches/post/ | The measurement code that turns each bench's data into its figures |
| signoff/ | The sign-off configuration, the locked limits (an exact copy) and the pending list |
| tests/ | Tests of the measurement code; tests/cases/ holds the inputs the project wrote for them |
| doc/ | The design review table and the design failures met so far |

The benches are the ones the limits file names (tune, trim, function, hd3, noise, offset, power,
cmloop, startup) and gmcell, which prints the phase of one cell's G at 10 MHz. The cmloop bench
wires the leaf cells itself, so it can break both cells' common-mode sense of a node with one
injection.
