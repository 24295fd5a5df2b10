* pb_tune_string: P+ poly reference string of the tuner, taps for V_i and alpha V_i about its midpoint

.subckt pb_tune_string mid vip vin vap van vdd vss

* Every tap segment is one unit of the degeneration's 5.73 um poly (l = 9, 582 Ohm at tt), so
* alpha is a ratio of unit counts: 8 + 1/3 + 1/7 units over 1 unit, 8.476, set on the loop at tt.
* The groups of three and seven units in parallel give the fractions. The taps sit symmetric about
* the midpoint, so the ratio holds while the amplifier feeds the difference of the two halves'
* currents into mid.

* upper half, from the midpoint out
xru0 mid vip vss sky130_fd_pr__res_high_po_5p73 l=9
xru1 vip u1 vss sky130_fd_pr__res_high_po_5p73 l=9
xru2 u1 u2 vss sky130_fd_pr__res_high_po_5p73 l=9
xru3 u2 u3 vss sky130_fd_pr__res_high_po_5p73 l=9
xru4 u3 u4 vss sky130_fd_pr__res_high_po_5p73 l=9
xru5 u4 u5 vss sky130_fd_pr__res_high_po_5p73 l=9
xru6 u5 u6 vss sky130_fd_pr__res_high_po_5p73 l=9
xru7 u6 u7 vss sky130_fd_pr__res_high_po_5p73 l=9
xrua1 u7 u8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrua2 u7 u8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrua3 u7 u8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrub1 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xrub2 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xrub3 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xrub4 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xrub5 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xrub6 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
xrub7 u8 vap vss sky130_fd_pr__res_high_po_5p73 l=9
* threshold taps held by 10 pF each
* The comparator's preamplifier draws its gates' displacement current from these taps while V_o
* ramps, which left V_t moving by up to 6 mV at the decision on the bare 4 kOhm taps.
xcap vap vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=80
xcan van vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=80

* outer leg, 40 kOhm of 1.41 um poly, sets about 20 uA through the string with the lower leg
xruo vap vdd vss sky130_fd_pr__res_high_po_1p41 l=158

* lower half, mirror of the upper
xrl0 mid vin vss sky130_fd_pr__res_high_po_5p73 l=9
xrl1 vin l1 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl2 l1 l2 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl3 l2 l3 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl4 l3 l4 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl5 l4 l5 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl6 l5 l6 vss sky130_fd_pr__res_high_po_5p73 l=9
xrl7 l6 l7 vss sky130_fd_pr__res_high_po_5p73 l=9
xrla1 l7 l8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrla2 l7 l8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrla3 l7 l8 vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb1 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb2 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb3 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb4 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb5 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb6 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlb7 l8 van vss sky130_fd_pr__res_high_po_5p73 l=9
xrlo van vss vss sky130_fd_pr__res_high_po_1p41 l=158

.ends pb_tune_string
