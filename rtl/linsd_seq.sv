// Wake-up sequencer for linsd, clocked on the falling edge of CLK.

module linsd_seq (
    input  logic       CLK,
    input  logic       EN,
    input  logic [6:0] RSTCNT,
    output logic       bias_en,
    output logic       integ_reset,
    output logic       dvalid
);

    localparam logic [6:0] COUNT_MIN = 7'd16;
    localparam logic [6:0] COUNT_MAX = 7'd120;

    logic [1:0] sync;       // EN synchroniser
    logic [6:0] remaining;  // reset cycles left
    logic       settle;     // first cycle after release
    logic [6:0] limited;

    assign bias_en = EN;

    // RESET LENGTH
    always_comb begin
        if (RSTCNT < COUNT_MIN)
            limited = COUNT_MIN;
        else if (RSTCNT > COUNT_MAX)
            limited = COUNT_MAX;
        else
            limited = RSTCNT;
    end

    // SEQUENCE
    // EN low clears every flip-flop without waiting for a clock edge, because
    // the hub may stop CLK in the cycle in which EN falls.
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            sync        <= 2'b00;
            remaining   <= '0;
            integ_reset <= 1'b1;
            settle      <= 1'b0;
            dvalid      <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            if (!sync[1])
                remaining <= limited;
            else if (integ_reset)
                remaining <= remaining - 7'd1;

            if (sync[1] && integ_reset && remaining == 7'd1)
                integ_reset <= 1'b0;

            settle <= !integ_reset;
            dvalid <= settle;
        end
    end

endmodule
