RC lowpass written with wrdata, the reference sample of the data file format
* ngspice -b rc_format.sp writes rc_ac.dat and rc_tran.dat (fc = 1.5915 MHz)

v1 a 0 dc 0 ac 1 sin(0 0.1 1meg)
v2 in a dc 0 sin(0 0.05 3meg)
r1 in out 1k
c1 out 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 10k 100meg
let h = v(out)/v(in)
wrdata rc_ac.dat h
tran 10n 4u 0 10n
let vin = v(in)
let vout = v(out)
wrdata rc_tran.dat vin vout
.endc
.end
