// ============================================================================
// bringup.sv   bring-up sequencer with time-outs and cause codes
// ============================================================================

`timescale 1ps / 1ps

module bringup (
    input  logic        clk,
    input  logic        rstn,
    input  logic        enable,
    input  logic        line_idle,
    input  logic        adapt_enable,
    input  logic        track_enable,
    input  logic        bias_ok,
    input  logic [15:0] bias_timeout,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] adapt_timeout,
    input  logic [15:0] track_timeout,
    input  logic        cal_finished,
    input  logic        cal_busy,
    input  logic        cal_saturated,
    input  logic        locked,
    input  logic        settled,
    output logic [2:0]  state,
    output logic [3:0]  cause,
    output logic        cal_clear,
    output logic        cal_start,
    output logic        cal_stop,
    output logic        loops_clear,
    output logic        loops_run
);

    // ------------------------------------------------------------------------
    // States and causes
    // ------------------------------------------------------------------------

    localparam logic [2:0] RESET        = 3'd0;
    localparam logic [2:0] WAIT_BIAS    = 3'd1;
    localparam logic [2:0] CAL          = 3'd2;
    localparam logic [2:0] ADAPT        = 3'd3;
    localparam logic [2:0] TRACK        = 3'd4;
    localparam logic [2:0] FAILED       = 3'd5;

    localparam logic [3:0] NONE         = 4'd0;
    localparam logic [3:0] BIAS_LATE    = 4'd1;
    localparam logic [3:0] CAL_LATE     = 4'd2;
    localparam logic [3:0] LINE_BUSY    = 4'd3;
    localparam logic [3:0] SATURATED    = 4'd4;
    localparam logic [3:0] ADAPT_LATE   = 4'd5;
    localparam logic [3:0] LOCK_LOST    = 4'd6;

    // ------------------------------------------------------------------------
    // Time-out counters in units of 16 words
    // ------------------------------------------------------------------------

    logic [3:0]  prescale;
    logic        tick;
    logic [15:0] state_units;
    logic [3:0]  unlock_prescale;
    logic [15:0] unlock_units;
    logic [15:0] limit;
    logic        expired;
    logic        unlock_expired;
    logic        state_change;

    assign tick = (prescale == 4'd15);

    always_comb begin
        case (state)
            WAIT_BIAS: limit = bias_timeout;
            CAL:       limit = cal_timeout;
            ADAPT:     limit = adapt_timeout;
            default:   limit = '0;
        endcase
    end

    // A time-out of zero never expires
    assign expired        = (limit != '0) && (state_units >= limit);
    assign unlock_expired = (track_timeout != '0) && (unlock_units >= track_timeout);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [2:0] next_state;
    logic [3:0] next_cause;
    logic       calibrating;

    always_comb begin
        next_state = state;
        next_cause = cause;
        if (!enable) begin
            next_state = RESET;
        end else begin
            case (state)
                RESET: begin
                    next_state = WAIT_BIAS;
                    next_cause = NONE;
                end
                WAIT_BIAS: begin
                    if (bias_ok) begin
                        next_state = CAL;
                    end else if (expired) begin
                        next_state = FAILED;
                        next_cause = BIAS_LATE;
                    end
                end
                CAL: begin
                    if (cal_finished && cal_saturated) begin
                        next_state = FAILED;
                        next_cause = SATURATED;
                    end else if (cal_finished && !cal_busy) begin
                        next_state = ADAPT;
                    end else if (expired) begin
                        next_state = FAILED;
                        next_cause = cal_busy ? LINE_BUSY : CAL_LATE;
                    end
                end
                ADAPT: begin
                    if (locked && (settled || !adapt_enable)) begin
                        next_state = TRACK;
                    end else if (expired) begin
                        next_state = FAILED;
                        next_cause = ADAPT_LATE;
                    end
                end
                TRACK: begin
                    if (unlock_expired) begin
                        next_state = FAILED;
                        next_cause = LOCK_LOST;
                    end
                end
                default: begin
                    next_state = FAILED;
                end
            endcase
        end
    end

    assign state_change = (next_state != state);

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            state           <= RESET;
            cause           <= NONE;
            prescale        <= '0;
            state_units     <= '0;
            unlock_prescale <= '0;
            unlock_units    <= '0;
            calibrating     <= 1'b0;
            cal_start       <= 1'b0;
        end else begin
            state     <= next_state;
            cause     <= next_cause;
            prescale  <= state_change ? 4'd0 : prescale + 4'd1;
            cal_start <= 1'b0;

            // time in this state
            if (state_change) begin
                state_units <= '0;
            end else if (tick && (state_units != 16'hffff)) begin
                state_units <= state_units + 16'd1;
            end

            // time without lock in TRACK, counted from the loss of lock
            if ((state != TRACK) || locked) begin
                unlock_prescale <= '0;
                unlock_units    <= '0;
            end else begin
                unlock_prescale <= unlock_prescale + 4'd1;
                if ((unlock_prescale == 4'd15) && (unlock_units != 16'hffff)) begin
                    unlock_units <= unlock_units + 16'd1;
                end
            end

            // calibration runs, retried while the line is busy
            if (state != CAL || state_change) begin
                calibrating <= 1'b0;
            end else if (!calibrating) begin
                if (line_idle) begin
                    calibrating <= 1'b1;
                    cal_start   <= 1'b1;
                end
            end else if (cal_finished) begin
                calibrating <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Loop control
    // ------------------------------------------------------------------------

    // Registered from the next state, because each of these fans out to
    // most of the flops of the calibration or of the loops.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            cal_clear   <= 1'b1;
            cal_stop    <= 1'b1;
            loops_clear <= 1'b1;
            loops_run   <= 1'b0;
        end else begin
            cal_clear   <= (next_state == RESET);
            cal_stop    <= (next_state != CAL);
            loops_clear <= (next_state == RESET) || (next_state == WAIT_BIAS) || (next_state == CAL);
            loops_run   <= ((next_state == ADAPT) && adapt_enable) || ((next_state == TRACK) && track_enable);
        end
    end

endmodule
