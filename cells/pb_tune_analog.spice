* pb_tune_analog: the tuner's master integrator, reference string and comparator

* The body, with the amplifier's feedback input and the master's common-mode sense brought out,
* so a testbench can break either loop.
.subckt pb_tune_open vcm ibt zero integrate chop strobe tr0 tr1 tr2 tr3 tr4 dec mid fb op on sp sn vdd vss

* reference string, midpoint held at vcm
xstring mid vip vin vap van vdd vss pb_tune_string
xamp vcm fb mid vdd vss pb_tune_amp

* master on the filter's bias cell
xsw mid vip vin gp gn op on cp cn zero integrate chop vdd vss pb_tune_switch
xgm gp gn op on sp sn vcm ibt vdd vss pb_gm

* master capacitance: a node-2 bank on the trial code and fixed units of the same MIM
* One fixed unit keeps fc(k) C_m(k) within 0.22% over the 32 codes at tt, with the comparator's
* input pairs (about 12 units' worth), the master and the switches counted.
xbank cp cn tr0 tr1 tr2 tr3 tr4 vss pb_capbank2
xcfp cp vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=1
xcfn cn vss sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77 m=1

* comparator, dec high while V_o is above alpha V_i
xcmp cp cn vap van strobe dec vdd vss pb_cmp

.ends pb_tune_open

* the tuner's analog part as used: both loops closed
.subckt pb_tune_analog vcm ibt zero integrate chop strobe tr0 tr1 tr2 tr3 tr4 dec vdd vss
xopen vcm ibt zero integrate chop strobe tr0 tr1 tr2 tr3 tr4 dec mid mid op on op on vdd vss pb_tune_open
.ends pb_tune_analog
