Ideal differential gm-C Butterworth biquad with a 5-bit trim, fc = f0/(1 + code*step) at 27 C and 1.8 V

.param code=12 f0=12.65meg step=0.02175 tempco=0 vddco=0
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2} bit4={floor(code/16)%2}
.param cint=1p
.param ghalf={3.14159265358979*f0*cint}

* supply and trim pins, named as in the benches
vdd vdd 0 {vdd}
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vt3 t3 0 {bit3*vdd}
vt4 t4 0 {bit4*vdd}

* gm scale: the code read from the pins against the supply, and the drifts
btrim trim 0 v=(1 + {vddco}*(v(vdd) - 1.8))*(1 + {tempco}*(temper - 27))/(1 + {step}*(v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4))/v(vdd))

* differential source, 500 Ohm per side
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsigp sigp inp 500
rsign sign inn 500

* first integrator
b1p 0 x1p i={ghalf}*v(trim)*(v(inp) - v(inn) - v(outp) + v(outn))
b1n x1n 0 i={ghalf}*v(trim)*(v(inp) - v(inn) - v(outp) + v(outn))
c1p x1p 0 {cint}
c1n x1n 0 {cint}

* second integrator, damped for Q = 1/sqrt(2)
b2p 0 outp i={ghalf}*v(trim)*(v(x1p) - v(x1n) - sqrt(2)*(v(outp) - v(outn)))
b2n outn 0 i={ghalf}*v(trim)*(v(x1p) - v(x1n) - sqrt(2)*(v(outp) - v(outn)))
c2p outp 0 {cint}
c2n outn 0 {cint}

* common-mode leak
rleak1p x1p 0 100meg
rleak1n x1n 0 100meg
rleak2p outp 0 100meg
rleak2n outn 0 100meg
