Behavioural pb_gm: output conductance, common-mode hold and output capacitance with the inputs held

.param g=350u fp=1e9 plateau=100u cubic=0.25 quintic=0.1 go=20u co=50f ci=20f k=600u

.model gm pb_gm_va g={g} fp={fp} plateau={plateau} cubic={cubic} quintic={quintic} go={go} co={co} ci={ci} k={k}

vcm vcm 0 0.9
vdd vdd 0 1.8
vin in 0 0.9

* purely differential drive of the outputs, sense on the outputs
ndiff in in dp dn dp dn vcm vdd 0 gm
vdp dp 0 dc 0.9 ac 0.5
vdn dn 0 dc 0.9 ac 0.5 180

* purely common-mode drive
ncommon in in cp cn cp cn vcm vdd 0 gm
vcp cp 0 dc 0.9 ac 1
vcn cn 0 dc 0.9 ac 1

.control
set num_threads=1
set numdgt=10
pre_osdi pb_gm_va.osdi

ac lin 1 10meg 10meg
let ydp = -i(vdp)/0.5
let ydn = i(vdn)/0.5
let ycp = -i(vcp)
let ycn = -i(vcn)
print ydp ydn ycp ycn
.endc

.end
