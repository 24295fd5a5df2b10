Behavioural pb_capbank: per-side admittance at codes 0, 1, 5 and 31

.param c0=1p cu=50f ron=1k

.model bank pb_capbank_va c0={c0} cu={cu} ron={ron}

* trim levels
vhigh high 0 1.8
vlow low 0 0

* p side driven with 1 V, n side with 0.5 V, so a path between the sides would show
ncode0 p0 n0 low low low low low 0 bank
vp0 p0 0 dc 0.9 ac 1
vn0 n0 0 dc 0.9 ac 0.5
ncode1 p1 n1 high low low low low 0 bank
vp1 p1 0 dc 0.9 ac 1
vn1 n1 0 dc 0.9 ac 0.5
ncode5 p5 n5 high low high low low 0 bank
vp5 p5 0 dc 0.9 ac 1
vn5 n5 0 dc 0.9 ac 0.5
ncode31 p31 n31 high high high high high 0 bank
vp31 p31 0 dc 0.9 ac 1
vn31 n31 0 dc 0.9 ac 0.5

.control
set num_threads=1
set numdgt=10
pre_osdi pb_capbank_va.osdi

op
let itrim = i(vhigh)
print itrim

* ron*cu is 50 ps, so at 1 MHz the banks read as pure capacitance
ac lin 1 1meg 1meg
let yp0 = -i(vp0)
let yn0 = -i(vn0)/0.5
let yp1 = -i(vp1)
let yn1 = -i(vn1)/0.5
let yp5 = -i(vp5)
let yn5 = -i(vn5)/0.5
let yp31 = -i(vp31)
let yn31 = -i(vn31)/0.5
print yp0 yn0 yp1 yn1 yp5 yn5 yp31 yn31

ac lin 1 100meg 100meg
let zp31 = -1/i(vp31)
let zn31 = -0.5/i(vn31)
print zp31 zn31
.endc

.end
