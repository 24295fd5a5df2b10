`timescale 1ns / 1ps

// Self-checking testbench of pb_tune_ctrl around a model of the master and its comparator

module pb_tune_tb;

    localparam real PERIOD = 12.5;
    localparam int WATCHDOG_CYCLES = 40000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       auto = 1'b1;
    logic [1:0] ref_sel = 2'd1;
    logic [4:0] code_in = 5'd0;
    logic       decision = 1'b0;

    logic [4:0] code, trial;
    logic       busy, done, zero, integrate, chop, strobe;

    int failures = 0;
    int runs = 0;
    int target = 13;

    pb_tune_ctrl dut (
        .clk, .rst_n, .start, .auto, .ref_sel, .code_in, .decision,
        .code, .trial, .busy, .done, .zero, .integrate, .chop, .strobe
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic int cycles_of(input logic [1:0] select);
        case (select)
            2'd0:    return 2;
            2'd1:    return 4;
            default: return 8;
        endcase
    endfunction

    function automatic int clamp_code(input int value);
        if (value < 0) return 0;
        if (value > 31) return 31;
        return value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Master and comparator model. The signal integrates on every integrate cycle whatever the
    // chop, while the master's offset changes sign with the chop, so a correct trial ends with
    // signal = N and offset = 0 after at least 2 zero cycles. Any other sequence gives a counted
    // failure and the wrong decision.
    int         zero_run = 0;
    int         signal = 0;
    int         offset = 0;
    int         zeroed_for = 0;
    bit         sequence_bad = 1'b0;
    bit         last_was_integrate = 1'b0;
    logic [4:0] trial_zeroed = 5'd31;
    int         strobes = 0;

    always @(posedge clk) begin
        if (rst_n) begin
            if (zero && integrate) fail("zero and integrate both high");
            if (chop && !integrate && !strobe) fail("chop high outside integration and strobe");
            if (strobe && !chop) fail("chop low in the strobe cycle");
            if (strobe && (zero || integrate)) fail("strobe overlaps zero or integrate");

            if (zero) begin
                zero_run++;
                signal = 0;
                offset = 0;
                sequence_bad = 1'b0;
                trial_zeroed = trial;
            end else begin
                if (zero_run > 0) zeroed_for = zero_run;
                zero_run = 0;
            end

            if (integrate && !zero) begin
                if (signal == 0 && zeroed_for < 2) begin
                    fail($sformatf("integration after %0d zero cycles", zeroed_for));
                    sequence_bad = 1'b1;
                end
                if (chop != (signal >= cycles_of(ref_sel) / 2)) begin
                    fail($sformatf("chop %b in integration cycle %0d of %0d", chop, signal,
                                   cycles_of(ref_sel)));
                    sequence_bad = 1'b1;
                end
                if (trial != trial_zeroed) begin
                    fail("trial code changed after the zero phase");
                    sequence_bad = 1'b1;
                end
                signal++;
                offset += chop ? -1 : 1;
            end

            last_was_integrate = integrate;
        end
    end

    // The comparator samples as strobe rises and holds its decision for one clock period, then
    // shows the opposite, so a controller that samples a cycle early or late gets the wrong bit.
    always @(posedge strobe) begin
        bit correct;
        bit keep;

        strobes++;
        correct = !sequence_bad;
        if (!last_was_integrate) begin
            fail("strobe does not follow the last integration cycle");
            correct = 1'b0;
        end
        if (signal != cycles_of(ref_sel) || offset != 0) begin
            fail($sformatf("strobe after %0d integration cycles with offset %0d, N = %0d",
                           signal, offset, cycles_of(ref_sel)));
            correct = 1'b0;
        end
        if (trial != trial_zeroed) begin
            fail("trial code changed before the strobe");
            correct = 1'b0;
        end

        keep = $signed({1'b0, trial}) <= target;
        #1 decision = correct ? keep : !keep;
        #(PERIOD) decision = !decision;
    end

    // Idle outputs and the filter's code during a run
    logic [4:0] code_before;
    logic       busy_before = 1'b0;
    logic       steady_before = 1'b0;

    always @(negedge clk) begin
        if (rst_n && dut.reset_n && !busy) begin
            if (trial != 5'd31) fail($sformatf("trial %0d while idle", trial));
            if (!zero || integrate || chop || strobe) fail("phase outputs not idle while idle");
        end
        if (busy && done) fail("done high during a run");

        if (steady_before && rst_n && auto && (busy || busy_before) && !(busy_before && !busy)
            && code != code_before)
            fail($sformatf("code moved from %0d to %0d during a run", code_before, code));

        code_before = code;
        busy_before = busy;
        steady_before = rst_n && auto && dut.reset_n;
    end

    // Stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // start is asynchronous, so it moves away from the clock edges
    task automatic pulse_start();
        @(posedge clk);
        #(PERIOD * 0.3) start = 1'b1;
        cycles(3);
        #(PERIOD * 0.3) start = 1'b0;
    endtask

    task automatic wait_busy(input bit level, input int limit, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < limit; i++) begin
            @(negedge clk);
            if (busy == level) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    // run length and strobes, counted from busy rising
    int run_length = 0;
    int run_strobes = 0;
    bit run_seen = 1'b0;

    always @(negedge clk) begin
        if (busy && !run_seen) begin
            run_length = 0;
            run_strobes = strobes;
        end
        if (busy) run_length++;
        run_seen = busy;
    end

    // rest of a run after busy rose: its length, its strobes, done and the code it leaves
    task automatic finish_run(input int expected);
        for (int i = 0; i < 200 && busy; i++) @(negedge clk);
        runs++;

        if (busy) fail("run did not end");
        if (run_length != 5 * (cycles_of(ref_sel) + 3))
            fail($sformatf("run of %0d cycles, %0d expected", run_length,
                           5 * (cycles_of(ref_sel) + 3)));
        if (strobes - run_strobes != 5)
            fail($sformatf("%0d strobes in a run", strobes - run_strobes));
        if (!done) fail("done low after a run");
        if (code !== expected[4:0])
            fail($sformatf("target %0d, ref_sel %0d: code %0d, %0d expected", target, ref_sel,
                           code, expected));
    endtask

    task automatic run_search(input int new_target, input logic [1:0] select);
        bit seen;

        target = new_target;
        ref_sel = select;
        pulse_start();
        wait_busy(1'b1, 8, seen);
        if (!seen) begin
            fail("start did not begin a run");
            return;
        end
        if (done) fail("done still high after start");
        finish_run(clamp_code(new_target));
    endtask

    task automatic check_reset_outputs(input string when);
        if (code !== 5'd31) fail($sformatf("code %0d in reset %s", code, when));
        if (trial !== 5'd31) fail($sformatf("trial %0d in reset %s", trial, when));
        if (busy !== 1'b0 || done !== 1'b0 || zero !== 1'b1 || integrate !== 1'b0
            || chop !== 1'b0 || strobe !== 1'b0)
            fail($sformatf("status or phase outputs not at their reset values %s", when));
    endtask

    initial begin : watchdog
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $display("FAIL bench did not reach its end within %0d cycles", WATCHDOG_CYCLES);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin : stimulus
        bit seen;
        int old_code;

        // power-up run: no start, code 31 in reset and 13 until the run ends
        target = 20;
        ref_sel = 2'd1;
        #(PERIOD * 3.3);
        check_reset_outputs("at power-up");
        #(PERIOD * 2) rst_n = 1'b1;
        wait_busy(1'b1, 6, seen);
        if (!seen) fail("no run after reset");
        if (code !== 5'd13) fail($sformatf("code %0d after reset, 13 expected", code));
        if (seen) finish_run(20);
        $display("power-up run: code %0d", code);

        // every code and both ends, every ref_sel
        for (int select = 0; select < 4; select++)
            for (int value = -1; value <= 32; value++)
                run_search(value, select[1:0]);
        $display("searches: %0d runs", runs);

        // start while busy is ignored
        target = 9;
        ref_sel = 2'd2;
        pulse_start();
        wait_busy(1'b1, 8, seen);
        cycles(10);
        pulse_start();
        finish_run(9);
        wait_busy(1'b1, 30, seen);
        if (seen) fail("start during a run began another run");
        if (!done) fail("done fell without a start");
        $display("start while busy: code %0d", code);

        // manual mode: code follows code_in and start is ignored
        auto = 1'b0;
        for (int value = 0; value < 32; value += 5) begin
            #(PERIOD * 0.4) code_in = value[4:0];
            #1 if (code !== value[4:0]) fail($sformatf("manual code %0d for code_in %0d", code, value));
        end
        pulse_start();
        wait_busy(1'b1, 30, seen);
        if (seen) fail("start began a run in manual mode");
        #(PERIOD * 0.4) auto = 1'b1;
        #1 if (code !== 5'd9) fail($sformatf("code %0d on leaving manual mode, 9 expected", code));

        // manual mode abandons a run and the register keeps its value
        target = 27;
        ref_sel = 2'd0;
        pulse_start();
        wait_busy(1'b1, 8, seen);
        cycles(12);
        #(PERIOD * 0.4) auto = 1'b0;
        code_in = 5'd3;
        wait_busy(1'b0, 3, seen);
        if (!seen) fail("run not abandoned in manual mode");
        #1 if (code !== 5'd3) fail("code does not follow code_in after abandoning a run");
        cycles(5);
        #(PERIOD * 0.4) auto = 1'b1;
        #1 if (code !== 5'd9) fail($sformatf("code %0d after an abandoned run, 9 expected", code));
        run_search(27, 2'd0);
        $display("manual mode: code %0d after the next run", code);

        // reset in mid-run: code 31 at once, 13 after release, then the power-up run
        target = 4;
        ref_sel = 2'd1;
        pulse_start();
        wait_busy(1'b1, 8, seen);
        cycles(17);
        #(PERIOD * 0.35) rst_n = 1'b0;
        #0.5 check_reset_outputs("in mid-run");
        cycles(4);
        check_reset_outputs("held");
        #(PERIOD * 0.35) rst_n = 1'b1;
        #1 check_reset_outputs("just after release");
        wait_busy(1'b1, 6, seen);
        if (!seen) fail("no run after a reset in mid-run");
        if (code !== 5'd13) fail($sformatf("code %0d after a reset in mid-run, 13 expected", code));
        if (seen) finish_run(4);
        $display("reset in mid-run: code %0d after the power-up run", code);

        // reset in manual mode: code 31 while low, and the power-up run waits for auto
        target = 30;
        auto = 1'b0;
        code_in = 5'd6;
        #(PERIOD * 0.35) rst_n = 1'b0;
        #0.5 check_reset_outputs("in manual mode");
        cycles(3);
        #(PERIOD * 0.35) rst_n = 1'b1;
        wait_busy(1'b1, 10, seen);
        if (seen) fail("run in manual mode after reset");
        if (code !== 5'd6) fail($sformatf("manual code %0d after reset, 6 expected", code));
        #(PERIOD * 0.4) auto = 1'b1;
        #1 if (code !== 5'd13) fail($sformatf("code %0d after reset, 13 expected", code));
        wait_busy(1'b1, 6, seen);
        if (!seen) fail("no power-up run once auto rose");
        if (seen) finish_run(30);

        cycles(5);
        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
