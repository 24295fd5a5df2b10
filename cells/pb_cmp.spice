* pb_cmp: StrongARM comparator of the tuning loop, dec = 1 when v(vop) - v(von) > v(vrp) - v(vrn)

.subckt pb_cmp vop von vrp vrn strobe dec vdd vss

* tail, on while strobe is high; 4 / 0.5 limits the current, so the input pairs integrate
* for a while before the latch regenerates
xmt tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pairs on the same drains, the threshold pair crossed
* 96 um2 each, 0.34 mV sigma of vth0 from the kit's slope, four separate instances
xm1p dp vop tail vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm1n dn von tail vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm2p dp vrn tail vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm2n dn vrp tail vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* cross-coupled latch; lp falls when V_o > V_t
* 2 um2 each, their offset divided by the gain of the input pairs before regeneration
xm3p lp ln dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3n ln lp dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4p lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4n ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge to vdd while strobe is low, which also sets every node of the latch from power-up
* The common source (tail) is held by the input devices at about one threshold below the
* higher input.
xm5p dp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5n dn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6p lp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6n ln strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverting buffers, set and reset of the latch, both low while the StrongARM is precharged
* Their threshold sits below vdd / 2, so the common fall of lp and ln before regeneration does
* not raise both.
xm7p set lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8p set lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n rst ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8n rst ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR latch: q = nor(rst, qb), qb = nor(set, q), holding through strobe low
* Its power-up state is not defined (dec came up low in every bench run), so dec is read only
* after a strobe.
xm9a q rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9b q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10a qx rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10b q qb qx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11a qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11b qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12a qbx set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12b qb q qbx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
xm13n dec qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13p dec qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
