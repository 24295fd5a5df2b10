* pb_gm biased by pb_bias as in the filter: G, phase, input, output and common-mode admittance, DC limit

.param ain=0 aod=0 aoc=0

* supplies, the bias cell's apart from the cell's
vdd vdd 0 {vdd}
vddg vddg 0 {vdd}

* bias cell, the other outputs into copies of the cells' reference diode, as in the filter
xbias ib1 ib2 ib3 ib4 ibt vdd 0 pb_bias
xref2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xref3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xref4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4
xref5 ibt ibt 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=0.7 as=0.7 pd=5.4 ps=5.4

* cell under test, sense ports on its own outputs
xgm inp inn outp outn outp outn vcm ib1 vddg 0 pb_gm
vcm vcm 0 0.9

* input drive: differential vx around 0.9 V, zero-volt sources read the input currents
vx x 0 dc 0 ac {ain}
vic ic 0 0.9
einp dinp ic x 0 0.5
einn dinn ic x 0 -0.5
viinp dinp inp 0
viinn dinn inn 0

* outputs held at 0.9 V, with a differential (aod) and a common-mode (aoc) drive on top
vocp ocp 0 dc 0.9 ac {aoc}
vocn ocn 0 dc 0.9 ac {aoc}
vodp outp ocp dc 0 ac {aod/2}
vodn outn ocn dc 0 ac {aod/2} 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply currents of the bias cell and of one cell, which the model filter draws as a constant
save vdd#branch vddg#branch
op
let ibias = -i(vdd)
let icell = -i(vddg)
echo "ibias $&ibias" > gm_op.txt
echo "icell $&icell" >> gm_op.txt

* transconductance and input admittance, outputs held
alterparam ain=1
reset
save viinp#branch viinn#branch vodp#branch vodn#branch
ac dec 20 1k 100meg
let g = (i(vodp) - i(vodn))/2
let yin = i(viinp) - i(viinn)
wrdata gm_g.dat g yin

* output admittance, purely differential drive
alterparam ain=0
alterparam aod=1
reset
save vodp#branch vodn#branch
ac dec 20 1k 100meg
let yout = -(i(vodp) - i(vodn))
wrdata gm_out.dat yout

* common-mode admittance
alterparam aod=0
alterparam aoc=1
reset
save vodp#branch vodn#branch
ac dec 20 1k 100meg
let ycm = -(i(vodp) + i(vodn))/2
wrdata gm_cm.dat ycm

* differential output current against a DC differential input
alterparam aoc=0
reset
save vodp#branch vodn#branch

* Every point of this sweep fails its first Newton pass and ends in gmin stepping, so noopiter
* skips the second Newton pass that would fail as well before the gmin steps.
option noopiter
dc vx -1 1 0.01
let id = (i(vodp) - i(vodn))/2
wrdata gm_dc.dat id
.endc

.end
