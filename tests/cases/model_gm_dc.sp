Behavioural pb_gm: differential output current against a DC differential input, outputs held

.param g=350u plateau=60u cubic=0.25 quintic=0.1

.model gm pb_gm_va g={g} plateau={plateau} cubic={cubic} quintic={quintic} go=20u k=600u

vcm vcm 0 0.9
vdd vdd 0 1.8

* vd = 2 v(vhalf), around 0.9 V
vic ic 0 0.9
vhalf inp ic 0
einn inn ic inp ic -1

ndut inp inn outp outn outp outn vcm vdd 0 gm
voutp outp 0 0.9
voutn outn 0 0.9

.control
set num_threads=1
set numdgt=10
pre_osdi pb_gm_va.osdi

dc vhalf -0.5 0.5 0.0005
let id = (i(voutp) - i(voutn))/2
let ilow = id[0]
let ihigh = id[2000]
let slope = (id[1001] - id[999])/2m
* at 0.1 and 0.15 V, below and in the knee
let imid = id[1100]
let iknee = id[1150]
let icommon = vecmax(abs(i(voutp) + i(voutn)))
let isupply = vecmax(abs(i(vdd)))
print ilow ihigh slope imid iknee icommon isupply
.endc

.end
