// pb_gm_va: behavioural pb_gm, linear gm with a signed zero, a far pole and a tanh curve to the
// cell's current plateau

`include "constants.vams"
`include "disciplines.vams"

module pb_gm_va(inp, inn, outp, outn, sp, sn, vcm, vdd, vss);
    inout inp, inn, outp, outn, sp, sn, vcm, vdd, vss;
    electrical inp, inn, outp, outn, sp, sn, vcm, vdd, vss;
    electrical z;

    (* type="instance" *) parameter real g = 350e-6 from (0:inf);
    (* type="instance" *) parameter real tau = 0.0;
    (* type="instance" *) parameter real fp = 1e9 from (0:inf);
    (* type="instance" *) parameter real plateau = 100e-6 from (0:inf);
    (* type="instance" *) parameter real cubic = 0.0 from [0:inf);
    (* type="instance" *) parameter real quintic = 0.0 from [0:inf);
    (* type="instance" *) parameter real go = 0.0 from [0:inf);
    (* type="instance" *) parameter real co = 0.0 from [0:inf);
    (* type="instance" *) parameter real ci = 0.0 from [0:inf);
    (* type="instance" *) parameter real k = 0.0 from [0:inf);

    real vd, y, u, id, vcmsense;

    analog begin
        vd = V(inp) - V(inn);

        // y = vd (1 + s tau) / (1 + s / (2 pi fp)), split as a vd + (1 - a) z with a = 2 pi fp tau
        // and z the far pole's lowpass of vd. No input is differentiated, because ddt(vd) rings
        // under the trapezoidal rule and stalled a transient.
        I(z) <+ V(z) + ddt(V(z)) / (2 * `M_PI * fp) - vd;
        y = 2 * `M_PI * fp * tau * vd + (1 - 2 * `M_PI * fp * tau) * V(z);

        // The current reaches the plateau exactly. cubic and quintic shape the knee, and both are
        // kept non-negative so the curve never folds back.
        u = g * y / plateau;
        id = plateau * tanh(u * (1 + u * u * (cubic + quintic * u * u)));
        vcmsense = (V(sp) + V(sn)) / 2;

        // output currents return through vss
        I(vss, outp) <+ id + k * (V(vcm) - vcmsense);
        I(vss, outn) <+ -id + k * (V(vcm) - vcmsense);
        I(outp, outn) <+ go / 2 * V(outp, outn);

        I(outp, vss) <+ co * ddt(V(outp, vss));
        I(outn, vss) <+ co * ddt(V(outn, vss));
        I(inp, vss) <+ ci * ddt(V(inp, vss));
        I(inn, vss) <+ ci * ddt(V(inn, vss));
    end
endmodule
