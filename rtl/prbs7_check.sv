// ============================================================================
// prbs7_check.sv   self-synchronising PRBS-7 checker on 16-bit words
// ============================================================================

`timescale 1ps / 1ps

module prbs7_check (
    input  logic        clk,
    input  logic        rstn,
    input  logic [15:0] data,
    input  logic [9:0]  lock_bits,
    input  logic [7:0]  loss_window,
    input  logic [7:0]  loss_errors,
    input  logic        count_clear,
    output logic        locked,
    output logic        no_data,
    output logic [15:0] error_count
);

    logic [6:0]  last;
    logic [22:0] history;
    logic [15:0] bit_error;
    logic [15:0] zero_history;
    logic [15:0] zero_run;
    logic [4:0]  bit_errors;

    logic        word_clean;
    logic        dead;
    logic [4:0]  word_errors;

    logic [10:0] good_bits;
    logic [10:0] good_next;
    logic [7:0]  window_words;
    logic [8:0]  window_errors;
    logic [8:0]  window_next;
    logic [16:0] count_next;

    // ------------------------------------------------------------------------
    // Prediction from the received bits
    // ------------------------------------------------------------------------

    // history[k + 7] is bit k of this word, history[k] the bit seven earlier
    assign history = {data, last};

    always_comb begin
        bit_errors = '0;
        for (int k = 0; k < 16; k++) begin
            bit_error[k]    = data[k] ^ history[k] ^ history[k + 1];
            zero_history[k] = (history[k +: 7] == 7'd0);
            zero_run[k]     = (history[k + 1 +: 7] == 7'd0);
            bit_errors      = bit_errors + 5'(bit_error[k]);
        end
    end

    // An all-zero history predicts a zero and would pass a dead lane. Such a
    // bit never counts towards lock. The verdict on each word is registered
    // before it is counted.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            last        <= '0;
            word_errors <= '0;
            word_clean  <= 1'b0;
            dead        <= 1'b0;
        end else begin
            last        <= data[15:9];
            word_errors <= bit_errors;
            word_clean  <= (bit_error == '0) && (zero_history == '0);
            dead        <= (zero_run != '0);
        end
    end

    // ------------------------------------------------------------------------
    // Lock and loss of lock
    // ------------------------------------------------------------------------

    assign no_data     = dead;
    assign good_next   = (good_bits > 11'd2031) ? 11'd2047 : good_bits + 11'd16;
    assign window_next = window_errors + 9'(word_errors);

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            good_bits     <= '0;
            locked        <= 1'b0;
            window_words  <= '0;
            window_errors <= '0;
        end else begin
            if (word_clean) begin
                good_bits <= good_next;
            end else begin
                good_bits <= '0;
            end

            if (!locked) begin
                window_words  <= '0;
                window_errors <= '0;
                if (word_clean && (good_next >= {1'b0, lock_bits})) begin
                    locked <= 1'b1;
                end
            end else if (dead || ((loss_errors != 8'd0) && (window_next >= {1'b0, loss_errors}))) begin
                locked        <= 1'b0;
                good_bits     <= '0;
                window_words  <= '0;
                window_errors <= '0;
            end else if (window_words >= loss_window) begin
                window_words  <= '0;
                window_errors <= 9'(word_errors);
            end else begin
                window_words  <= window_words + 8'd1;
                window_errors <= window_next;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Error count
    // ------------------------------------------------------------------------

    assign count_next = {1'b0, error_count} + 17'(word_errors);

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            error_count <= '0;
        end else if (count_clear) begin
            error_count <= '0;
        end else if (locked) begin
            error_count <= count_next[16] ? 16'hffff : count_next[15:0];
        end
    end

endmodule
