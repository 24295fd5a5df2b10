// pb_capbank_va: behavioural pb_capbank, fixed capacitance and a 5-bit switched array per side

`include "constants.vams"
`include "disciplines.vams"

module pb_capbank_va(p, n, t0, t1, t2, t3, t4, vss);
    inout p, n, t0, t1, t2, t3, t4, vss;
    electrical p, n, t0, t1, t2, t3, t4, vss;
    electrical xp, xn;

    (* type="instance" *) parameter real c0 = 6e-12 from [0:inf);
    (* type="instance" *) parameter real cu = 50e-15 from [0:inf);
    (* type="instance" *) parameter real ron = 1e3 from [0:inf);
    (* type="instance" *) parameter real vth = 0.9;
    (* type="instance" *) parameter real vw = 0.02 from (0:inf);

    real code;

    analog begin
        // switch gates are referred to vss, like the NMOS switches of the cell
        code = 0.5 * (1 + tanh((V(t0, vss) - vth) / vw))
             + 1.0 * (1 + tanh((V(t1, vss) - vth) / vw))
             + 2.0 * (1 + tanh((V(t2, vss) - vth) / vw))
             + 4.0 * (1 + tanh((V(t3, vss) - vth) / vw))
             + 8.0 * (1 + tanh((V(t4, vss) - vth) / vw));

        // Every unit capacitor sees ron in series, so the switched array keeps the time constant
        // ron*cu at any code. Each side carries it on its own node in 1 S units, which stays
        // regular at code 0.
        I(xp) <+ V(xp) + ron * cu * ddt(V(xp)) - V(p, vss);
        I(xn) <+ V(xn) + ron * cu * ddt(V(xn)) - V(n, vss);

        I(p, vss) <+ c0 * ddt(V(p, vss)) + code * cu * ddt(V(xp));
        I(n, vss) <+ c0 * ddt(V(n, vss)) + code * cu * ddt(V(xn));
    end
endmodule
