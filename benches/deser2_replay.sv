// ============================================================================
// deser2_replay.sv   rx_deser2 driven by levels recorded from a lane run
// ============================================================================

`timescale 1ps / 1fs

module deser2_replay;

    logic        CK1G75;
    logic        RSTN;
    logic [7:0]  DOUT;
    logic [7:0]  EOUT;
    logic [15:0] DATA;
    logic [15:0] ERR;
    logic        CK875;

    rx_deser2 stage (
        .CK1G75 (CK1G75),
        .RSTN   (RSTN),
        .DOUT   (DOUT),
        .EOUT   (EOUT),
        .DATA   (DATA),
        .ERR    (ERR),
        .CK875  (CK875)
    );

    string       events_name;
    string       words_name;
    integer      events;
    integer      words;
    integer      found;
    real         at;
    logic [17:0] level;

    // Inputs
    // Each line of the events file is a time in ps and the 18 input levels
    // {CK1G75, RSTN, DOUT, EOUT} in hex; the last line marks the record's end.
    initial begin
        if (!$value$plusargs("events=%s", events_name) || !$value$plusargs("words=%s", words_name)) begin
            $display("deser2_replay: +events= and +words= are both needed");
            $finish;
        end
        events = $fopen(events_name, "r");
        words  = $fopen(words_name, "w");
        if (events == 0 || words == 0) begin
            $display("deser2_replay: cannot open %s or %s", events_name, words_name);
            $finish;
        end
        found = $fscanf(events, "%f %h\n", at, level);
        while (found == 2) begin
            if (at > $realtime)
                #(at - $realtime);
            {CK1G75, RSTN, DOUT, EOUT} = level;
            found = $fscanf(events, "%f %h\n", at, level);
        end
        #1;
        $fdisplay(words, "end %0.3f", $realtime);
        $fclose(words);
        $finish;
    end

    // Outputs, once settled in each time step
    always @(CK875 or DATA or ERR)
        $fstrobe(words, "%0.3f %b %h %h", $realtime, CK875, DATA, ERR);

endmodule
