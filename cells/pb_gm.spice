* pb_gm: split-tail source-degenerated folded-cascode transconductor, G about 350 uS

.subckt pb_gm inp inn outp outn sp sn vcm ib vdd vss

* reference diode, 19.5 uA from pb_bias; every NMOS source of the cell mirrors its 2.4 um finger
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4

* input pair: lvt for headroom at 0.9 V common mode, 6 um fingers at the bias cell's gm-device
* density, so gm1 follows 1/R (2.28 mS at 144 uA, gm/Id near 16)
* inp drives the outn branch, so the cell is non-inverting from inp to outp
xm1p fn inp s1p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.3 ps=50.3
xm1n fp inn s1n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.3 ps=50.3

* split tails, 16 fingers each; Vdsat 0.16 V under a 0.26 V source node at tt
* The source node is tightest at ff_hot (0.29 V against 0.21 V), so the mirrors run at low density.
xm2p s1p ib vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=16 ad=5.57 as=5.57 pd=43.0 ps=43.0
xm2n s1n ib vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=16 ad=5.57 as=5.57 pd=43.0 ps=43.0

* degeneration in two halves of 0.81 kOhm (N = gm1 R / 2 near 2), the kit's 5.73 um poly as in the bias cell
xrdp s1p smid vss sky130_fd_pr__res_high_po_5p73 l=13
xrdn s1n smid vss sky130_fd_pr__res_high_po_5p73 l=13

* lead capacitors across each half cancel the folding pole's lag at 10 MHz (tau = 1.5 / wp)
* Both name their source node first, so the mirrored drawing has both bottom plates on smid.
xcdp s1p smid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn s1n smid sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PMOS folding sources: 177 uA fixed (20 fingers of the vbp replica) plus 70 uA steered by the
* CMFB (8 x the ctl diode)
* The steered part is short so the ctl pole stays near 10 times the loop's unity gain.
xm3p fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=5.8 as=5.8 pd=45.8 ps=45.8
xm3n fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=5.8 as=5.8 pd=45.8 ps=45.8
xm3cp fp ctl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.16 pd=10.3 ps=10.3
xm3cn fn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.16 pd=10.3 ps=10.3

* PMOS cascodes: lvt and short to keep the folding node light (pole near 1.2 GHz)
xm4p outp vbpc fp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xm4n outn vbpc fn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2

* NMOS cascodes and sinks, 108 uA folding branch (12 fingers); 1.5 times the ss_cold signal peak
xm5p outp vbnc dp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm5n outn vbnc dn vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmnsp dp ib vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=1 nf=12 ad=4.18 as=4.18 pd=32.3 ps=32.3
xmnsn dn ib vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=1 nf=12 ad=4.18 as=4.18 pd=32.3 ps=32.3

* vbp, 10 uA through a replica of the output branch: sink and cascode below, folding source and
* cascode above. Each device sits at the Vds of its twin, so the fixed sources keep their ratio
* to the sinks at every corner and the CMFB only trims a small rest.
xmbp1 vbpy ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
xmbp4 vbp vbnc vbpy vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmbp2 vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp3 vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbpc, 4.5 uA into a weak lvt diode: 0.71 V leaves 0.44 V across the folding sources
xmbc1 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmbc2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18

* vbnc, 4.4 uA into a weak diode: 1.12 V leaves 0.26 V across the sinks
* Its source mirrors vbpc, not vbp: vbp's branch runs through a cascode at vbnc, and a loop
* through both would have a stable state with no current at power-up.
xmbn1 vbnc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmbn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode feedback
xcm sp sn vcm ctl ib vbpc vdd vss pb_cmfb

.ends pb_gm
