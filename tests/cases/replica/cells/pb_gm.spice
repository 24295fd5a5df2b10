* pb_gm of the replica generator case

.subckt pb_gm inp inn outp outn vcm ib vdd vss

* input pair
xm1p fn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.3 ps=50.3
xm1n fp inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.3 ps=50.3
xrd s1 vss vss sky130_fd_pr__res_high_po_5p73 l=13

* triode, but a blank line parts this comment from the device

* folding sources

xm3p fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20
+ ad=5.8 as=5.8 pd=45.8 ps=45.8
xm4p outp vbp fp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xm4n outn vbp fn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
cw fp vss 5f

xcm outp outn vcm vbp ib vdd vss pb_cmfb

.ends pb_gm
