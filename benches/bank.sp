pleatbiquad trim banks alone: each side's capacitance at every code, from its admittance at 10 MHz

.csparam high={vdd}

* banks, both sides at 0.9 V, one side driven at a time
xbank1 p1 n1 t0 t1 t2 t3 t4 0 pb_capbank1
xbank2 p2 n2 t0 t1 t2 t3 t4 0 pb_capbank2
vp1 p1 0 dc 0.9 ac 1
vn1 n1 0 dc 0.9 ac 0
vp2 p2 0 dc 0.9 ac 1
vn2 n2 0 dc 0.9 ac 0

* trim pins, set per code below
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save vp1#branch vn1#branch vp2#branch vn2#branch
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vt0 dc = high*($code - 2*floor($code/2))
  alter vt1 dc = high*(floor($code/2) - 2*floor($code/4))
  alter vt2 dc = high*(floor($code/4) - 2*floor($code/8))
  alter vt3 dc = high*(floor($code/8) - 2*floor($code/16))
  alter vt4 dc = high*floor($code/16)

  * p side driven, n held
  alter vp1 acmag = 1
  alter vp2 acmag = 1
  alter vn1 acmag = 0
  alter vn2 acmag = 0
  ac dec 10 1meg 100meg
  let y1 = -i(vp1)
  let y2 = -i(vp2)
  wrdata bank_{$code}_p.dat y1 y2

  * n side driven, p held
  alter vp1 acmag = 0
  alter vp2 acmag = 0
  alter vn1 acmag = 1
  alter vn2 acmag = 1
  ac dec 10 1meg 100meg
  let y1 = -i(vn1)
  let y2 = -i(vn2)
  wrdata bank_{$code}_n.dat y1 y2
end
.endc

.end
