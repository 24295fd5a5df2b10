* pb_capbank1 and pb_capbank2 at codes 0 and 31

.param code=0
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}

* supply
vdd vdd 0 {vdd}

* trim pins
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vt3 t3 0 {bit3*vdd}
vt4 t4 0 {bit4*vdd}

* banks, p side driven at 0.9 V, n side held
xbank1 p1 n1 t0 t1 t2 t3 t4 0 pb_capbank1
xbank2 p2 n2 t0 t1 t2 t3 t4 0 pb_capbank2
vp1 p1 0 dc 0.9 ac 1
vn1 n1 0 dc 0.9
vp2 p2 0 dc 0.9 ac 1
vn2 n2 0 dc 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let supply = @vdd[dc]
foreach code 0 31
  foreach pin 0 1 2 3 4
    let level = (floor($code / 2^$pin) % 2) * supply
    alter vt{$pin} dc = $&level
  end
  save vp1#branch vp2#branch
  ac dec 20 1meg 100meg
  let y1 = -i(vp1)
  let y2 = -i(vp2)
  wrdata bank_{$code}.dat y1 y2
end
.endc

.end
