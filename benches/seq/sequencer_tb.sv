`timescale 1ns / 1fs

module sequencer_tb;

    localparam realtime PERIOD = 15.625;        // 64 MHz
    localparam realtime SAMPLE_DELAY = 0.1;
    localparam int SYNC_CYCLES = 2;
    localparam int SETTLE_CYCLES = 2;
    localparam realtime WAKE_LIMIT = 2000.0;

    localparam int TRIANGLE_BITS = 256;
    localparam int WEIGHT_SUM = (TRIANGLE_BITS / 2) * (TRIANGLE_BITS / 2 + 1);  // of min(k, 257 - k)
    localparam real UNIT_VOLTS = 0.4;           // differential, one U
    localparam real FULL_SCALE_VOLTS = 0.8;
    localparam real DC_LIMIT_PCT = 1.5;

    logic       clk;
    logic       en = 1'b1;
    logic [6:0] rstcnt;
    wire        bias_en;
    wire        integ_reset;
    wire        dvalid;
    wire        loop_reset;
    wire        dout;
    real        u = 0.0;

    logic [6:0] codes [5] = '{7'd0, 7'd1, 7'd48, 7'd122, 7'd127};
    int         limited_counts [5] = '{16, 16, 48, 120, 120};

    int      errors = 0;
    bit      clock_running = 1'b0;
    int      falling_edges = 0;
    int      dvalid_rises = 0;
    realtime last_fall = -1.0;
    realtime last_en_change = -1.0;
    realtime en_to_dvalid;

    int      run_bits = 0;                      // read in the present DVALID stretch, up to 256
    int      weighted_sum = 0;
    string   run_text = "";
    int      dc_wakes = 0;

    linsd_seq dut (
        .CLK(clk),
        .EN(en),
        .RSTCNT(rstcnt),
        .bias_en(bias_en),
        .integ_reset(integ_reset),
        .dvalid(dvalid)
    );

    // LOOP
    // The loop is held while BIAS_EN is low as well, as linsd_core holds it in sleep. A sequencer
    // that misses the fall of EN is then counted by the checks below instead of stopping the model
    // at the next gap in CLK.
    assign loop_reset = integ_reset || !bias_en;

    linsd_loop loop (
        .clk(clk),
        .integ_reset(loop_reset),
        .u(u),
        .dout(dout)
    );

    // tt values from the block runs of `signoff sim signoff/linsd.toml model --corner tt` at commit
    // ed44e96 with uncommitted changes, first integrator extracted and the other cells schematic
    // (runs/model/params_tt.txt). Noise is off, as in the transistor DC bench.
    task automatic configure_loop();
        loop.clock_hz = 64000000.0;
        loop.a1 = 0.473786741572608;
        loop.dc_gain1 = 242.8918931746558;
        loop.lag1_ns = 0.8969533227939728;
        loop.a2 = 0.3389625801518283;
        loop.dc_gain2 = 184.43944005462345;
        loop.lag2_ns = 0.5262089548398999;
        loop.g = 0.0018615197479152138;
        loop.weight_x1 = 0.1696514;
        loop.weight_x2 = 0.2074972;
        loop.weight_direct = 0.04580840279000267;
        loop.sum_tau_ns = 0.150882;
        loop.quant_delay_ns = 7.978479960853844;
        loop.dac_delay_ns = 0.16325272252254058;
        loop.dac_edge_ns = 0.1795328108102627;
        loop.dac_high = 0.9919900549569581;
        loop.dac_low = -0.9919900549069576;
        loop.noise_density = 9.204313429855065e-08;
        loop.noise_on = 1'b0;
        loop.seed = 0;
        loop.configure();
    endtask

    // CLOCK
    // A stop request takes effect at the end of the current cycle, which
    // leaves CLK low.
    always begin
        if (clock_running) begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end else begin
            @(clock_running);
        end
    end

    // MONITORS
    always @(negedge clk) begin
        falling_edges++;
        last_fall = $realtime;
    end

    always @(posedge dvalid)
        dvalid_rises++;

    always @(integ_reset or dvalid) begin
        if ($realtime > 0 && $realtime != last_fall && $realtime != last_en_change)
            fail($sformatf("output changed at %0.3f ns without a falling CLK or EN edge", $realtime));
    end

    always @(bias_en) begin
        if ($realtime > 0 && $realtime != last_en_change)
            fail($sformatf("bias_en changed at %0.3f ns without an EN edge", $realtime));
    end

    // HUB
    // DOUT and DVALID change after the falling edge and are read at the rising edge. Each DVALID
    // stretch starts a new record of its first 256 bits as +-1, triangularly weighted.
    always @(posedge clk) begin
        int weight;
        if (!dvalid) begin
            run_bits = 0;
            weighted_sum = 0;
            run_text = "";
        end else if (run_bits < TRIANGLE_BITS) begin
            run_bits++;
            weight = run_bits < TRIANGLE_BITS + 1 - run_bits ? run_bits : TRIANGLE_BITS + 1 - run_bits;
            weighted_sum += dout ? weight : -weight;
            run_text = {run_text, dout ? "1" : "0"};
        end
    end

    // EN
    // EN is driven through drive_en(), which notes the time before the change. Verilator may run
    // the bias_en and integ_reset monitors before a monitor on EN itself.
    task automatic drive_en(input logic level);
        last_en_change = $realtime;
        en = level;
    endtask

    // CHECKS
    function automatic void fail(input string message);
        errors++;
        $display("FAIL %s", message);
    endfunction

    task automatic check_sleep(input string label);
        if (bias_en != 1'b0 || integ_reset != 1'b1 || dvalid != 1'b0)
            fail($sformatf("%s: sleep outputs bias_en=%b integ_reset=%b dvalid=%b at %0.3f ns",
                           label, bias_en, integ_reset, dvalid, $realtime));
    endtask

    // Raises EN at the current time and follows the sequence edge by edge.
    // The reset cycles are counted from the edge at which the synchroniser
    // output rises, which is the second falling edge after EN.
    task automatic wake(input logic [6:0] code, input int expected, input string label,
                        input bit change_code);
        int edges_at_rise;
        int edge_number;
        int release_edge;
        int valid_edge;
        int rises_at_start;
        realtime rise_time;

        rstcnt = code;
        drive_en(1'b1);
        rise_time = $realtime;
        edges_at_rise = falling_edges;
        rises_at_start = dvalid_rises;
        release_edge = -1;
        valid_edge = -1;

        #(SAMPLE_DELAY);
        if (bias_en != 1'b1 || integ_reset != 1'b1 || dvalid != 1'b0)
            fail($sformatf("%s: outputs bias_en=%b integ_reset=%b dvalid=%b just after EN rose",
                           label, bias_en, integ_reset, dvalid));

        repeat (expected + SYNC_CYCLES + SETTLE_CYCLES + 4) begin
            @(negedge clk);
            #(SAMPLE_DELAY);
            edge_number = falling_edges - edges_at_rise;

            // a change of RSTCNT after the synchroniser edge must be ignored
            if (change_code && edge_number == SYNC_CYCLES + 1)
                rstcnt = ~code;

            if (bias_en != 1'b1)
                fail($sformatf("%s: bias_en low after edge %0d", label, edge_number));

            if (release_edge < 0 && integ_reset == 1'b0)
                release_edge = edge_number;
            else if (release_edge >= 0 && integ_reset != 1'b0)
                fail($sformatf("%s: integ_reset rose again after edge %0d", label, edge_number));

            if (valid_edge < 0 && dvalid == 1'b1) begin
                valid_edge = edge_number;
                en_to_dvalid = $realtime - SAMPLE_DELAY - rise_time;
            end else if (valid_edge >= 0 && dvalid != 1'b1) begin
                fail($sformatf("%s: dvalid fell after edge %0d", label, edge_number));
            end
        end

        if (release_edge < 0) begin
            fail($sformatf("%s: integ_reset never released", label));
        end else if (release_edge - SYNC_CYCLES != expected) begin
            fail($sformatf("%s: %0d reset cycles after the synchroniser, expected %0d",
                           label, release_edge - SYNC_CYCLES, expected));
        end

        if (valid_edge < 0) begin
            fail($sformatf("%s: dvalid never rose", label));
        end else if (release_edge >= 0 && valid_edge - release_edge != SETTLE_CYCLES) begin
            fail($sformatf("%s: dvalid rose %0d cycles after release, expected %0d",
                           label, valid_edge - release_edge, SETTLE_CYCLES));
        end

        if (dvalid_rises - rises_at_start != 1)
            fail($sformatf("%s: dvalid rose %0d times", label, dvalid_rises - rises_at_start));

        if (valid_edge >= 0 && en_to_dvalid > WAKE_LIMIT)
            fail($sformatf("%s: EN to dvalid %0.3f ns", label, en_to_dvalid));

        $display("%s: RSTCNT=%0d, %0d reset cycles after the synchroniser, dvalid %0d cycles after release, EN to dvalid %0.3f ns",
                 label, code, release_edge - SYNC_CYCLES, valid_edge - release_edge, en_to_dvalid);
    endtask

    task automatic sleep_mid_cycle(input string label);
        @(posedge clk);
        #(PERIOD / 4) drive_en(1'b0);
        #(SAMPLE_DELAY);
        check_sleep(label);
        repeat (3) @(negedge clk);
        #(SAMPLE_DELAY);
        check_sleep(label);
    endtask

    // One wake-up at the default count with a DC input of level U, whose first 256 bits with
    // DVALID high are decoded as the hub decodes them.
    task automatic dc_wake(input real level, input string label);
        int  edges;
        real mean, vin, error_pct;

        u = level;
        @(posedge clk);
        #(PERIOD / 4);
        wake(7'd16, 16, label, 1'b0);

        edges = 0;
        while (run_bits < TRIANGLE_BITS && edges < TRIANGLE_BITS) begin
            @(posedge clk);
            #(SAMPLE_DELAY);
            edges++;
        end
        dc_wakes++;
        if (run_bits < TRIANGLE_BITS) begin
            fail($sformatf("%s: %0d bits with DVALID high, %0d needed", label, run_bits, TRIANGLE_BITS));
        end else begin
            mean = real'(weighted_sum) / WEIGHT_SUM;
            vin = UNIT_VOLTS * level;
            error_pct = (UNIT_VOLTS * mean - vin) / FULL_SCALE_VOLTS * 100.0;
            if (error_pct < 0.0)
                error_pct = -error_pct;
            if (error_pct > DC_LIMIT_PCT)
                fail($sformatf("%s: DC-mean error %0.4f %%FS", label, error_pct));
            $display("%s: bits %s", label, run_text);
            $display("dc_mean_%0d = %0.5f", dc_wakes, mean);
            $display("dc_vin_%0d = %0.5f", dc_wakes, vin);
            $display("dc_error_%0d_pct = %0.4f", dc_wakes, error_pct);
        end
        sleep_mid_cycle($sformatf("sleep after %s", label));
    endtask

    // SEQUENCE
    initial begin : stimulus
        int edges_before;
        realtime expected_time;

        configure_loop();

        // Power-up without a clock edge. Verilator has no unknown level, so
        // EN starts high and falls, and the sequencer_reset bench in Icarus
        // checks the outputs for unknowns.
        #1 drive_en(1'b0);
        rstcnt = 7'd48;
        #1 clk = 1'b1;
        #(SAMPLE_DELAY);
        check_sleep("power-up");
        #50;
        check_sleep("power-up, 50 ns later");
        if (falling_edges != 0)
            fail("power-up: a falling CLK edge was seen");

        // RSTCNT limits
        clock_running = 1'b1;
        repeat (4) @(negedge clk);
        foreach (codes[i]) begin
            @(posedge clk);
            #(PERIOD / 4);
            wake(codes[i], limited_counts[i], $sformatf("rstcnt %0d", codes[i]), codes[i] == 7'd48);
            sleep_mid_cycle($sformatf("sleep after rstcnt %0d", codes[i]));
        end

        // CLK stopped in the cycle in which EN falls
        @(posedge clk);
        #(PERIOD / 4);
        wake(7'd20, 20, "before clock stop", 1'b0);
        @(negedge clk);
        clock_running = 1'b0;
        #3 drive_en(1'b0);
        #(SAMPLE_DELAY);
        check_sleep("EN low with CLK stopped");
        edges_before = falling_edges;
        #500;
        check_sleep("500 ns of sleep with CLK stopped");
        if (falling_edges != edges_before)
            fail("clock stop: CLK kept running");
        clock_running = 1'b1;
        #5;
        wake(7'd16, 16, "wake 5 ns after CLK restart", 1'b0);

        // 10 ns EN low pulse during conversion
        repeat (3) @(negedge clk);
        @(posedge clk);
        #2 drive_en(1'b0);
        #(SAMPLE_DELAY);
        check_sleep("10 ns EN low pulse");
        #(10.0 - SAMPLE_DELAY);
        wake(7'd16, 16, "wake after 10 ns EN low pulse", 1'b0);
        sleep_mid_cycle("sleep after EN pulse");

        // EN to dvalid at RSTCNT=48, EN just after a falling edge
        @(negedge clk);
        #0.01;
        wake(7'd48, 48, "wake time", 1'b0);
        expected_time = (48 + SYNC_CYCLES + SETTLE_CYCLES) * PERIOD - 0.01;
        if (en_to_dvalid < expected_time - 0.001 || en_to_dvalid > expected_time + 0.001)
            fail($sformatf("EN to dvalid %0.3f ns, expected %0.3f ns", en_to_dvalid, expected_time));
        $display("en_to_dvalid_ns = %0.3f", en_to_dvalid);
        sleep_mid_cycle("sleep after wake time");

        // DC input at +-0.2 V through the loop
        dc_wake(0.5, "dc +0.2 V");
        dc_wake(-0.5, "dc -0.2 V");

        $display("errors = %0d", errors);
        $finish(0);
    end

    initial begin
        #100us;
        $display("sequencer_tb: time-out");
        $fatal(1);
    end

endmodule
