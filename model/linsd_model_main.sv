// Standalone run of the loop model behind the wake-up sequencer, writing the bits that the hub reads.

`timescale 1ns / 1fs

module linsd_model_main;

    localparam real PI = 3.141592653589793;
    localparam int EN_CYCLES = 3;           // CLK cycles before EN rises
    localparam int SPARE_CYCLES = 200;      // beyond the wake-up and the record, before giving up

    logic clk = 1'b0;
    logic en = 1'b0;
    wire  bias_en;
    wire  integ_reset;
    wire  dvalid;
    wire  dout;
    real  u = 0.0;

    linsd_seq sequencer (
        .CLK(clk),
        .EN(en),
        .RSTCNT(7'd16),
        .bias_en(bias_en),
        .integ_reset(integ_reset),
        .dvalid(dvalid)
    );

    linsd_loop loop (
        .clk(clk),
        .integ_reset(integ_reset),
        .u(u),
        .dout(dout)
    );

    // RUN SETTINGS
    int    settle, count, tone_bin;
    real   amplitude, phase;
    string out_path;

    int    valid_bits = 0;
    bit    done = 1'b0;
    byte unsigned record [];

    task automatic require_int(input string name, output int value);
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "linsd_model_main: +%s= is missing", name);
    endtask

    task automatic require_real(input string name, output real value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "linsd_model_main: +%s= is missing", name);
        if ($sscanf(text, "%f", value) != 1 || value != value || value > 1e300 || value < -1e300)
            $fatal(1, "linsd_model_main: +%s=%s is not a finite number", name, text);
    endtask

    // Input at a time in periods from the start of the run, half a period before the first edge.
    function automatic real input_at(input real periods);
        if (tone_bin == 0) return amplitude;
        return amplitude * $sin(2.0 * PI * tone_bin * periods / count + phase);
    endfunction

    // HUB
    // DOUT and DVALID change after the falling edge and are read at the rising edge.
    always @(posedge clk) begin
        if (dvalid === 1'b1 && !done) begin
            if (dout !== 1'b0 && dout !== 1'b1)
                $fatal(1, "linsd_model_main: DOUT is unknown with DVALID high");
            if (valid_bits >= settle)
                record[valid_bits - settle] = {7'd0, dout};
            valid_bits++;
            if (valid_bits == settle + count) done = 1'b1;
        end
    end

    // CLOCK AND INPUT
    // u moves a quarter period before each edge, so that the model reads at every edge the value
    // that belongs to it.
    initial begin
        real quarter;
        int  edges, limit;
        int  file;

        loop.load_plusargs();
        require_int("settle", settle);
        require_int("count", count);
        require_int("tone_bin", tone_bin);
        require_real("amplitude", amplitude);
        require_real("phase", phase);
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "linsd_model_main: +out= is missing");
        if (settle < 0 || count < 1 || tone_bin < 0 || 2 * tone_bin >= count)
            $fatal(1, "linsd_model_main: settle %0d, count %0d and tone_bin %0d do not make a record",
                   settle, count, tone_bin);
        record = new[count];

        quarter = 0.25e9 / loop.clock_hz;
        limit = 2 * (EN_CYCLES + 16 + settle + count + SPARE_CYCLES);
        edges = 0;
        while (!done) begin
            #(quarter) u = input_at((edges + 1) / 2.0);
            if (edges == 2 * EN_CYCLES) en = 1'b1;
            #(quarter) clk = ~clk;
            edges++;
            if (edges > limit)
                $fatal(1, "linsd_model_main: %0d bits read after %0d edges, %0d wanted",
                       valid_bits, edges, settle + count);
        end

        // BITS
        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "linsd_model_main: cannot write %s", out_path);
        $fwrite(file, "linsd_model bits %0d\n", count);
        foreach (record[i])
            $fwrite(file, "%0d", record[i]);
        $fwrite(file, "\nend\n");
        $fclose(file);
        $finish;
    end

endmodule
