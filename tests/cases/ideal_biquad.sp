Ideal differential gm-C Butterworth biquad with a 5-bit capacitor trim, fc = f0/(1 + code*step) at 27 C and 1.8 V

.param code=12 f0=12.65meg step=0.02175 tempco=0 vddco=0
.param cint=1p cstep={cint*(1 + code*step)}
.param ghalf={3.14159265358979*f0*cint*(1 + vddco*(vdd - 1.8))}

* differential source, 500 Ohm per side
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsigp sigp inp 500
rsign sign inn 500

* first integrator
b1p 0 x1p i={ghalf}*(1 + {tempco}*(temper - 27))*(v(inp) - v(inn) - v(outp) + v(outn))
b1n x1n 0 i={ghalf}*(1 + {tempco}*(temper - 27))*(v(inp) - v(inn) - v(outp) + v(outn))
c1p x1p 0 {cstep}
c1n x1n 0 {cstep}

* second integrator, damped for Q = 1/sqrt(2)
b2p 0 outp i={ghalf}*(1 + {tempco}*(temper - 27))*(v(x1p) - v(x1n) - sqrt(2)*(v(outp) - v(outn)))
b2n outn 0 i={ghalf}*(1 + {tempco}*(temper - 27))*(v(x1p) - v(x1n) - sqrt(2)*(v(outp) - v(outn)))
c2p outp 0 {cstep}
c2n outn 0 {cstep}

* common-mode leak
rleak1p x1p 0 100meg
rleak1n x1n 0 100meg
rleak2p outp 0 100meg
rleak2n outn 0 100meg
