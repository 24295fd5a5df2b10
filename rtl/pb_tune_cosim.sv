`timescale 1ns / 1ps

// pb_tune_ctrl with one input and one output vector for ngspice's d_cosim, most significant bit first:
// in = {clk, rst_n, start, auto, ref_sel[1:0], code_in[4:0], decision}
// out = {code[4:0], trial[4:0], zero, integrate, chop, strobe, busy, done}

module pb_tune_cosim (
    input  logic [11:0] in,
    output logic [15:0] out
);

    pb_tune_ctrl ctrl (
        .clk       (in[11]),
        .rst_n     (in[10]),
        .start     (in[9]),
        .auto      (in[8]),
        .ref_sel   (in[7:6]),
        .code_in   (in[5:1]),
        .decision  (in[0]),
        .code      (out[15:11]),
        .trial     (out[10:6]),
        .zero      (out[5]),
        .integrate (out[4]),
        .chop      (out[3]),
        .strobe    (out[2]),
        .busy      (out[1]),
        .done      (out[0])
    );

endmodule
