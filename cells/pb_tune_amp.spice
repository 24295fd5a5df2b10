* pb_tune_amp: two-stage unity-gain amplifier that holds the tuner's string midpoint at vcm

.subckt pb_tune_amp vcm fb out vdd vss

* bias, about 10 uA from a poly resistor, so the amplifier needs no output of the filter's bias cell
* 110 kOhm of 0.35 um poly, 1.1 V across it at 1.8 V; the current follows the supply by about 15%
xrb vdd nref vss sky130_fd_pr__res_high_po_0p35 l=110
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, 10 uA tail, lvt pair for headroom under a 0.9 V input
xmtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fb drives the diode side, so fb is the inverting input once the second stage inverts again
xm1 d1 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 x vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 x d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 20 uA, sinks or sources the few uA by which the string's halves differ
xm5 out x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 out nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation with a zero-nulling resistor near 1 / gm of xm5
xrz x xz vss sky130_fd_pr__res_high_po_0p35 l=5
xcc xz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends pb_tune_amp
