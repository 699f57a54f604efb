`timescale 1ns / 1ps

// Calibration sequencer of pontune. A request (the release of RST_N, or a rising edge of RECAL
// while idle) wakes the master integrator, the comparator and the reference ladder for three
// cycles, then runs six successive-approximation trials from the MSB. Each trial takes four
// cycles: two of reset and auto-zero while selector M settles, one that integrates Va for exactly
// one period, and a hold in which the comparator decides on the falling edge. The found code is
// loaded into the filter at the last decision, the calibration blocks go back to sleep, and
// TM = 1 forces the filter code from CODE_IN.
module pontune_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       tm,
    input  logic [5:0] code_in,
    input  logic       decision,
    output logic [5:0] code,
    output logic [5:0] master_code,
    output logic       busy,
    output logic       reset_phase,
    output logic       integrate,
    output logic       strobe
);

    localparam logic [5:0] MID_SCALE = 6'd32;
    localparam int WAKE_CYCLES = 3;
    localparam logic [1:0] INTEGRATE = 2'd2;
    localparam logic [1:0] HOLD = 2'd3;

    typedef enum logic [1:0] {
        IDLE,
        START,
        WAKE,
        TRIAL
    } state_t;

    // reset synchroniser, asserted at once and released on the second edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // RECAL synchroniser and rising-edge detect
    logic [2:0] recal_sync;
    logic       recal_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) recal_sync <= 3'b000;
        else recal_sync <= {recal_sync[1:0], recal};
    end

    assign recal_rise = recal_sync[1] & ~recal_sync[2];

    // sequencer
    state_t     state, state_next;
    logic [1:0] count, count_next;
    logic [2:0] bit_index, bit_next;
    logic [5:0] result, result_next;
    logic [5:0] filter_code, filter_next;

    always_comb begin
        state_next  = state;
        count_next  = count;
        bit_next    = bit_index;
        result_next = result;
        filter_next = filter_code;
        case (state)
            // A request during a calibration is dropped with its edge, not queued.
            IDLE, START: begin
                if (recal_rise || state == START) begin
                    state_next  = WAKE;
                    bit_next    = 3'd5;
                    result_next = 6'd0;
                end
            end
            WAKE: begin
                count_next = count + 2'd1;
                if (count == 2'(WAKE_CYCLES - 1)) begin
                    state_next = TRIAL;
                    count_next = 2'd0;
                end
            end
            TRIAL: begin
                count_next = count + 2'd1;
                if (count == HOLD) begin
                    count_next = 2'd0;
                    bit_next   = bit_index - 3'd1;
                    // Vo above Vb means G/C too high, so the trial bit is cleared.
                    if (!decision) result_next = result | (6'd1 << bit_index);
                    if (bit_index == 3'd0) begin
                        filter_next = result_next;
                        state_next  = IDLE;
                    end
                end
            end
            default: state_next = IDLE;
        endcase
        if (state_next != WAKE && state_next != TRIAL) count_next = 2'd0;
    end

    // Outputs to the analog switches are registered so that no decode glitch reaches them.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= START;
            count       <= 2'd0;
            bit_index   <= 3'd5;
            result      <= 6'd0;
            filter_code <= MID_SCALE;
            busy        <= 1'b0;
            reset_phase <= 1'b1;
            integrate   <= 1'b0;
            master_code <= 6'd0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            bit_index   <= bit_next;
            result      <= result_next;
            filter_code <= filter_next;
            busy        <= (state_next == WAKE) || (state_next == TRIAL);
            reset_phase <= (state_next != TRIAL) || (count_next < INTEGRATE);
            integrate   <= (state_next == TRIAL) && (count_next == INTEGRATE);
            // Selector M takes the first trial code during the wake cycles, to settle early.
            master_code <= (state_next == TRIAL || state_next == WAKE) ? (result_next | (6'd1 << bit_next)) : result_next;
        end
    end

    // comparator strobe on the falling edge inside the hold cycle
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) strobe <= 1'b0;
        else strobe <= (state == TRIAL) && (count == HOLD);
    end

    assign code = tm ? code_in : filter_code;

endmodule
