* pb_cmp: static preamplifier and StrongARM latch of the tuning loop, dec = 1 when v(vop) - v(von) > v(vrp) - v(vrn)

.subckt pb_cmp vop von vrp vrn strobe dec vdd vss

* bias
* 20 uA from a poly resistor into a diode, so the tails follow vdd - Vgs over one resistance
xrb vdd nb vss sky130_fd_pr__res_high_po_0p35 l=56
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* preamplifier tails, 4 x the diode each
* Each pair has its own tail, because their common modes sit V_o apart (V_o / 2 above and below
* the inputs' common mode). Their ratio only weighs the small difference of the two common modes.
xmta sa nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=85.8 ps=85.8
xmtb sb nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=85.8 ps=85.8

* preamplifier input pairs
* Pair a compares vop with vrp and pair b vrn with von, so each pair sees only (V_o - V_t) / 2 and
* the difference of the two common modes, never V_o or V_t whole. The pairs can then run at high
* gm / Id, and a current mismatch refers to the input through n U_T instead of through the
* 0.4 V swing of a pair that had to stay linear over V_o.
* lvt so pair b keeps its tail saturated with its gates at 0.65 V (V_t = 400 mV at 0.85 V)
* 400 um2 each, 0.27 mV sigma of vth0 from the kit's slope, four separate instances. Their
* gates load the master's capacitors, so the area is the least that meets the offset.
* Wide and short for gm / Id near 20, so the gain reaches 7 within the loads' drop.
xmap an vop sa vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2.5 nf=8 ad=23.2 as=23.2 pd=165.9 ps=165.9
xman ap vrp sa vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2.5 nf=8 ad=23.2 as=23.2 pd=165.9 ps=165.9
xmbp an vrn sb vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2.5 nf=8 ad=23.2 as=23.2 pd=165.9 ps=165.9
xmbn ap von sb vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2.5 nf=8 ad=23.2 as=23.2 pd=165.9 ps=165.9

* loads, 9 kOhm each, about 0.7 V drop at 78 uA
* Poly rather than diodes, because a diode load's gain stays near gm_n / gm_p (about 2 here) and
* the resistors' mismatch refers to the input divided by the gain. 5.73 um for 0.12% sigma.
xrlp vdd ap vss sky130_fd_pr__res_high_po_5p73 l=160
xrln vdd an vss sky130_fd_pr__res_high_po_5p73 l=160

* strobe delay, four slow inverters
* The latch fires about 6 ns after strobe rises, two of the preamplifier's time constants after
* the inputs freeze. At 3 ns it still carried the end of the ramp and the last ns of a trial
* decided the bit.
xmd1n s1 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd1p s1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd4n clk s3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4p clk s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM tail, on while clk is high
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM input pair on the preamplifier; lp falls when V_o > V_t
* 16 um2 each, its offset divided by the preamplifier's gain
xm1p dp ap tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xm1n dn an tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* cross-coupled latch
xm3p lp ln dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3n ln lp dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4p lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4n ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge to vdd while clk is low
xm5p dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5n dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6p lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6n ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set and reset, both low while the latch is precharged
* Their threshold sits below vdd / 2, so the common fall of lp and ln before regeneration does
* not raise both.
xm7p set lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8p set lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n rst ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8n rst ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR latch, holding through strobe low
* Its power-up state is not defined, so dec is read only after a strobe.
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
