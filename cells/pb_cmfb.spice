* pb_cmfb: differential-difference pair common-mode feedback

.subckt pb_cmfb sp sn vcm ctl nb pc vdd vss

* sense pairs: sp and sn devices share x, the vcm devices share ctl
* 16/1 in two fingers for a small offset, so the current traded between the two cells of a node
* stays small, and a low Vgs that keeps the tails saturated at ff_hot
* A differential output swing cancels between the pairs.
xma1 x sp ta vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.9 ps=18.9
xma2 ctl vcm ta vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.9 ps=18.9
xmb1 x sn tb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.9 ps=18.9
xmb2 ctl vcm tb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.9 ps=18.9

* tails, 10 uA each, mirrored from the cell's reference diode
xmta ta nb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* diode loads keep the loop gain low (K of 0.6 mS at tt); ctl drives 8:1 mirrors in the folding sources
* A rising output common mode starves ctl, which cuts the folding current.
* Each diode has a cascode at the folding cascode's gate (pc), so it sits at the steered sources' Vsd.
* 2.5 um keeps each diode saturated under its cascode at ss_cold with the low-voltage crossing.
xmlx xs x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmlxc x pc xs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmly cs ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmlyc ctl pc cs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58


.ends pb_cmfb
