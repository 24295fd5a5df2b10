Behavioural pb_gm loaded from a library that is not there

.model gm pb_gm_va g=350u

vcm vcm 0 0.9
vdd vdd 0 1.8
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
ndut inp inn outp outn outp outn vcm vdd 0 gm
voutp outp 0 0.9
voutn outn 0 0.9

.control
set num_threads=1
pre_osdi pb_gm_missing.osdi
ac lin 1 100k 100k
print (i(voutp) - i(voutn))/2
.endc

.end
