// ============================================================================
// offset_cal.sv   summer offset and slicer trim calibration
// ============================================================================

`timescale 1ps / 1ps

module offset_cal (
    input  logic              clk,
    input  logic              rstn,
    input  logic              clear,
    input  logic              start,
    input  logic              stop,
    input  logic [15:0]       data,
    input  logic [15:0]       err,
    input  logic [3:0]        settle,
    output logic signed [6:0] trim_ea,
    output logic signed [6:0] trim_eb,
    output logic signed [6:0] trim_ee,
    output logic signed [6:0] trim_oa,
    output logic signed [6:0] trim_ob,
    output logic signed [6:0] trim_oe,
    output logic signed [5:0] os_e,
    output logic signed [5:0] os_o,
    output logic              fp,
    output logic              fm,
    output logic              finished,
    output logic              done,
    output logic              busy,
    output logic              saturated
);

    // ------------------------------------------------------------------------
    // Stages and steps
    // ------------------------------------------------------------------------

    localparam logic [2:0] STAGE_IDLE   = 3'd0;
    localparam logic [2:0] STAGE_SUM_A  = 3'd1;
    localparam logic [2:0] STAGE_SUM_B  = 3'd2;
    localparam logic [2:0] STAGE_TRIM_A = 3'd3;
    localparam logic [2:0] STAGE_TRIM_B = 3'd4;

    localparam logic [1:0] STEP_SEARCH  = 2'd0;
    localparam logic [1:0] STEP_HIGH    = 2'd1;
    localparam logic [1:0] STEP_LOW     = 2'd2;
    localparam logic [1:0] STEP_ROUND   = 2'd3;

    localparam logic [6:0] FIRST_SUMMER = 7'b0100000;
    localparam logic [6:0] FIRST_TRIM   = 7'b1000000;

    // Busy test limits, in ones of 64 decisions
    localparam logic [6:0] HALF         = 7'd32;
    localparam logic [6:0] HIGH_LIMIT   = 7'd2;
    localparam logic [6:0] LOW_LIMIT    = 7'd62;
    localparam logic [7:0] PAIR_HALF    = 8'd64;

    // ------------------------------------------------------------------------
    // Code arithmetic
    // ------------------------------------------------------------------------

    function automatic logic signed [6:0] trim_code(input logic [6:0] value);
        logic signed [7:0] code;
        code = $signed({1'b0, value}) - 8'sd64;
        return (code < -8'sd63) ? -7'sd63 : code[6:0];
    endfunction

    function automatic logic signed [5:0] summer_code(input logic [5:0] value);
        logic signed [6:0] code;
        code = $signed({1'b0, value}) - 7'sd32;
        return (code < -7'sd31) ? -6'sd31 : code[5:0];
    endfunction

    function automatic logic signed [5:0] summer_mean(input logic signed [5:0] a, input logic signed [5:0] b);
        return 6'((7'(a) + 7'(b)) >>> 1);
    endfunction

    // Code of the pair v, v + 1 that the last search step did not count
    function automatic logic [6:0] pair_other(input logic [6:0] value);
        return (value == 7'd127) ? value : value + 7'(value[0]);
    endfunction

    // Nearer of v and v + 1 to the trip, from the ones counted at both
    function automatic logic [6:0] nearest_trip(input logic [6:0] value, input logic [6:0] ones_last,
                                                input logic [6:0] ones_other);
        logic up;
        up = (8'(ones_last) + 8'(ones_other) > PAIR_HALF) && (value != 7'd127);
        return value + 7'(up);
    endfunction

    function automatic logic signed [6:0] trim_shift(input logic signed [6:0] code, input logic up);
        logic signed [7:0] moved;
        moved = up ? code + 8'sd4 : code - 8'sd4;
        if (moved > 8'sd63) begin
            return 7'sd63;
        end else if (moved < -8'sd63) begin
            return -7'sd63;
        end
        return moved[6:0];
    endfunction

    function automatic logic [3:0] phase_ones(input logic [15:0] word, input int phase);
        logic [3:0] ones;
        ones = '0;
        for (int k = 0; k < 8; k++) begin
            ones = ones + 4'(word[2 * k + phase]);
        end
        return ones;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [2:0]        stage;
    logic [1:0]        step;
    logic [6:0]        mask;
    logic [4:0]        words;
    logic              failed;

    logic [6:0]        search_data   [2];
    logic [6:0]        search_error  [2];
    logic [6:0]        ones_data     [2];
    logic [6:0]        ones_error    [2];
    logic [6:0]        last_data     [2];
    logic [6:0]        last_error    [2];
    logic signed [5:0] summer_trip_a [2];
    logic signed [5:0] summer        [2];
    logic signed [6:0] slicer_a      [2];
    logic signed [6:0] slicer_b      [2];
    logic signed [6:0] slicer_e      [2];

    logic              counting;
    logic              last_word;
    logic              search_end;
    logic [6:0]        total_data   [2];
    logic [6:0]        total_error  [2];
    logic              high_data    [2];
    logic              high_error   [2];
    logic [6:0]        next_data    [2];
    logic [6:0]        next_error   [2];
    logic signed [6:0] slicer       [2];
    logic              fail_high;
    logic              fail_low;
    logic              slicer_saturated;

    // Each step skips the settle words, counts 8 words and decides in one
    // more word from the finished counts.
    assign counting   = (stage != STAGE_IDLE) && (words >= {1'b0, settle}) && !last_word;
    assign last_word  = (stage != STAGE_IDLE) && (words == {1'b0, settle} + 5'd8);
    assign search_end = mask[0];

    always_comb begin
        for (int p = 0; p < 2; p++) begin
            total_data[p]  = ones_data[p] + 7'(phase_ones(data, p));
            total_error[p] = ones_error[p] + 7'(phase_ones(err, p));
            high_data[p]   = ones_data[p] > HALF;
            high_error[p]  = ones_error[p] > HALF;
            next_data[p]   = high_data[p] ? search_data[p] | mask : search_data[p];
            next_error[p]  = high_error[p] ? search_error[p] | mask : search_error[p];
            slicer[p]      = (stage == STAGE_TRIM_B) ? slicer_b[p] : slicer_a[p];
        end
    end

    // ------------------------------------------------------------------------
    // Busy test and saturation
    // ------------------------------------------------------------------------

    // The test beyond an end stop can never pass. It is skipped there, and a
    // slicer that needs more range ends as saturated, not as busy.
    always_comb begin
        fail_high        = 1'b0;
        fail_low         = 1'b0;
        slicer_saturated = 1'b0;
        for (int p = 0; p < 2; p++) begin
            fail_high = fail_high || ((ones_data[p] > HIGH_LIMIT) && (slicer[p] != 7'sd63));
            fail_low  = fail_low || ((ones_data[p] < LOW_LIMIT) && (slicer[p] != -7'sd63));
            slicer_saturated = slicer_saturated || (slicer[p] == 7'sd63) || (slicer[p] == -7'sd63);
            if (stage == STAGE_TRIM_A) begin
                fail_high = fail_high || ((ones_error[p] > HIGH_LIMIT) && (slicer_e[p] != 7'sd63));
                fail_low  = fail_low || ((ones_error[p] < LOW_LIMIT) && (slicer_e[p] != -7'sd63));
                slicer_saturated = slicer_saturated || (slicer_e[p] == 7'sd63) || (slicer_e[p] == -7'sd63);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            stage     <= STAGE_IDLE;
            step      <= STEP_SEARCH;
            mask      <= '0;
            words     <= '0;
            failed    <= 1'b0;
            finished  <= 1'b0;
            done      <= 1'b0;
            busy      <= 1'b0;
            saturated <= 1'b0;
            for (int p = 0; p < 2; p++) begin
                search_data[p]   <= '0;
                search_error[p]  <= '0;
                ones_data[p]     <= '0;
                ones_error[p]    <= '0;
                last_data[p]     <= '0;
                last_error[p]    <= '0;
                summer_trip_a[p] <= '0;
                summer[p]        <= '0;
                slicer_a[p]      <= '0;
                slicer_b[p]      <= '0;
                slicer_e[p]      <= '0;
            end
        end else if (clear || start) begin
            stage    <= clear ? STAGE_IDLE : STAGE_SUM_A;
            step     <= STEP_SEARCH;
            mask     <= FIRST_SUMMER;
            words    <= '0;
            failed   <= 1'b0;
            finished <= 1'b0;

            // A retry keeps the outcome of the run before it readable, so
            // that a busy line still shows when the time-out ends a retry.
            if (clear) begin
                done      <= 1'b0;
                busy      <= 1'b0;
                saturated <= 1'b0;
            end

            for (int p = 0; p < 2; p++) begin
                search_data[p]   <= '0;
                search_error[p]  <= '0;
                ones_data[p]     <= '0;
                ones_error[p]    <= '0;
                last_data[p]     <= '0;
                last_error[p]    <= '0;
                summer_trip_a[p] <= '0;
                summer[p]        <= '0;
                slicer_a[p]      <= '0;
                slicer_b[p]      <= '0;
                slicer_e[p]      <= '0;
            end
        end else if (stop) begin
            stage    <= STAGE_IDLE;
            step     <= STEP_SEARCH;
            words    <= '0;
            finished <= 1'b0;
        end else begin
            finished <= 1'b0;

            // count ones of each phase
            if (!last_word) begin
                if (stage != STAGE_IDLE) begin
                    words <= words + 5'd1;
                end
                if (counting) begin
                    for (int p = 0; p < 2; p++) begin
                        ones_data[p]  <= total_data[p];
                        ones_error[p] <= total_error[p];
                    end
                end
            end else begin
                words <= '0;
                for (int p = 0; p < 2; p++) begin
                    ones_data[p]  <= '0;
                    ones_error[p] <= '0;
                end

                // successive approximation step
                if (step == STEP_SEARCH) begin
                    mask <= mask >> 1;
                    for (int p = 0; p < 2; p++) begin
                        search_data[p]  <= next_data[p];
                        search_error[p] <= next_error[p];
                    end
                    if (search_end) begin
                        case (stage)
                            STAGE_SUM_A: begin
                                stage <= STAGE_SUM_B;
                                mask  <= FIRST_SUMMER;
                                for (int p = 0; p < 2; p++) begin
                                    summer_trip_a[p] <= summer_code(next_data[p][5:0]);
                                    search_data[p]   <= '0;
                                end
                            end
                            STAGE_SUM_B: begin
                                stage <= STAGE_TRIM_A;
                                mask  <= FIRST_TRIM;
                                for (int p = 0; p < 2; p++) begin
                                    summer[p]       <= summer_mean(summer_trip_a[p], summer_code(next_data[p][5:0]));
                                    search_data[p]  <= '0;
                                    search_error[p] <= '0;
                                end
                            end
                            default: begin
                                step <= STEP_ROUND;
                                for (int p = 0; p < 2; p++) begin
                                    last_data[p]  <= ones_data[p];
                                    last_error[p] <= ones_error[p];
                                end
                            end
                        endcase
                    end

                // other code of the pair about the trip, then the nearer one
                end else if (step == STEP_ROUND) begin
                    step <= STEP_HIGH;
                    for (int p = 0; p < 2; p++) begin
                        if (stage == STAGE_TRIM_A) begin
                            slicer_a[p] <= trim_code(nearest_trip(search_data[p], last_data[p], ones_data[p]));
                            slicer_e[p] <= trim_code(nearest_trip(search_error[p], last_error[p], ones_error[p]));
                        end else begin
                            slicer_b[p] <= trim_code(nearest_trip(search_data[p], last_data[p], ones_data[p]));
                        end
                    end

                // busy test above the trip
                end else if (step == STEP_HIGH) begin
                    step   <= STEP_LOW;
                    failed <= fail_high;

                // busy test below the trip, then the verdict
                end else begin
                    step   <= STEP_SEARCH;
                    failed <= 1'b0;
                    if (failed || fail_low) begin
                        stage     <= STAGE_IDLE;
                        finished  <= 1'b1;
                        done      <= 1'b0;
                        busy      <= 1'b1;
                        saturated <= 1'b0;
                    end else if (slicer_saturated) begin
                        stage     <= STAGE_IDLE;
                        finished  <= 1'b1;
                        done      <= 1'b0;
                        busy      <= 1'b0;
                        saturated <= 1'b1;
                    end else if (stage == STAGE_TRIM_A) begin
                        stage <= STAGE_TRIM_B;
                        mask  <= FIRST_TRIM;
                        for (int p = 0; p < 2; p++) begin
                            search_data[p] <= '0;
                        end
                    end else begin
                        stage     <= STAGE_IDLE;
                        finished  <= 1'b1;
                        done      <= 1'b1;
                        busy      <= 1'b0;
                        saturated <= 1'b0;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Codes and mux force
    // ------------------------------------------------------------------------

    logic summer_search;

    assign summer_search = (stage == STAGE_SUM_A) || (stage == STAGE_SUM_B);

    for (genvar p = 0; p < 2; p++) begin : phase
        logic              trim_a_search;
        logic              trim_b_search;
        logic signed [6:0] search_code;
        logic signed [6:0] search_code_e;
        logic signed [6:0] round_code;
        logic signed [6:0] round_code_e;
        logic signed [5:0] code_summer;
        logic signed [6:0] code_a;
        logic signed [6:0] code_b;
        logic signed [6:0] code_e;

        assign trim_a_search = (stage == STAGE_TRIM_A);
        assign trim_b_search = (stage == STAGE_TRIM_B);
        assign search_code   = trim_code(search_data[p] | mask);
        assign search_code_e = trim_code(search_error[p] | mask);
        assign round_code    = trim_code(pair_other(search_data[p]));
        assign round_code_e  = trim_code(pair_other(search_error[p]));

        assign code_summer = summer_search ? summer_code(search_data[p][5:0] | mask[5:0]) : summer[p];

        assign code_a = !trim_a_search        ? slicer_a[p]
                      : (step == STEP_SEARCH) ? search_code
                      : (step == STEP_ROUND)  ? round_code
                      : trim_shift(slicer_a[p], step == STEP_HIGH);

        assign code_e = !trim_a_search        ? slicer_e[p]
                      : (step == STEP_SEARCH) ? search_code_e
                      : (step == STEP_ROUND)  ? round_code_e
                      : trim_shift(slicer_e[p], step == STEP_HIGH);

        assign code_b = !trim_b_search        ? slicer_b[p]
                      : (step == STEP_SEARCH) ? search_code
                      : (step == STEP_ROUND)  ? round_code
                      : trim_shift(slicer_b[p], step == STEP_HIGH);
    end

    // Codes are registered to keep the search arithmetic off the path to the
    // code pins. The settle words cover the extra word.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            trim_ea <= '0;
            trim_eb <= '0;
            trim_ee <= '0;
            trim_oa <= '0;
            trim_ob <= '0;
            trim_oe <= '0;
            os_e    <= '0;
            os_o    <= '0;
        end else begin
            trim_ea <= phase[0].code_a;
            trim_eb <= phase[0].code_b;
            trim_ee <= phase[0].code_e;
            trim_oa <= phase[1].code_a;
            trim_ob <= phase[1].code_b;
            trim_oe <= phase[1].code_e;
            os_e    <= phase[0].code_summer;
            os_o    <= phase[1].code_summer;
        end
    end

    assign fp = (stage == STAGE_SUM_A) || (stage == STAGE_TRIM_A);
    assign fm = (stage == STAGE_SUM_B) || (stage == STAGE_TRIM_B);

endmodule
