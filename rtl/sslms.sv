// ============================================================================
// sslms.sv   sign-sign LMS of data level, h1 and h2
// ============================================================================

`timescale 1ps / 1ps

module sslms (
    input  logic               clk,
    input  logic               rstn,
    input  logic               clear,
    input  logic               run,
    input  logic               track,
    input  logic [15:0]        data,
    input  logic [15:0]        err,
    input  logic [3:0]         settle,
    input  logic [2:0]         level_step_adapt,
    input  logic [2:0]         level_step_track,
    input  logic [2:0]         h2_step_adapt,
    input  logic [2:0]         h2_step_track,
    input  logic [7:0]         level_block,
    input  logic [7:0]         h2_block,
    input  logic [7:0]         dwell,
    input  logic [7:0]         gain_k,
    input  logic [7:0]         settled_updates,
    input  logic signed [6:0]  cal_ea,
    input  logic signed [6:0]  cal_eb,
    input  logic signed [6:0]  cal_ee,
    input  logic signed [6:0]  cal_oa,
    input  logic signed [6:0]  cal_ob,
    input  logic signed [6:0]  cal_oe,
    output logic signed [6:0]  trim_ea,
    output logic signed [6:0]  trim_eb,
    output logic signed [6:0]  trim_ee,
    output logic signed [6:0]  trim_oa,
    output logic signed [6:0]  trim_ob,
    output logic signed [6:0]  trim_oe,
    output logic signed [5:0]  h2_e,
    output logic signed [5:0]  h2_o,
    output logic signed [11:0] level_11_e,
    output logic signed [11:0] level_10_e,
    output logic signed [11:0] level_11_o,
    output logic signed [11:0] level_10_o,
    output logic               settled
);

    // ------------------------------------------------------------------------
    // Code arithmetic
    // ------------------------------------------------------------------------

    // Levels and h2 carry four bits below the code LSB, so that the TRACK
    // step can be as fine as 1/16 LSB.
    localparam int                 FRACTION  = 4;
    localparam int                 H1_SHIFT  = FRACTION + 7;
    localparam logic signed [12:0] H2_LIMIT  = 13'sd31 <<< FRACTION;
    localparam logic signed [12:0] HALF_CODE = 13'sd1 <<< (FRACTION - 1);

    function automatic logic signed [6:0] trim_limit(input logic signed [9:0] code);
        if (code > 10'sd63) begin
            return 7'sd63;
        end else if (code < -10'sd63) begin
            return -7'sd63;
        end
        return code[6:0];
    endfunction

    function automatic logic signed [12:0] step_of(input logic [2:0] shift, input logic signed [9:0] vote);
        if (vote > 0) begin
            return 13'sd1 <<< shift;
        end else if (vote < 0) begin
            return -(13'sd1 <<< shift);
        end
        return '0;
    endfunction

    function automatic logic signed [11:0] level_move(input logic signed [11:0] level,
                                                     input logic signed [11:0] low,
                                                     input logic signed [11:0] high,
                                                     input logic signed [12:0] step);
        logic signed [12:0] moved;
        moved = 13'(level) + step;
        if (moved > 13'(high)) begin
            return high;
        end else if (moved < 13'(low)) begin
            return low;
        end
        return moved[11:0];
    endfunction

    function automatic logic signed [9:0] h2_move(input logic signed [9:0] value,
                                                 input logic signed [12:0] step);
        logic signed [12:0] moved;
        moved = 13'(value) + step;
        if (moved > H2_LIMIT) begin
            return 10'(H2_LIMIT);
        end else if (moved < -H2_LIMIT) begin
            return 10'(-H2_LIMIT);
        end
        return moved[9:0];
    endfunction

    // Nearest code, halves rounded up
    function automatic logic signed [7:0] nearest(input logic signed [11:0] value);
        logic signed [12:0] sum;
        sum = 13'(value) + HALF_CODE;
        return 8'(sum >>> FRACTION);
    endfunction

    function automatic logic within_one(input logic signed [7:0] a, input logic signed [7:0] b);
        logic signed [8:0] difference;
        difference = 9'(a) - 9'(b);
        return (difference <= 9'sd1) && (difference >= -9'sd1);
    endfunction

    // ------------------------------------------------------------------------
    // Events of each phase
    // ------------------------------------------------------------------------

    // Bit k of the word follows bit k - 1 of the other phase and bit k - 2 of
    // its own. The last two bits of the previous word serve bits 0 and 1.
    logic [1:0]  last;
    logic [15:0] current;
    logic [15:0] previous;
    logic [15:0] earlier;
    logic [15:0] event_bits;
    logic        on_level_10;
    logic [7:0]  dwell_words;
    logic [3:0]  quiet_words;
    logic        listening;

    logic [3:0]  level_up   [2];
    logic [3:0]  level_down [2];
    logic [3:0]  h2_up      [2];
    logic [3:0]  h2_down    [2];

    assign current    = data;
    assign previous   = {data[14:0], last[1]};
    assign earlier    = {data[13:0], last};
    assign listening  = run && (quiet_words == '0);
    assign event_bits = listening ? current & (on_level_10 ? ~previous : previous) : '0;

    // A level follows sign(e), h2 follows sign(e) * (2 d[n-2] - 1)
    always_comb begin
        for (int p = 0; p < 2; p++) begin
            level_up[p]   = '0;
            level_down[p] = '0;
            h2_up[p]      = '0;
            h2_down[p]    = '0;
            for (int i = 0; i < 8; i++) begin
                if (event_bits[2 * i + p]) begin
                    level_up[p]   = level_up[p] + 4'(err[2 * i + p]);
                    level_down[p] = level_down[p] + 4'(!err[2 * i + p]);
                    h2_up[p]      = h2_up[p] + 4'(err[2 * i + p] == earlier[2 * i + p]);
                    h2_down[p]    = h2_down[p] + 4'(err[2 * i + p] != earlier[2 * i + p]);
                end
            end
        end
    end

    // Event counts are registered before the vote to give the counting and
    // the vote arithmetic a whole word each.
    logic              events_10;
    logic signed [4:0] level_sum     [2];
    logic [3:0]        level_events  [2];
    logic signed [4:0] h2_sum        [2];
    logic [3:0]        h2_events     [2];

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            last        <= '0;
            on_level_10 <= 1'b0;
            dwell_words <= '0;
            quiet_words <= '0;
            events_10   <= 1'b0;
            for (int p = 0; p < 2; p++) begin
                level_sum[p]    <= '0;
                level_events[p] <= '0;
                h2_sum[p]       <= '0;
                h2_events[p]    <= '0;
            end
        end else if (clear) begin
            last        <= '0;
            on_level_10 <= 1'b0;
            dwell_words <= '0;
            quiet_words <= settle;
            events_10   <= 1'b0;
            for (int p = 0; p < 2; p++) begin
                level_sum[p]    <= '0;
                level_events[p] <= '0;
                h2_sum[p]       <= '0;
                h2_events[p]    <= '0;
            end
        end else begin
            last      <= data[15:14];
            events_10 <= on_level_10;
            for (int p = 0; p < 2; p++) begin
                level_sum[p]    <= 5'(level_up[p]) - 5'(level_down[p]);
                level_events[p] <= level_up[p] + level_down[p];
                h2_sum[p]       <= 5'(h2_up[p]) - 5'(h2_down[p]);
                h2_events[p]    <= h2_up[p] + h2_down[p];
            end

            // error slicer dwell on one level
            if (run) begin
                if (dwell_words + 8'd1 >= dwell) begin
                    dwell_words <= '0;
                    quiet_words <= settle;
                    on_level_10 <= !on_level_10;
                end else begin
                    dwell_words <= dwell_words + 8'd1;
                    if (quiet_words != '0) begin
                        quiet_words <= quiet_words - 4'd1;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Votes and integrators
    // ------------------------------------------------------------------------

    logic signed [11:0] level_11     [2];
    logic signed [11:0] level_10     [2];
    logic signed [9:0]  h2           [2];
    logic               active_10;
    logic signed [9:0]  level_vote   [2];
    logic [8:0]         level_count  [2];
    logic signed [9:0]  parked_vote  [2];
    logic [8:0]         parked_count [2];
    logic signed [9:0]  h2_vote      [2];
    logic [8:0]         h2_count     [2];
    logic signed [11:0] level_low    [2];
    logic signed [11:0] level_high   [2];
    logic [2:0]         level_shift;
    logic [2:0]         h2_shift;

    logic signed [9:0]  level_vote_next  [2];
    logic [8:0]         level_count_next [2];
    logic signed [9:0]  h2_vote_next     [2];
    logic [8:0]         h2_count_next    [2];

    // Coarse steps pull the loops in during ADAPT, and fine steps keep the
    // codes still in TRACK. A step is 2^shift sixteenths of a code LSB.
    assign level_shift = track ? level_step_track : level_step_adapt;
    assign h2_shift    = track ? h2_step_track : h2_step_adapt;

    // The vote of the level not in use is parked, and the two votes swap
    // when the level changes. The events of the swap word are dropped, which
    // a SETTLE of at least 1 makes empty anyway. A finished vote becomes a
    // pending step applied in the next word, to keep the accumulation and
    // the integrator limits in separate words.
    logic               level_pending    [2];
    logic               level_pending_10 [2];
    logic signed [12:0] level_change     [2];
    logic               h2_pending       [2];
    logic signed [12:0] h2_change        [2];

    always_comb begin
        for (int p = 0; p < 2; p++) begin
            level_vote_next[p]  = level_vote[p] + 10'(level_sum[p]);
            level_count_next[p] = level_count[p] + 9'(level_events[p]);
            h2_vote_next[p]     = h2_vote[p] + 10'(h2_sum[p]);
            h2_count_next[p]    = h2_count[p] + 9'(h2_events[p]);
        end
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            active_10 <= 1'b0;
            for (int p = 0; p < 2; p++) begin
                level_11[p]         <= '0;
                level_10[p]         <= '0;
                h2[p]               <= '0;
                h2_vote[p]          <= '0;
                h2_count[p]         <= '0;
                level_low[p]        <= '0;
                level_high[p]       <= '0;
                level_pending[p]    <= 1'b0;
                level_pending_10[p] <= 1'b0;
                level_change[p]     <= '0;
                h2_pending[p]       <= 1'b0;
                h2_change[p]        <= '0;
                level_vote[p]       <= '0;
                level_count[p]      <= '0;
                parked_vote[p]      <= '0;
                parked_count[p]     <= '0;
            end
        end else if (clear) begin
            active_10 <= 1'b0;
            for (int p = 0; p < 2; p++) begin
                level_11[p]         <= '0;
                level_10[p]         <= '0;
                h2[p]               <= '0;
                h2_vote[p]          <= '0;
                h2_count[p]         <= '0;
                level_low[p]        <= '0;
                level_high[p]       <= '0;
                level_pending[p]    <= 1'b0;
                level_pending_10[p] <= 1'b0;
                level_change[p]     <= '0;
                h2_pending[p]       <= 1'b0;
                h2_change[p]        <= '0;
                level_vote[p]       <= '0;
                level_count[p]      <= '0;
                parked_vote[p]      <= '0;
                parked_count[p]     <= '0;
            end
        end else begin
            // A level stops where the error trim, calibration plus level,
            // reaches +-63, because a level beyond the trim range would wind
            // up and pull h1 with it.
            level_low[0]  <= (-12'sd63 - 12'(cal_ee)) <<< FRACTION;
            level_high[0] <= (12'sd63 - 12'(cal_ee)) <<< FRACTION;
            level_low[1]  <= (-12'sd63 - 12'(cal_oe)) <<< FRACTION;
            level_high[1] <= (12'sd63 - 12'(cal_oe)) <<< FRACTION;

            if (run) begin
                active_10 <= events_10;
            end

            for (int p = 0; p < 2; p++) begin
                level_pending[p] <= 1'b0;
                h2_pending[p]    <= 1'b0;

                // steps voted in the previous word
                if (level_pending[p] && level_pending_10[p]) begin
                    level_10[p] <= level_move(level_10[p], level_low[p], level_high[p], level_change[p]);
                end
                if (level_pending[p] && !level_pending_10[p]) begin
                    level_11[p] <= level_move(level_11[p], level_low[p], level_high[p], level_change[p]);
                end
                if (h2_pending[p]) begin
                    h2[p] <= h2_move(h2[p], h2_change[p]);
                end

                if (run) begin
                    // data level plus or minus h1
                    if (events_10 != active_10) begin
                        level_vote[p]   <= parked_vote[p];
                        level_count[p]  <= parked_count[p];
                        parked_vote[p]  <= level_vote[p];
                        parked_count[p] <= level_count[p];
                    end else if (level_count_next[p] >= {1'b0, level_block}) begin
                        level_vote[p]       <= '0;
                        level_count[p]      <= '0;
                        level_pending[p]    <= 1'b1;
                        level_pending_10[p] <= active_10;
                        level_change[p]     <= step_of(level_shift, level_vote_next[p]);
                    end else begin
                        level_vote[p]  <= level_vote_next[p];
                        level_count[p] <= level_count_next[p];
                    end

                    // second tap
                    if (h2_count_next[p] >= {1'b0, h2_block}) begin
                        h2_vote[p]    <= '0;
                        h2_count[p]   <= '0;
                        h2_pending[p] <= 1'b1;
                        h2_change[p]  <= step_of(h2_shift, h2_vote_next[p]);
                    end else begin
                        h2_vote[p]  <= h2_vote_next[p];
                        h2_count[p] <= h2_count_next[p];
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Nearest codes
    // ------------------------------------------------------------------------

    logic signed [7:0] code_11 [2];
    logic signed [7:0] code_10 [2];
    logic signed [7:0] code_h2 [2];

    always_comb begin
        for (int p = 0; p < 2; p++) begin
            code_11[p] = nearest(level_11[p]);
            code_10[p] = nearest(level_10[p]);
            code_h2[p] = nearest(12'(h2[p]));
        end
    end

    // ------------------------------------------------------------------------
    // Settled test
    // ------------------------------------------------------------------------

    logic [7:0]        updates;
    logic signed [7:0] held_11 [2];
    logic signed [7:0] held_10 [2];
    logic signed [7:0] held_h2 [2];
    logic              still;

    always_comb begin
        still = 1'b1;
        for (int p = 0; p < 2; p++) begin
            still = still && within_one(code_11[p], held_11[p])
                          && within_one(code_10[p], held_10[p])
                          && within_one(code_h2[p], held_h2[p]);
        end
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            updates <= '0;
            settled <= 1'b0;
            for (int p = 0; p < 2; p++) begin
                held_11[p] <= '0;
                held_10[p] <= '0;
                held_h2[p] <= '0;
            end
        end else if (clear) begin
            updates <= '0;
            settled <= 1'b0;
            for (int p = 0; p < 2; p++) begin
                held_11[p] <= '0;
                held_10[p] <= '0;
                held_h2[p] <= '0;
            end
        end else if (h2_pending[0]) begin
            if (updates + 8'd1 >= settled_updates) begin
                updates <= '0;
                settled <= still;
                for (int p = 0; p < 2; p++) begin
                    held_11[p] <= code_11[p];
                    held_10[p] <= code_10[p];
                    held_h2[p] <= code_h2[p];
                end
            end else begin
                updates <= updates + 8'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Codes to the slicers and the h2 DAC
    // ------------------------------------------------------------------------

    // h1 * K = (L11 - L10) / 2 * K / 64 is taken from the levels in
    // sixteenths and rounded once, because the sum of two rounded levels
    // would move the data trims by a code for every step of either level.
    // The difference, the product and the codes are registered in turn, one
    // stage a word.
    logic signed [12:0] h1_span    [2];
    logic signed [21:0] h1_product [2];
    logic signed [9:0]  h1_data    [2];

    always_comb begin
        for (int p = 0; p < 2; p++) begin
            h1_product[p] = 22'(h1_span[p]) * $signed({14'd0, gain_k});
        end
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            for (int p = 0; p < 2; p++) begin
                h1_span[p] <= '0;
                h1_data[p] <= '0;
            end
            trim_ea <= '0;
            trim_eb <= '0;
            trim_oa <= '0;
            trim_ob <= '0;
            trim_ee <= '0;
            trim_oe <= '0;
        end else begin
            for (int p = 0; p < 2; p++) begin
                h1_span[p] <= 13'(level_11[p]) - 13'(level_10[p]);
                h1_data[p] <= 10'((h1_product[p] + (22'sd1 <<< (H1_SHIFT - 1))) >>> H1_SHIFT);
            end
            trim_ea <= trim_limit(10'(cal_ea) + h1_data[0]);
            trim_eb <= trim_limit(10'(cal_eb) - h1_data[0]);
            trim_oa <= trim_limit(10'(cal_oa) + h1_data[1]);
            trim_ob <= trim_limit(10'(cal_ob) - h1_data[1]);
            trim_ee <= trim_limit(10'(cal_ee) + 10'(on_level_10 ? code_10[0] : code_11[0]));
            trim_oe <= trim_limit(10'(cal_oe) + 10'(on_level_10 ? code_10[1] : code_11[1]));
        end
    end

    assign h2_e = code_h2[0][5:0];
    assign h2_o = code_h2[1][5:0];

    assign level_11_e = level_11[0];
    assign level_10_e = level_10[0];
    assign level_11_o = level_11[1];
    assign level_10_o = level_10[1];

endmodule
