Behavioural pb_gm: transconductance, phase and input capacitance with the outputs held

.param g=350u fp=1e9 lead=400p lag=-250p plateau=100u cubic=0.25 quintic=0.1 go=20u co=50f ci=20f k=600u

* the common parameters on the card, g and tau on each instance
.model gm pb_gm_va fp={fp} plateau={plateau} cubic={cubic} quintic={quintic} go={go} co={co} ci={ci} k={k}

vcm vcm 0 0.9
vdd vdd 0 1.8

* cell with a lead, unit differential input, outputs held at 0.9 V
viap iap 0 dc 0.9 ac 0.5
vian ian 0 dc 0.9 ac 0.5 180
nlead iap ian oap oan oap oan vcm vdd 0 gm g={g} tau={lead}
voap oap 0 0.9
voan oan 0 0.9

* cell with a lag
vibp ibp 0 dc 0.9 ac 0.5
vibn ibn 0 dc 0.9 ac 0.5 180
nlag ibp ibn obp obn obp obn vcm vdd 0 gm g={g} tau={lag}
vobp obp 0 0.9
vobn obn 0 0.9

.control
set num_threads=1
set numdgt=10
pre_osdi pb_gm_va.osdi

op
let idd = i(vdd)
print idd

ac lin 1 100k 100k
let glead = (i(voap) - i(voan))/2
let glag = (i(vobp) - i(vobn))/2
print glead glag

ac lin 1 10meg 10meg
let hlead = (i(voap) - i(voan))/2
let hlag = (i(vobp) - i(vobn))/2
let iinp = i(viap)
let iinn = i(vian)
print hlead hlag iinp iinn
.endc

.end
