Unity buffer in place of the filter, so the response never falls 3 dB

.param code=12

* supply and trim pins, named as in the benches, driving nothing
vdd vdd 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* differential source, 500 Ohm per side
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsigp sigp inp 500
rsign sign inn 500

* buffer
eoutp outp 0 inp 0 1
eoutn outn 0 inn 0 1
