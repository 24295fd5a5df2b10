* pb_lpf: second-order Butterworth gm-C lowpass, 10 MHz

.subckt pb_lpf inp inn outp outn vcm t0 t1 t2 t3 t4 vdd vss

xbias ib1 ib2 ib3 ib4 vdd vss pb_bias

* input and feedback cells into node 1
xg1 inp inn n1p n1n n1p n1n vcm ib1 vdd vss pb_gm
xg2 outn outp n1p n1n n1p n1n vcm ib2 vdd vss pb_gm

* second integrator and damping into node 2
xg3 n1p n1n outp outn outp outn vcm ib3 vdd vss pb_gm
xg4 outn outp outp outn outp outn vcm ib4 vdd vss pb_gm

* trim banks, C1 = 2 C2 with the ADC's 2 pF per side counted in node 2
* The fixed parts were set from the filter's own fc(k): the step is 2.19% at every corner.
xc1 n1p n1n t0 t1 t2 t3 t4 vss pb_capbank cw=11.6 cl=11.6 nfix=44 wsw=4
xc2 outp outn t0 t1 t2 t3 t4 vss pb_capbank cw=8.2 cl=8.2 nfix=30 wsw=2

.ends pb_lpf
