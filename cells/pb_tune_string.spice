* pb_tune_string: P+ poly reference string of the tuner, taps for V_i and alpha V_i about its midpoint

.subckt pb_tune_string mid vip vin vap van vdd vss

* Every tap segment is one unit of the degeneration's 5.73 um poly (l = 9, 582 Ohm at tt), so
* alpha is a ratio of unit counts: 7 + 1/2 + 1/5 units over 1 unit, 7.70. The groups of two
* and five units in parallel give the fractions. The taps sit symmetric about the midpoint, so the
* ratio holds while the amplifier feeds the difference of the two halves' currents into mid.

* upper half, from the midpoint out
xru0 mid vip vss sky130_fd_pr__res_high_po_5p73 l=9
xru1 vip u1 vss sky130_fd_pr__res_high_po_5p73 l=9
xru2 u1 u2 vss sky130_fd_pr__res_high_po_5p73 l=9
xru3 u2 u3 vss sky130_fd_pr__res_high_po_5p73 l=9
xru4 u3 u4 vss sky130_fd_pr__res_high_po_5p73 l=9
xru5 u4 u5 vss sky130_fd_pr__res_high_po_5p73 l=9
xru6 u5 u6 vss sky130_fd_pr__res_high_po_5p73 l=9
xru7 u6 u7 vss sky130_fd_pr__res_high_po_5p73 l=9
xruh1 u7 u8 vss sky130_fd_pr__res_high_po_5p73 l=9
xruh2 u7 u8 vss sky130_fd_pr__res_high_po_5p73 l=9
xruf1 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xruf2 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xruf3 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xruf4 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xruf5 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
* outer leg, 40 kOhm of 1.41 um poly, sets about 20 uA through the string with the lower leg
xrut vap vdd vss sky130_fd_pr__res_high_po_1p41 l=158

* lower half, mirror of the upper
xrl0 mid vin vss sky130_fd_pr__res_high_po_5p73 l=9
xrl1 vin l1 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl2 l1 l2 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl3 l2 l3 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl4 l3 l4 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl5 l4 l5 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl6 l5 l6 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl7 l6 l7 vss sky130_fd_pr__res_high_po_5p73 l=9
xrlh1 l7 l8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrlh2 l7 l8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrlf1 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlf2 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlf3 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlf4 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlf5 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb van vss vss sky130_fd_pr__res_high_po_1p41 l=158

.ends pb_tune_string
