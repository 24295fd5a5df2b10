Behavioural pb_lpf: 2 MHz tone through the filter with each cell lagging (negative tau), code 13

.include ../../models/pb_lpf_model.spice

.param g=350u tau=-500p fp=1e9 plateau=100u cubic=0.25 quintic=0.1 go=0 co=50f ci=20f k=600u
.param c0_n1=11.7356p cu_n1=300f ron_n1=190 c0_n2=5.7878p cu_n2=150f ron_n2=393 idd=3m
.param amplitude=20m

vdd vdd 0 1.8
vcm vcm 0 0.9
vhigh high 0 1.8
vlow low 0 0

* 40 mV differential tone, 500 Ohm per side
vsigp sigp 0 dc 0.9 sin(0.9 {amplitude} 2meg)
vsign sign 0 dc 0.9 sin(0.9 {-amplitude} 2meg)
rsigp sigp inp 500
rsign sign inn 500

xdut inp inn outp outn vcm high low high high low ibt vdd 0 pb_lpf_model
+ g={g} tau={tau} fp={fp} plateau={plateau} cubic={cubic} quintic={quintic} go={go} co={co} ci={ci} k={k}
+ c0_n1={c0_n1} cu_n1={cu_n1} ron_n1={ron_n1} c0_n2={c0_n2} cu_n2={cu_n2} ron_n2={ron_n2} idd={idd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi pb_gm_va.osdi pb_capbank_va.osdi

tran 1n 2u 0 1n
let vout = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn))/2
wrdata lpf_tran.dat vout vcommon
.endc

.end
