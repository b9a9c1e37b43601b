`timescale 1ns/100fs

module sequencer_reset;

    localparam realtime PERIOD = 15.625;
    localparam realtime SETTLE = 0.001;     // outputs are read this long after each event
    localparam realtime CLEAR_TIME = 1.0;
    localparam realtime SLEEP_TIME = 40.0;
    localparam int WAKE_CYCLES = 24;        // 16 reset cycles, synchroniser and settling, with margin

    logic       clk;
    logic       en;
    logic [6:0] rstcnt;
    wire        bias_en;
    wire        integ_reset;
    wire        dvalid;

    // FIGURES
    // unknown_outputs is the judged count: every output read undefined or other than the
    // sequence allows, and every wake in which the sequencer does not release.
    int      unknown_outputs = 0;
    int      undefined_outputs = 0;
    int      wrong_outputs = 0;
    int      failed_wakes = 0;
    int      checked_events = 0;
    bit      checking = 1'b0;
    bit      released = 1'b0;
    bit      woke = 1'b0;

    linsd_seq dut (
        .CLK(clk),
        .EN(en),
        .RSTCNT(rstcnt),
        .bias_en(bias_en),
        .integ_reset(integ_reset),
        .dvalid(dvalid)
    );

    // CHECKS
    // The values are compared one by one because this Icarus returns 1 from
    // $isunknown on a concatenation of defined nets.
    function automatic bit defined(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic void report(input string message);
        unknown_outputs++;
        if (unknown_outputs <= 10)
            $display("at %0.3f ns: %s (en=%b bias_en=%b integ_reset=%b dvalid=%b)",
                     $realtime, message, en, bias_en, integ_reset, dvalid);
    endfunction

    task automatic check_outputs;
        checked_events++;
        if (!defined(bias_en) || !defined(integ_reset) || !defined(dvalid)) begin
            undefined_outputs++;
            report("undefined output");
        end else if (bias_en !== en) begin
            wrong_outputs++;
            report("bias_en does not follow EN");
        end else if (en === 1'b0 && (integ_reset !== 1'b1 || dvalid !== 1'b0)) begin
            wrong_outputs++;
            report("not in the sleep state while EN is low");
        end else if (dvalid === 1'b1 && integ_reset !== 1'b0) begin
            wrong_outputs++;
            report("dvalid high while the integrators are in reset");
        end else if (released && integ_reset !== 1'b0) begin
            wrong_outputs++;
            report("integ_reset rose again during the wake");
        end
        if (en === 1'b1 && integ_reset === 1'b0)
            released = 1'b1;
        if (dvalid === 1'b1)
            woke = 1'b1;
    endtask

    // Every change of an input or output is checked once the outputs have settled.
    always @(clk or en or rstcnt or bias_en or integ_reset or dvalid) begin
        if (checking) begin
            #(SETTLE);
            check_outputs();
        end
    end

    // STIMULUS
    // Every register of the sequencer starts unknown, as Icarus gives
    // 4-state variables no initial value. CLK stays unknown until the wake,
    // so no clock edge reaches the flip-flops before EN is low.
    initial begin
        rstcnt = 7'd16;
        #1 en = 1'b0;
        #(CLEAR_TIME) checking = 1'b1;
        check_outputs();
        #(SLEEP_TIME);

        clk = 1'b1;
        #(PERIOD / 4) en = 1'b1;
        repeat (WAKE_CYCLES) begin
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4);
        end
        #(SETTLE);
        check_outputs();
        checking = 1'b0;

        if (!released || !woke || integ_reset !== 1'b0 || dvalid !== 1'b1) begin
            failed_wakes++;
            report($sformatf("the wake did not complete in %0d cycles", WAKE_CYCLES));
        end
        $display("checked_events = %0d", checked_events);
        $display("undefined_outputs = %0d", undefined_outputs);
        $display("wrong_outputs = %0d", wrong_outputs);
        $display("failed_wakes = %0d", failed_wakes);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
