// ============================================================================
// rx_ctrl.sv   control logic of the lane, word clock domain
// ============================================================================

`timescale 1ps / 1ps

module rx_ctrl (
    input  logic        CK1G75,
    input  logic        RSTN,
    input  logic [7:0]  DOUT,
    input  logic [7:0]  EOUT,
    input  logic        BIAS_OK,
    input  logic        REG_WE,
    input  logic [5:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    output logic [15:0] REG_RDATA,
    output logic [6:0]  TRIM_EA,
    output logic [6:0]  TRIM_EB,
    output logic [6:0]  TRIM_EE,
    output logic [6:0]  TRIM_OA,
    output logic [6:0]  TRIM_OB,
    output logic [6:0]  TRIM_OE,
    output logic [5:0]  H2_E,
    output logic [5:0]  H2_O,
    output logic [5:0]  OS_E,
    output logic [5:0]  OS_O,
    output logic        FP,
    output logic        FM,
    output logic        CK875,
    output logic [15:0] DATA,
    output logic [15:0] ERR,
    output logic [2:0]  STATE,
    output logic [3:0]  CAUSE,
    output logic        LOCKED,
    output logic        NO_DATA
);

    // ------------------------------------------------------------------------
    // Sign-magnitude pin codes, sign bit first
    // ------------------------------------------------------------------------

    function automatic logic [6:0] trim_pins(input logic signed [6:0] code);
        return {code[6], 6'((code < 0) ? -code : code)};
    endfunction

    function automatic logic [5:0] tap_pins(input logic signed [5:0] code);
        return {code[5], 5'((code < 0) ? -code : code)};
    endfunction

    // ------------------------------------------------------------------------
    // 1:2 stage
    // ------------------------------------------------------------------------

    // The word clock's flops take RSTN as it comes. Their release needs no
    // retiming, because CK875 stays low until the 1:2 stage leaves reset two
    // CK1G75 falls after RSTN rises.
    rx_deser2 deser (
        .CK1G75 (CK1G75),
        .RSTN   (RSTN),
        .DOUT   (DOUT),
        .EOUT   (EOUT),
        .DATA   (DATA),
        .ERR    (ERR),
        .CK875  (CK875)
    );

    // Words change as CK875 falls, half a word before the rising edge that
    // takes them. They are registered once to give the checker, calibration
    // and LMS arithmetic a whole word period.
    logic [15:0] data_word;
    logic [15:0] error_word;

    always_ff @(posedge CK875 or negedge RSTN) begin
        if (!RSTN) begin
            data_word  <= '0;
            error_word <= '0;
        end else begin
            data_word  <= DATA;
            error_word <= ERR;
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic               enable;
    logic               line_idle;
    logic               adapt_enable;
    logic               track_enable;
    logic [15:0]        bias_timeout;
    logic [15:0]        cal_timeout;
    logic [15:0]        adapt_timeout;
    logic [15:0]        track_timeout;
    logic [3:0]         settle;
    logic [2:0]         level_step_adapt;
    logic [2:0]         level_step_track;
    logic [2:0]         h2_step_adapt;
    logic [2:0]         h2_step_track;
    logic [7:0]         level_block;
    logic [7:0]         h2_block;
    logic [7:0]         dwell;
    logic [7:0]         gain_k;
    logic [7:0]         settled_updates;
    logic [9:0]         lock_bits;
    logic [7:0]         loss_window;
    logic [7:0]         loss_errors;
    logic               count_clear;
    logic [9:0]         override_enable;
    logic               mux_override;
    logic               fp_value;
    logic               fm_value;
    logic signed [6:0]  override_ea;
    logic signed [6:0]  override_eb;
    logic signed [6:0]  override_ee;
    logic signed [6:0]  override_oa;
    logic signed [6:0]  override_ob;
    logic signed [6:0]  override_oe;
    logic signed [5:0]  override_h2_e;
    logic signed [5:0]  override_h2_o;
    logic signed [5:0]  override_os_e;
    logic signed [5:0]  override_os_o;

    logic [15:0]        error_count;
    logic               settled;
    logic               cal_finished;
    logic               cal_done;
    logic               cal_busy;
    logic               cal_saturated;

    logic signed [6:0]  cal_ea;
    logic signed [6:0]  cal_eb;
    logic signed [6:0]  cal_ee;
    logic signed [6:0]  cal_oa;
    logic signed [6:0]  cal_ob;
    logic signed [6:0]  cal_oe;
    logic signed [5:0]  cal_os_e;
    logic signed [5:0]  cal_os_o;
    logic               cal_fp;
    logic               cal_fm;

    logic signed [6:0]  loop_ea;
    logic signed [6:0]  loop_eb;
    logic signed [6:0]  loop_ee;
    logic signed [6:0]  loop_oa;
    logic signed [6:0]  loop_ob;
    logic signed [6:0]  loop_oe;
    logic signed [5:0]  loop_h2_e;
    logic signed [5:0]  loop_h2_o;
    logic signed [11:0] level_11_e;
    logic signed [11:0] level_10_e;
    logic signed [11:0] level_11_o;
    logic signed [11:0] level_10_o;

    logic signed [6:0]  code_ea;
    logic signed [6:0]  code_eb;
    logic signed [6:0]  code_ee;
    logic signed [6:0]  code_oa;
    logic signed [6:0]  code_ob;
    logic signed [6:0]  code_oe;
    logic signed [5:0]  code_h2_e;
    logic signed [5:0]  code_h2_o;
    logic signed [5:0]  code_os_e;
    logic signed [5:0]  code_os_o;

    logic               cal_clear;
    logic               cal_start;
    logic               cal_stop;
    logic               loops_clear;
    logic               loops_run;

    rx_regs regs (
        .clk              (CK875),
        .rstn             (RSTN),
        .we               (REG_WE),
        .addr             (REG_ADDR),
        .wdata            (REG_WDATA),
        .rdata            (REG_RDATA),
        .enable           (enable),
        .line_idle        (line_idle),
        .adapt_enable     (adapt_enable),
        .track_enable     (track_enable),
        .bias_timeout     (bias_timeout),
        .cal_timeout      (cal_timeout),
        .adapt_timeout    (adapt_timeout),
        .track_timeout    (track_timeout),
        .settle           (settle),
        .level_step_adapt (level_step_adapt),
        .level_step_track (level_step_track),
        .h2_step_adapt    (h2_step_adapt),
        .h2_step_track    (h2_step_track),
        .level_block      (level_block),
        .h2_block         (h2_block),
        .dwell            (dwell),
        .gain_k           (gain_k),
        .settled_updates  (settled_updates),
        .lock_bits        (lock_bits),
        .loss_window      (loss_window),
        .loss_errors      (loss_errors),
        .count_clear      (count_clear),
        .override_enable  (override_enable),
        .mux_override     (mux_override),
        .fp_value         (fp_value),
        .fm_value         (fm_value),
        .override_ea      (override_ea),
        .override_eb      (override_eb),
        .override_ee      (override_ee),
        .override_oa      (override_oa),
        .override_ob      (override_ob),
        .override_oe      (override_oe),
        .override_h2_e    (override_h2_e),
        .override_h2_o    (override_h2_o),
        .override_os_e    (override_os_e),
        .override_os_o    (override_os_o),
        .state            (STATE),
        .cause            (CAUSE),
        .locked           (LOCKED),
        .no_data          (NO_DATA),
        .cal_done         (cal_done),
        .cal_busy         (cal_busy),
        .cal_saturated    (cal_saturated),
        .settled          (settled),
        .bias_ok          (BIAS_OK),
        .error_count      (error_count),
        .code_ea          (code_ea),
        .code_eb          (code_eb),
        .code_ee          (code_ee),
        .code_oa          (code_oa),
        .code_ob          (code_ob),
        .code_oe          (code_oe),
        .code_h2_e        (code_h2_e),
        .code_h2_o        (code_h2_o),
        .code_os_e        (code_os_e),
        .code_os_o        (code_os_o),
        .cal_ea           (cal_ea),
        .cal_eb           (cal_eb),
        .cal_ee           (cal_ee),
        .cal_oa           (cal_oa),
        .cal_ob           (cal_ob),
        .cal_oe           (cal_oe),
        .cal_os_e         (cal_os_e),
        .cal_os_o         (cal_os_o),
        .level_11_e       (level_11_e),
        .level_10_e       (level_10_e),
        .level_11_o       (level_11_o),
        .level_10_o       (level_10_o)
    );

    // ------------------------------------------------------------------------
    // Bring-up
    // ------------------------------------------------------------------------

    bringup sequencer (
        .clk           (CK875),
        .rstn          (RSTN),
        .enable        (enable),
        .line_idle     (line_idle),
        .adapt_enable  (adapt_enable),
        .track_enable  (track_enable),
        .bias_ok       (BIAS_OK),
        .bias_timeout  (bias_timeout),
        .cal_timeout   (cal_timeout),
        .adapt_timeout (adapt_timeout),
        .track_timeout (track_timeout),
        .cal_finished  (cal_finished),
        .cal_busy      (cal_busy),
        .cal_saturated (cal_saturated),
        .locked        (LOCKED),
        .settled       (settled),
        .state         (STATE),
        .cause         (CAUSE),
        .cal_clear     (cal_clear),
        .cal_start     (cal_start),
        .cal_stop      (cal_stop),
        .loops_clear   (loops_clear),
        .loops_run     (loops_run)
    );

    // ------------------------------------------------------------------------
    // PRBS-7 checker
    // ------------------------------------------------------------------------

    prbs7_check prbs (
        .clk         (CK875),
        .rstn        (RSTN),
        .data        (data_word),
        .lock_bits   (lock_bits),
        .loss_window (loss_window),
        .loss_errors (loss_errors),
        .count_clear (count_clear),
        .locked      (LOCKED),
        .no_data     (NO_DATA),
        .error_count (error_count)
    );

    // ------------------------------------------------------------------------
    // Offset calibration
    // ------------------------------------------------------------------------

    offset_cal calibration (
        .clk       (CK875),
        .rstn      (RSTN),
        .clear     (cal_clear),
        .start     (cal_start),
        .stop      (cal_stop),
        .data      (data_word),
        .err       (error_word),
        .settle    (settle),
        .trim_ea   (cal_ea),
        .trim_eb   (cal_eb),
        .trim_ee   (cal_ee),
        .trim_oa   (cal_oa),
        .trim_ob   (cal_ob),
        .trim_oe   (cal_oe),
        .os_e      (cal_os_e),
        .os_o      (cal_os_o),
        .fp        (cal_fp),
        .fm        (cal_fm),
        .finished  (cal_finished),
        .done      (cal_done),
        .busy      (cal_busy),
        .saturated (cal_saturated)
    );

    // ------------------------------------------------------------------------
    // Sign-sign LMS
    // ------------------------------------------------------------------------

    sslms adaptation (
        .clk              (CK875),
        .rstn             (RSTN),
        .clear            (loops_clear),
        .run              (loops_run),
        .track            (STATE == 3'd4),
        .data             (data_word),
        .err              (error_word),
        .settle           (settle),
        .level_step_adapt (level_step_adapt),
        .level_step_track (level_step_track),
        .h2_step_adapt    (h2_step_adapt),
        .h2_step_track    (h2_step_track),
        .level_block      (level_block),
        .h2_block         (h2_block),
        .dwell            (dwell),
        .gain_k           (gain_k),
        .settled_updates  (settled_updates),
        .cal_ea           (cal_ea),
        .cal_eb           (cal_eb),
        .cal_ee           (cal_ee),
        .cal_oa           (cal_oa),
        .cal_ob           (cal_ob),
        .cal_oe           (cal_oe),
        .trim_ea          (loop_ea),
        .trim_eb          (loop_eb),
        .trim_ee          (loop_ee),
        .trim_oa          (loop_oa),
        .trim_ob          (loop_ob),
        .trim_oe          (loop_oe),
        .h2_e             (loop_h2_e),
        .h2_o             (loop_h2_o),
        .level_11_e       (level_11_e),
        .level_10_e       (level_10_e),
        .level_11_o       (level_11_o),
        .level_10_o       (level_10_o),
        .settled          (settled)
    );

    // ------------------------------------------------------------------------
    // Overrides and pins
    // ------------------------------------------------------------------------

    assign code_ea   = override_enable[0] ? override_ea   : loop_ea;
    assign code_eb   = override_enable[1] ? override_eb   : loop_eb;
    assign code_ee   = override_enable[2] ? override_ee   : loop_ee;
    assign code_oa   = override_enable[3] ? override_oa   : loop_oa;
    assign code_ob   = override_enable[4] ? override_ob   : loop_ob;
    assign code_oe   = override_enable[5] ? override_oe   : loop_oe;
    assign code_h2_e = override_enable[6] ? override_h2_e : loop_h2_e;
    assign code_h2_o = override_enable[7] ? override_h2_o : loop_h2_o;
    assign code_os_e = override_enable[8] ? override_os_e : cal_os_e;
    assign code_os_o = override_enable[9] ? override_os_o : cal_os_o;

    // The pin codes are registered to keep the glitches of the code
    // arithmetic away from the DACs.
    always_ff @(posedge CK875 or negedge RSTN) begin
        if (!RSTN) begin
            TRIM_EA <= '0;
            TRIM_EB <= '0;
            TRIM_EE <= '0;
            TRIM_OA <= '0;
            TRIM_OB <= '0;
            TRIM_OE <= '0;
            H2_E    <= '0;
            H2_O    <= '0;
            OS_E    <= '0;
            OS_O    <= '0;
            FP      <= 1'b0;
            FM      <= 1'b0;
        end else begin
            TRIM_EA <= trim_pins(code_ea);
            TRIM_EB <= trim_pins(code_eb);
            TRIM_EE <= trim_pins(code_ee);
            TRIM_OA <= trim_pins(code_oa);
            TRIM_OB <= trim_pins(code_ob);
            TRIM_OE <= trim_pins(code_oe);
            H2_E    <= tap_pins(code_h2_e);
            H2_O    <= tap_pins(code_h2_o);
            OS_E    <= tap_pins(code_os_e);
            OS_O    <= tap_pins(code_os_o);
            FP      <= mux_override ? fp_value : cal_fp && (STATE == 3'd2);
            FM      <= mux_override ? fm_value : cal_fm && (STATE == 3'd2);
        end
    end

endmodule
