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

    // The transistor demux launches DOUT and EOUT on CK1G75 rising, so they
    // are taken on the falling edge, half a period from either transition.
    always_ff @(negedge CK1G75 or negedge RSTN) begin
        if (!RSTN) begin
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
