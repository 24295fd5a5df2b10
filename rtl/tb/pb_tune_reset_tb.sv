`timescale 1ns / 1ps

// Reset test of pb_tune_ctrl: no output may be x or z in reset or after release

module pb_tune_reset_tb;

    localparam real PERIOD = 12.5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       auto = 1'b1;
    logic [1:0] ref_sel = 2'd2;
    logic [4:0] code_in = 5'd21;
    logic       decision = 1'b0;

    logic [4:0] code, trial;
    logic       busy, done, zero, integrate, chop, strobe;

    pb_tune_ctrl dut (
        .clk, .rst_n, .start, .auto, .ref_sel, .code_in, .decision,
        .code, .trial, .busy, .done, .zero, .integrate, .chop, .strobe
    );

    always #(PERIOD / 2) clk = ~clk;

    // A known, changing decision from a fixed-seed LFSR
    logic [7:0] lfsr = 8'hA5;

    always @(posedge clk) begin
        lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        decision <= lfsr[0];
    end

    logic [15:0] unknown = 16'd0;
    int checks = 0;

    task automatic check(input string when);
        logic [15:0] outputs;

        outputs = {code, trial, busy, done, zero, integrate, chop, strobe};
        checks++;
        for (int i = 0; i < 16; i++) begin
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown output bit %0d (%b) %s at %0.1f ns", i, outputs[i], when, $realtime);
            end
        end
    endtask

    task automatic check_cycles(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            check(when);
        end
    endtask

    initial begin
        // rst_n low from time 0, before any clock edge
        rst_n = 1'b0;
        #1 check("in reset before the first clock edge");
        check_cycles(4, "in reset");

        #(PERIOD * 0.3) rst_n = 1'b1;
        #0.5 check("at release");
        check_cycles(200, "after release");

        // reset in mid-run, then manual mode
        #(PERIOD * 0.3) start = 1'b1;
        check_cycles(3, "after start");
        start = 1'b0;
        wait (busy);
        check_cycles(9, "in a run");
        #(PERIOD * 0.2) rst_n = 1'b0;
        #0.5 check("at reset in mid-run");
        check_cycles(3, "in reset");
        #(PERIOD * 0.3) rst_n = 1'b1;
        check_cycles(30, "after release");
        auto = 1'b0;
        check_cycles(10, "in manual mode");
        start = 1'b1;
        check_cycles(10, "in manual mode with start high");

        $display("checks = %0d", checks);
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin : watchdog
        #(PERIOD * 2000);
        $display("bench did not reach its end");
        $display("x_outputs = 16");
        $finish;
    end

endmodule
