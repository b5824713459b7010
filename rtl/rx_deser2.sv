// ============================================================================
// rx_deser2.sv   1:2 deserialiser, 16-bit data and error words
// ============================================================================

`timescale 1ps / 1ps

module rx_deser2 (
    input  logic        CK1G75,
    input  logic        RSTN,
    input  logic [7:0]  DOUT,
    input  logic [7:0]  EOUT,
    output logic [15:0] DATA,
    output logic [15:0] ERR,
    output logic        CK875
);

    logic [7:0] dout_last;
    logic [7:0] eout_last;
    logic       phase;
    logic [1:0] release_sync;
    logic       stage_rstn;

    // RSTN comes from the host, with no timing to CK1G75. It clears the
    // stage at once, and its release is retimed by two flops on the falling
    // edge, so the stage's flops leave reset a whole CK1G75 period before
    // the edge that first clocks them, and only these two flops see the port.
    // The second edge after release is the first to take a byte, so bytes
    // still pair from an even count of falling edges after RSTN rises.
    always_ff @(negedge CK1G75 or negedge RSTN) begin
        if (!RSTN) begin
            release_sync <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
        end
    end

    assign stage_rstn = release_sync[1];

    // The transistor demux launches DOUT and EOUT on CK1G75 rising, so they
    // are taken on the falling edge, half a period from either transition.
    always_ff @(negedge CK1G75 or negedge stage_rstn) begin
        if (!stage_rstn) begin
            dout_last <= '0;
            eout_last <= '0;
            phase     <= 1'b0;
            DATA      <= '0;
            ERR       <= '0;
        end else begin
            dout_last <= DOUT;
            eout_last <= EOUT;
            phase     <= ~phase;
            if (phase) begin
                DATA <= {DOUT, dout_last};
                ERR  <= {EOUT, eout_last};
            end
        end
    end

    // Words change as CK875 falls and are taken on its rising edge
    assign CK875 = phase;

endmodule
