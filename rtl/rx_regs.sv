// ============================================================================
// rx_regs.sv   register block on the synchronous host bus
// ============================================================================

`timescale 1ps / 1ps

module rx_regs (
    input  logic               clk,
    input  logic               rstn,
    input  logic               we,
    input  logic [5:0]         addr,
    input  logic [15:0]        wdata,
    output logic [15:0]        rdata,

    // control
    output logic               enable,
    output logic               line_idle,
    output logic               adapt_enable,
    output logic               track_enable,
    output logic [15:0]        bias_timeout,
    output logic [15:0]        cal_timeout,
    output logic [15:0]        adapt_timeout,
    output logic [15:0]        track_timeout,
    output logic [3:0]         settle,
    output logic [2:0]         level_step_adapt,
    output logic [2:0]         level_step_track,
    output logic [2:0]         h2_step_adapt,
    output logic [2:0]         h2_step_track,
    output logic [7:0]         level_block,
    output logic [7:0]         h2_block,
    output logic [7:0]         dwell,
    output logic [7:0]         gain_k,
    output logic [7:0]         settled_updates,
    output logic [9:0]         lock_bits,
    output logic [7:0]         loss_window,
    output logic [7:0]         loss_errors,
    output logic               count_clear,

    // overrides
    output logic [9:0]         override_enable,
    output logic               mux_override,
    output logic               fp_value,
    output logic               fm_value,
    output logic signed [6:0]  override_ea,
    output logic signed [6:0]  override_eb,
    output logic signed [6:0]  override_ee,
    output logic signed [6:0]  override_oa,
    output logic signed [6:0]  override_ob,
    output logic signed [6:0]  override_oe,
    output logic signed [5:0]  override_h2_e,
    output logic signed [5:0]  override_h2_o,
    output logic signed [5:0]  override_os_e,
    output logic signed [5:0]  override_os_o,

    // status
    input  logic [2:0]         state,
    input  logic [3:0]         cause,
    input  logic               locked,
    input  logic               no_data,
    input  logic               cal_done,
    input  logic               cal_busy,
    input  logic               cal_saturated,
    input  logic               settled,
    input  logic               bias_ok,
    input  logic [15:0]        error_count,

    // codes on the pins
    input  logic signed [6:0]  code_ea,
    input  logic signed [6:0]  code_eb,
    input  logic signed [6:0]  code_ee,
    input  logic signed [6:0]  code_oa,
    input  logic signed [6:0]  code_ob,
    input  logic signed [6:0]  code_oe,
    input  logic signed [5:0]  code_h2_e,
    input  logic signed [5:0]  code_h2_o,
    input  logic signed [5:0]  code_os_e,
    input  logic signed [5:0]  code_os_o,

    // calibration and levels
    input  logic signed [6:0]  cal_ea,
    input  logic signed [6:0]  cal_eb,
    input  logic signed [6:0]  cal_ee,
    input  logic signed [6:0]  cal_oa,
    input  logic signed [6:0]  cal_ob,
    input  logic signed [6:0]  cal_oe,
    input  logic signed [5:0]  cal_os_e,
    input  logic signed [5:0]  cal_os_o,
    input  logic signed [11:0] level_11_e,
    input  logic signed [11:0] level_10_e,
    input  logic signed [11:0] level_11_o,
    input  logic signed [11:0] level_10_o
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [5:0] CTRL            = 6'h00;
    localparam logic [5:0] STATUS          = 6'h01;
    localparam logic [5:0] ERROR_COUNT     = 6'h02;
    localparam logic [5:0] BIAS_TIMEOUT    = 6'h03;
    localparam logic [5:0] CAL_TIMEOUT     = 6'h04;
    localparam logic [5:0] ADAPT_TIMEOUT   = 6'h05;
    localparam logic [5:0] TRACK_TIMEOUT   = 6'h06;
    localparam logic [5:0] SETTLE          = 6'h07;
    localparam logic [5:0] LMS_STEP        = 6'h08;
    localparam logic [5:0] LMS_BLOCK       = 6'h09;
    localparam logic [5:0] DWELL           = 6'h0a;
    localparam logic [5:0] GAIN_K          = 6'h0b;
    localparam logic [5:0] SETTLED_UPDATES = 6'h0c;
    localparam logic [5:0] LOCK_BITS       = 6'h0d;
    localparam logic [5:0] LOSS            = 6'h0e;
    localparam logic [5:0] OVERRIDE        = 6'h0f;
    localparam logic [5:0] OVERRIDE_CODES  = 6'h10;
    localparam logic [5:0] PIN_CODES       = 6'h20;
    localparam logic [5:0] CAL_CODES       = 6'h30;
    localparam logic [5:0] LEVELS          = 6'h38;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    logic signed [6:0] override_code [10];

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            enable           <= 1'b0;
            line_idle        <= 1'b0;
            adapt_enable     <= 1'b1;
            track_enable     <= 1'b1;
            bias_timeout     <= 16'd256;
            cal_timeout      <= 16'd512;
            adapt_timeout    <= 16'd2048;
            track_timeout    <= 16'd64;
            settle           <= 4'd8;
            level_step_adapt <= 3'd4;
            level_step_track <= 3'd0;
            h2_step_adapt    <= 3'd4;
            h2_step_track    <= 3'd0;
            level_block      <= 8'd32;
            h2_block         <= 8'd32;
            dwell            <= 8'd32;
            gain_k           <= 8'd175;
            settled_updates  <= 8'd16;
            lock_bits        <= 10'd64;
            loss_window      <= 8'd64;
            loss_errors      <= 8'd8;
            override_enable  <= '0;
            mux_override     <= 1'b0;
            fp_value         <= 1'b0;
            fm_value         <= 1'b0;
            for (int n = 0; n < 10; n++) begin
                override_code[n] <= '0;
            end
        end else if (we) begin
            case (addr)
                CTRL: begin
                    enable       <= wdata[0];
                    line_idle    <= wdata[1];
                    adapt_enable <= wdata[2];
                    track_enable <= wdata[3];
                end
                BIAS_TIMEOUT:    bias_timeout    <= wdata;
                CAL_TIMEOUT:     cal_timeout     <= wdata;
                ADAPT_TIMEOUT:   adapt_timeout   <= wdata;
                TRACK_TIMEOUT:   track_timeout   <= wdata;
                SETTLE:          settle          <= wdata[3:0];
                LMS_STEP: begin
                    level_step_adapt <= wdata[2:0];
                    h2_step_adapt    <= wdata[6:4];
                    level_step_track <= wdata[10:8];
                    h2_step_track    <= wdata[14:12];
                end
                LMS_BLOCK: begin
                    level_block <= wdata[7:0];
                    h2_block    <= wdata[15:8];
                end
                DWELL:           dwell           <= wdata[7:0];
                GAIN_K:          gain_k          <= wdata[7:0];
                SETTLED_UPDATES: settled_updates <= wdata[7:0];
                LOCK_BITS:       lock_bits       <= wdata[9:0];
                LOSS: begin
                    loss_window <= wdata[7:0];
                    loss_errors <= wdata[15:8];
                end
                OVERRIDE: begin
                    override_enable <= wdata[9:0];
                    mux_override    <= wdata[10];
                    fp_value        <= wdata[11];
                    fm_value        <= wdata[12];
                end
                default: begin
                    if ((addr >= OVERRIDE_CODES) && (addr < OVERRIDE_CODES + 6'd10)) begin
                        override_code[addr[3:0]] <= wdata[6:0];
                    end
                end
            endcase
        end
    end

    assign count_clear = we && (addr == ERROR_COUNT);

    // Bit 5 is the sign of the 6-bit h2 and offset overrides
    assign override_ea   = override_code[0];
    assign override_eb   = override_code[1];
    assign override_ee   = override_code[2];
    assign override_oa   = override_code[3];
    assign override_ob   = override_code[4];
    assign override_oe   = override_code[5];
    assign override_h2_e = override_code[6][5:0];
    assign override_h2_o = override_code[7][5:0];
    assign override_os_e = override_code[8][5:0];
    assign override_os_o = override_code[9][5:0];

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    logic [15:0] status;
    logic [15:0] pin_code [10];
    logic [15:0] cal_code [8];
    logic [15:0] level    [4];

    assign status = {1'b0, bias_ok, settled, cal_saturated, cal_busy, cal_done, no_data, locked,
                     cause, 1'b0, state};

    assign pin_code[0] = 16'(code_ea);
    assign pin_code[1] = 16'(code_eb);
    assign pin_code[2] = 16'(code_ee);
    assign pin_code[3] = 16'(code_oa);
    assign pin_code[4] = 16'(code_ob);
    assign pin_code[5] = 16'(code_oe);
    assign pin_code[6] = 16'(code_h2_e);
    assign pin_code[7] = 16'(code_h2_o);
    assign pin_code[8] = 16'(code_os_e);
    assign pin_code[9] = 16'(code_os_o);

    assign cal_code[0] = 16'(cal_ea);
    assign cal_code[1] = 16'(cal_eb);
    assign cal_code[2] = 16'(cal_ee);
    assign cal_code[3] = 16'(cal_oa);
    assign cal_code[4] = 16'(cal_ob);
    assign cal_code[5] = 16'(cal_oe);
    assign cal_code[6] = 16'(cal_os_e);
    assign cal_code[7] = 16'(cal_os_o);

    assign level[0] = 16'(level_11_e);
    assign level[1] = 16'(level_10_e);
    assign level[2] = 16'(level_11_o);
    assign level[3] = 16'(level_10_o);

    logic [3:0]  code_index;
    logic [15:0] override_read;
    logic [15:0] pin_read;
    logic [15:0] cal_read;
    logic [15:0] level_read;
    logic [15:0] read_mux;

    assign code_index    = addr[3:0];
    assign override_read = (code_index >= 4'd6) ? 16'($signed(override_code[code_index][5:0]))
                                                : 16'(override_code[code_index]);
    assign pin_read      = pin_code[code_index];
    assign cal_read      = cal_code[code_index[2:0]];
    assign level_read    = level[code_index[1:0]];

    always_comb begin
        read_mux = '0;
        case (addr)
            CTRL:            read_mux = {12'd0, track_enable, adapt_enable, line_idle, enable};
            STATUS:          read_mux = status;
            ERROR_COUNT:     read_mux = error_count;
            BIAS_TIMEOUT:    read_mux = bias_timeout;
            CAL_TIMEOUT:     read_mux = cal_timeout;
            ADAPT_TIMEOUT:   read_mux = adapt_timeout;
            TRACK_TIMEOUT:   read_mux = track_timeout;
            SETTLE:          read_mux = {12'd0, settle};
            LMS_STEP:        read_mux = {1'b0, h2_step_track, 1'b0, level_step_track,
                                         1'b0, h2_step_adapt, 1'b0, level_step_adapt};
            LMS_BLOCK:       read_mux = {h2_block, level_block};
            DWELL:           read_mux = {8'd0, dwell};
            GAIN_K:          read_mux = {8'd0, gain_k};
            SETTLED_UPDATES: read_mux = {8'd0, settled_updates};
            LOCK_BITS:       read_mux = {6'd0, lock_bits};
            LOSS:            read_mux = {loss_errors, loss_window};
            OVERRIDE:        read_mux = {3'd0, fm_value, fp_value, mux_override, override_enable};
            default: begin
                if ((addr >= OVERRIDE_CODES) && (addr < OVERRIDE_CODES + 6'd10)) begin
                    read_mux = override_read;
                end else if ((addr >= PIN_CODES) && (addr < PIN_CODES + 6'd10)) begin
                    read_mux = pin_read;
                end else if ((addr >= CAL_CODES) && (addr < CAL_CODES + 6'd8)) begin
                    read_mux = cal_read;
                end else if ((addr >= LEVELS) && (addr < LEVELS + 6'd4)) begin
                    read_mux = level_read;
                end
            end
        endcase
    end

    // The read is registered on the rising edge of CK875, so rdata leaves a
    // flop behind the word clock's tree and the address has a whole word
    // period through the read mux. A read of REG_ADDR shows one edge later.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            rdata <= '0;
        end else begin
            rdata <= read_mux;
        end
    end

endmodule
