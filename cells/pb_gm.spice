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
* 9.75 um puts the extracted cell's phase midway in its window at ss_cold and ff_hot.
* Both name their source node first, so the mirrored drawing has both bottom plates on smid.
xcdp s1p smid sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
xcdn s1n smid sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75

* PMOS folding sources: about 210 uA fixed (20 fingers of the vbp replica) plus 80 uA steered by
* the CMFB (8 x the ctl diode). 4.6 um fingers keep Vdsat near 0.3 V at ff_hot, so the source and
* cascode both stay saturated at 1.71 V.
* The steered part is short so the ctl pole stays well above the loop's unity gain.
xm3p fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=1 nf=20 ad=13.34 as=13.34 pd=97.8 ps=97.8
xm3n fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=1 nf=20 ad=13.34 as=13.34 pd=97.8 ps=97.8
xm3cp fp ctl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=8 ad=2.9 as=2.9 pd=22.3 ps=22.3
xm3cn fn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=8 ad=2.9 as=2.9 pd=22.3 ps=22.3

* PMOS cascodes: lvt and short to keep the folding node light, wide for 0.2 V Vdsat at ff_hot
xm4p outp vbpc fp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=11.6 pd=84.6 ps=84.6
xm4n outn vbpc fn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=11.6 pd=84.6 ps=84.6

* NMOS cascodes and sinks, 144 uA folding branch (16 fingers), so the branch keeps 65 uA at ss_cold
* when the two CMFB loops of a node trade current at 3 sigma
xm5p outp vbnc dp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm5n outn vbnc dn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnsp dp ib vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=16 ad=5.57 as=5.57 pd=43.0 ps=43.0
xmnsn dn ib vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=16 ad=5.57 as=5.57 pd=43.0 ps=43.0

* vbp, 9 uA through a replica of the output branch: sink below, folding source and cascode above,
* so the fixed sources keep their ratio to the sinks at every corner and the CMFB only trims a
* small rest. The replica sink has no cascode because one at vbnc cannot stay saturated under vbp
* at ff_hot; its Vds is vbp instead of the sinks' 0.25 V, which the 3.96 um replica finger absorbs.
xmbp1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
xmbp2 vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.96 l=1 ad=1.15 as=1.15 pd=8.5 ps=8.5
xmbp3 vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbpc, 4.5 uA into a weak lvt diode: its overdrive sets the folding sources' Vds, and its
* 1.6 um width keeps the PMOS cascodes saturated at 1.71 V and 85 C
xmbc1 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmbc2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78

* vbnc, 4.4 uA into a weak diode: 1.12 V leaves 0.26 V across the sinks
* Its source mirrors its own low-overdrive diode (xmbn4), fed from ib, so it stays saturated when
* hot, and no loop through vbp can hold a state with no current at power-up.
xmbn3 vbnq ib vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmbn4 vbnq vbnq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn1 vbnc vbnq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode feedback
xcm sp sn vcm ctl ib vbpc vdd vss pb_cmfb

.ends pb_gm
