// Controller of the tuning loop. Each run is a 5-bit successive-approximation search, MSB first, in
// which every trial zeroes the master for 2 cycles, integrates for N reference cycles with the chop
// at N / 2, and strobes the comparator for 1 cycle, keeping the trial bit when the decision is 1.
// The filter's code register loads the result only when a run ends, and while rst_n is low the code
// and the master's trial code are both 31, so every bank switch is on.

`timescale 1ns / 1ps

module pb_tune_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       auto,
    input  logic [1:0] ref_sel,
    input  logic [4:0] code_in,
    input  logic       decision,
    output logic [4:0] code,
    output logic [4:0] trial,
    output logic       busy,
    output logic       done,
    output logic       zero,
    output logic       integrate,
    output logic       chop,
    output logic       strobe
);

    localparam logic [4:0] CODE_RESET = 5'd13;
    localparam logic [4:0] CODE_ALL_ON = 5'd31;

    typedef enum logic [1:0] {
        IDLE,
        ZERO,
        INTEGRATE,
        STROBE
    } phase_t;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // start synchroniser and edge detect
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_sync <= 3'b000;
        else          start_sync <= {start_sync[1:0], start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // state
    phase_t     phase, phase_next;
    logic [2:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [2:0] last, last_next;
    logic [4:0] sar, sar_next;
    logic [4:0] code_reg, code_reg_next;
    logic       power_up, power_up_next;
    logic       done_next;
    logic       launch;

    assign launch = (phase == IDLE) && auto && (start_edge || power_up);

    always_comb begin
        phase_next     = phase;
        count_next     = count;
        bit_index_next = bit_index;
        last_next      = last;
        sar_next       = sar;
        code_reg_next  = code_reg;
        power_up_next  = power_up;
        done_next      = done;

        if (launch) begin
            phase_next     = ZERO;
            count_next     = 3'd0;
            bit_index_next = 3'd4;
            sar_next       = 5'd0;
            power_up_next  = 1'b0;
            done_next      = 1'b0;

            // last integration cycle, N - 1
            case (ref_sel)
                2'd0:    last_next = 3'd1;
                2'd1:    last_next = 3'd3;
                default: last_next = 3'd7;
            endcase
        end else if (phase != IDLE && !auto) begin
            // Manual mode abandons the run and the register keeps its value.
            phase_next = IDLE;
            sar_next   = 5'd0;
        end else begin
            case (phase)
                ZERO: begin
                    if (count == 3'd1) begin
                        phase_next = INTEGRATE;
                        count_next = 3'd0;
                    end else begin
                        count_next = count + 3'd1;
                    end
                end

                INTEGRATE: begin
                    if (count == last) begin
                        phase_next = STROBE;
                        count_next = 3'd0;
                    end else begin
                        count_next = count + 3'd1;
                    end
                end

                STROBE: begin
                    sar_next[bit_index] = decision;
                    if (bit_index == 3'd0) begin
                        phase_next    = IDLE;
                        code_reg_next = sar_next;
                        done_next     = 1'b1;
                    end else begin
                        phase_next     = ZERO;
                        bit_index_next = bit_index - 3'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= IDLE;
            count     <= 3'd0;
            bit_index <= 3'd4;
            last      <= 3'd7;
            sar       <= 5'd0;
            code_reg  <= CODE_RESET;
            power_up  <= 1'b1;
            done      <= 1'b0;
        end else begin
            phase     <= phase_next;
            count     <= count_next;
            bit_index <= bit_index_next;
            last      <= last_next;
            sar       <= sar_next;
            code_reg  <= code_reg_next;
            power_up  <= power_up_next;
            done      <= done_next;
        end
    end

    // registered outputs to the master
    logic [4:0] trial_next;

    always_comb begin
        trial_next = CODE_ALL_ON;
        if (phase_next != IDLE) trial_next = sar_next | (5'd1 << bit_index_next);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trial     <= CODE_ALL_ON;
            busy      <= 1'b0;
            zero      <= 1'b1;
            integrate <= 1'b0;
            chop      <= 1'b0;
            strobe    <= 1'b0;
        end else begin
            trial     <= trial_next;
            busy      <= phase_next != IDLE;
            zero      <= phase_next == IDLE || phase_next == ZERO;
            integrate <= phase_next == INTEGRATE;
            // Chop holds through the strobe cycle, so the master's output switches never move
            // while the comparator decides.
            chop      <= (phase_next == INTEGRATE && count_next > (last_next >> 1))
                         || phase_next == STROBE;
            strobe    <= phase_next == STROBE;
        end
    end

    // Reset forces every bank switch on, and manual mode passes code_in through without the clock.
    assign code = !reset_n ? CODE_ALL_ON : auto ? code_reg : code_in;

endmodule
