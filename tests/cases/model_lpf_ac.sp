Behavioural pb_lpf: response at trim codes 0 and 31 from a 500 Ohm per side source

.include ../../models/pb_lpf_model.spice

.param g=350u tau=100p fp=1e9 plateau=100u cubic=0.25 quintic=0.1 go=0 co=50f ci=20f k=600u
.param c0_n1=11.7356p cu_n1=300f ron_n1=190 c0_n2=5.7878p cu_n2=150f ron_n2=393 idd=3m

vdd vdd 0 1.8
vcm vcm 0 0.9
vhigh high 0 1.8
vlow low 0 0

* differential source, 500 Ohm per side
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsigp0 sigp in0p 500
rsign0 sign in0n 500
rsigp31 sigp in31p 500
rsign31 sign in31n 500

x0 in0p in0n out0p out0n vcm low low low low low ibt0 vdd 0 pb_lpf_model
+ g={g} tau={tau} fp={fp} plateau={plateau} cubic={cubic} quintic={quintic} go={go} co={co} ci={ci} k={k}
+ c0_n1={c0_n1} cu_n1={cu_n1} ron_n1={ron_n1} c0_n2={c0_n2} cu_n2={cu_n2} ron_n2={ron_n2} idd={idd}
x31 in31p in31n out31p out31n vcm high high high high high ibt31 vdd 0 pb_lpf_model
+ g={g} tau={tau} fp={fp} plateau={plateau} cubic={cubic} quintic={quintic} go={go} co={co} ci={ci} k={k}
+ c0_n1={c0_n1} cu_n1={cu_n1} ron_n1={ron_n1} c0_n2={c0_n2} cu_n2={cu_n2} ron_n2={ron_n2} idd={idd}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
pre_osdi pb_gm_va.osdi pb_capbank_va.osdi

op
let isupply = -i(vdd)
let out0 = v(out0p) - v(out0n)
let common0 = (v(out0p) + v(out0n))/2
let common31 = (v(out31p) + v(out31n))/2
print isupply out0 common0 common31

ac lin 1 100k 100k
let pass0 = mag(v(out0p) - v(out0n))
let pass31 = mag(v(out31p) - v(out31n))
print pass0 pass31

ac dec 400 1meg 30meg
let h0 = mag(v(out0p) - v(out0n))
let h31 = mag(v(out31p) - v(out31n))
wrdata lpf_ac.dat h0 h31
.endc

.end
