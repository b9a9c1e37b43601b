`timescale 1ns/100fs

module sequencer_reset;

    localparam realtime PERIOD = 15.625;
    localparam realtime SAMPLE_STEP = 0.25;
    localparam realtime CLEAR_TIME = 1.0;
    localparam realtime SLEEP_TIME = 40.0;
    localparam int WAKE_CYCLES = 24;        // 16 reset cycles, synchroniser and settling, with margin

    logic       clk;
    logic       en;
    logic [6:0] rstcnt;
    wire        bias_en;
    wire        integ_reset;
    wire        dvalid;

    int      unknown_outputs = 0;
    int      sample_points = 0;
    bit      sampling = 1'b0;
    bit      woke = 1'b0;

    linsd_seq dut (
        .CLK(clk),
        .EN(en),
        .RSTCNT(rstcnt),
        .bias_en(bias_en),
        .integ_reset(integ_reset),
        .dvalid(dvalid)
    );

    // SAMPLING
    // The values are compared one by one because this Icarus returns 1 from
    // $isunknown on a concatenation of defined nets.
    function automatic bit defined(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    always begin
        wait (sampling);
        sample_points++;
        if (!defined(bias_en) || !defined(integ_reset) || !defined(dvalid)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("unknown output at %0.2f ns: bias_en=%b integ_reset=%b dvalid=%b",
                     $realtime, bias_en, integ_reset, dvalid);
        end
        #(SAMPLE_STEP);
    end

    always @(posedge dvalid)
        woke = 1'b1;

    // STIMULUS
    // Every register of the sequencer starts unknown, as Icarus gives
    // 4-state variables no initial value. CLK stays unknown until the wake,
    // so no clock edge reaches the flip-flops before EN is low.
    initial begin
        rstcnt = 7'd16;
        #1 en = 1'b0;
        #(CLEAR_TIME) sampling = 1'b1;
        #(SLEEP_TIME);

        clk = 1'b1;
        #(PERIOD / 4) en = 1'b1;
        repeat (WAKE_CYCLES) begin
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4);
        end
        sampling = 1'b0;

        if (!woke)
            $display("dvalid did not rise in the wake");
        $display("sample_points = %0d", sample_points);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
