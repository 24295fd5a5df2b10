* pb_lpf_model: behavioural pb_lpf on the pb_gm_va and pb_capbank_va OSDI models

* A deck must load build/models/pb_gm_va.osdi and build/models/pb_capbank_va.osdi with pre_osdi
* in its control block. The defaults only let the subcircuit run on its own: their ideal biquad has
* its 10 MHz cutoff at code 13 with no load, and ron_n1, ron_n2 give the 57 and 59 ps unit time
* constants of pb_capbank. Each corner's values come from its characterisation. Node 2 holds no ADC
* load, so a testbench adds its own.
* ibt is left open and gives no current. idd already holds the bias cell's fifth output as it runs
* into the tuning loop's master cell, so a transistor master on ibt would find no reference.
.subckt pb_lpf_model inp inn outp outn vcm t0 t1 t2 t3 t4 ibt vdd vss
+ g=350u tau=0 fp=1e9 plateau=100u cubic=0 quintic=0 go=0 co=50f ci=20f k=600u
+ c0_n1=11.7356p cu_n1=300f ron_n1=190 c0_n2=5.7878p cu_n2=150f ron_n2=393 idd=3m

.model gm pb_gm_va
.model bank pb_capbank_va

* input and feedback cells into node 1
ng1 inp inn n1p n1n n1p n1n vcm vdd vss gm g={g} tau={tau} fp={fp} go={go} co={co} ci={ci} k={k}
+ plateau={plateau} cubic={cubic} quintic={quintic}
ng2 outn outp n1p n1n n1p n1n vcm vdd vss gm g={g} tau={tau} fp={fp} go={go} co={co} ci={ci} k={k}
+ plateau={plateau} cubic={cubic} quintic={quintic}

* second integrator and damping into node 2
ng3 n1p n1n outp outn outp outn vcm vdd vss gm g={g} tau={tau} fp={fp} go={go} co={co} ci={ci} k={k}
+ plateau={plateau} cubic={cubic} quintic={quintic}
ng4 outn outp outp outn outp outn vcm vdd vss gm g={g} tau={tau} fp={fp} go={go} co={co} ci={ci} k={k}
+ plateau={plateau} cubic={cubic} quintic={quintic}

* trim banks
nc1 n1p n1n t0 t1 t2 t3 t4 vss bank c0={c0_n1} cu={cu_n1} ron={ron_n1}
nc2 outp outn t0 t1 t2 t3 t4 vss bank c0={c0_n2} cu={cu_n2} ron={ron_n2}

* supply current of the four cells and the bias
iddq vdd vss {idd}

.ends pb_lpf_model
