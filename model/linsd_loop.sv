// Real-number model of the linsd loop, advanced by half a clock period at every CLK edge.

`timescale 1ns / 1fs

module linsd_loop #(
    parameter int SUBSTEPS = 16             // per half period
) (
    input  logic clk,
    input  logic integ_reset,
    input  real  u,                         // input in U (0.4 V differential)
    output logic dout
);

    localparam int STATES = 5;              // v1, x1, v2, x2, sum node without the direct path
    localparam int SLOTS = 16;              // DAC transitions in flight
    localparam real SETTLED_TAUS = 40.0;    // sum-node time constants after which an edge is history
    localparam real PI = 3.141592653589793;

    // LOOP PARAMETERS
    // load_plusargs() sets them all and calls configure(). A bench may instead assign them
    // hierarchically and call configure() itself.
    real clock_hz;
    real a1, dc_gain1, lag1_ns;
    real a2, dc_gain2, lag2_ns;
    real g;
    real weight_x1, weight_x2, weight_direct, sum_tau_ns;
    real quant_delay_ns, dac_delay_ns, dac_edge_ns;
    real dac_high, dac_low;
    real noise_density;                     // U per sqrt(Hz), one-sided
    bit  noise_on;
    longint unsigned seed;

    // DERIVED
    bit  configured = 1'b0;
    real half_ns, step_ns, feedback_delay_ns, noise_sigma;
    real phi [STATES][STATES];              // state transition over one substep
    real gamma [STATES];                    // response to a constant unit input over one substep

    // STATE
    real state [STATES];
    real u_last;
    longint edge_index;                     // edges since release, sets the model's own time
    real last_edge_time;
    logic clk_last = 1'b0;
    bit  running;
    bit  decided;
    logic decision;

    // Feedback f is feedback_base plus a linear ramp for each transition still in flight.
    real feedback_base;
    real feedback_target;
    real ramp_start [SLOTS];
    real ramp_step [SLOTS];
    int  ramps;

    longint unsigned random_state;
    bit  spare_ready;
    real spare;

    // The flip-flop holds Q low in power-down.
    initial dout = 1'b0;

    // PARAMETER INPUT
    task automatic require_real(input string name, output real value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "linsd_loop: +%s= is missing", name);
        if ($sscanf(text, "%f", value) != 1 || value != value || value > 1e300 || value < -1e300)
            $fatal(1, "linsd_loop: +%s=%s is not a finite number", name, text);
    endtask

    task automatic load_plusargs();
        int flag;
        require_real("clock_hz", clock_hz);
        require_real("a1", a1);
        require_real("dc_gain1", dc_gain1);
        require_real("lag1_ns", lag1_ns);
        require_real("a2", a2);
        require_real("dc_gain2", dc_gain2);
        require_real("lag2_ns", lag2_ns);
        require_real("g", g);
        require_real("weight_x1", weight_x1);
        require_real("weight_x2", weight_x2);
        require_real("weight_direct", weight_direct);
        require_real("sum_tau_ns", sum_tau_ns);
        require_real("quant_delay_ns", quant_delay_ns);
        require_real("dac_delay_ns", dac_delay_ns);
        require_real("dac_edge_ns", dac_edge_ns);
        require_real("dac_high", dac_high);
        require_real("dac_low", dac_low);
        require_real("noise_density", noise_density);
        if (!$value$plusargs("noise=%d", flag) || (flag != 0 && flag != 1))
            $fatal(1, "linsd_loop: +noise= must be 0 or 1");
        noise_on = flag[0];
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "linsd_loop: +seed= is missing");
        configure();
    endtask

    // SETUP
    task automatic configure();
        if (!(clock_hz > 0.0) || !(a1 > 0.0) || !(a2 > 0.0) || !(dc_gain1 > 0.0) || !(dc_gain2 > 0.0))
            $fatal(1, "linsd_loop: clock_hz, a1, a2, dc_gain1 and dc_gain2 must be positive");
        if (lag1_ns < 0.0 || lag2_ns < 0.0 || sum_tau_ns < 0.0 || dac_edge_ns < 0.0 || noise_density < 0.0)
            $fatal(1, "linsd_loop: lags, sum_tau_ns, dac_edge_ns and noise_density must not be negative");
        if (quant_delay_ns + dac_delay_ns < 0.0)
            $fatal(1, "linsd_loop: the feedback would arrive before the decision");

        half_ns = 0.5e9 / clock_hz;
        step_ns = half_ns / SUBSTEPS;
        feedback_delay_ns = quant_delay_ns + dac_delay_ns;
        if (feedback_delay_ns + dac_edge_ns > (SLOTS - 2) * half_ns)
            $fatal(1, "linsd_loop: feedback delay beyond %0d half periods", SLOTS - 2);
        noise_sigma = noise_density * $sqrt(1.0 / (2.0 * step_ns * 1e-9));
        discretise();
        random_state = seed;
        spare_ready = 1'b0;
        clear();
        configured = 1'b1;
    endtask

    // Exact solution over one substep of the linear system driven by a constant input q = u + n - f,
    // from the exponential of the augmented matrix [A B; 0 0] h. A zero lag copies the row of the
    // node it follows, so that the two stay equal.
    task automatic discretise();
        real m [STATES + 1][STATES + 1];
        real power [STATES + 1][STATES + 1];
        real result [STATES + 1][STATES + 1];
        real scratch [STATES + 1][STATES + 1];
        real period_ns, norm, row, factor;
        int squarings;

        period_ns = 2.0 * half_ns;
        foreach (m[i, j]) m[i][j] = 0.0;

        m[0][0] = -a1 / (period_ns * dc_gain1);
        m[0][3] = -g / period_ns;
        m[0][STATES] = a1 / period_ns;

        if (lag1_ns > 0.0) begin
            m[1][0] = 1.0 / lag1_ns;
            m[1][1] = -1.0 / lag1_ns;
        end else
            for (int j = 0; j <= STATES; j++) m[1][j] = m[0][j];

        m[2][1] = a2 / period_ns;
        m[2][2] = -a2 / (period_ns * dc_gain2);

        if (lag2_ns > 0.0) begin
            m[3][2] = 1.0 / lag2_ns;
            m[3][3] = -1.0 / lag2_ns;
        end else
            for (int j = 0; j <= STATES; j++) m[3][j] = m[2][j];

        if (sum_tau_ns > 0.0) begin
            m[4][1] = weight_x1 / sum_tau_ns;
            m[4][3] = weight_x2 / sum_tau_ns;
            m[4][4] = -1.0 / sum_tau_ns;
        end

        // scaling and squaring
        norm = 0.0;
        foreach (m[i]) begin
            row = 0.0;
            foreach (m[i][j]) row += (m[i][j] < 0.0 ? -m[i][j] : m[i][j]) * step_ns;
            if (row > norm) norm = row;
        end
        squarings = 0;
        while (norm > 0.125 && squarings < 80) begin
            norm = norm / 2.0;
            squarings++;
        end
        if (squarings == 80)
            $fatal(1, "linsd_loop: a time constant is too short for the substep");
        factor = step_ns / (2.0 ** squarings);

        foreach (result[i, j]) begin
            result[i][j] = (i == j) ? 1.0 : 0.0;
            power[i][j] = (i == j) ? 1.0 : 0.0;
        end
        for (int term = 1; term <= 20; term++) begin
            foreach (scratch[i, j]) begin
                scratch[i][j] = 0.0;
                for (int k = 0; k <= STATES; k++) scratch[i][j] += power[i][k] * m[k][j] * factor;
                scratch[i][j] = scratch[i][j] / term;
            end
            foreach (power[i, j]) begin
                power[i][j] = scratch[i][j];
                result[i][j] += scratch[i][j];
            end
        end
        for (int pass = 0; pass < squarings; pass++) begin
            foreach (scratch[i, j]) begin
                scratch[i][j] = 0.0;
                for (int k = 0; k <= STATES; k++) scratch[i][j] += result[i][k] * result[k][j];
            end
            foreach (result[i, j]) result[i][j] = scratch[i][j];
        end

        foreach (phi[i, j]) phi[i][j] = result[i][j];
        foreach (gamma[i]) gamma[i] = result[i][STATES];
    endtask

    task automatic clear();
        foreach (state[i]) state[i] = 0.0;
        feedback_base = 0.0;
        feedback_target = 0.0;
        ramps = 0;
        edge_index = 0;
        running = 1'b0;
        decided = 1'b0;
    endtask

    // NOISE
    // splitmix64 and Box-Muller, so that a seed gives the same run with any simulator.
    function automatic real uniform();
        longint unsigned z;
        random_state += 64'h9E37_79B9_7F4A_7C15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) * (2.0 ** -53);
    endfunction

    function automatic real gaussian();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // FEEDBACK SHAPE
    function automatic real expm1(input real x);
        if (x < 1e-5 && x > -1e-5)
            return x + x * x / 2.0 + x * x * x / 6.0;
        return $exp(x) - 1.0;
    endfunction

    // Integral of a unit ramp from 0 at start to 1 at start + dac_edge_ns, from start to t.
    function automatic real ramp_area(input real t, input real start);
        real x;
        x = t - start;
        if (x <= 0.0) return 0.0;
        if (x < dac_edge_ns) return x * x / (2.0 * dac_edge_ns);
        return x - dac_edge_ns / 2.0;
    endfunction

    // The same ramp through the sum node's pole, at t.
    function automatic real ramp_at_sum(input real t, input real start);
        real x, tau, width;
        x = t - start;
        tau = sum_tau_ns;
        width = dac_edge_ns;
        if (x <= 0.0) return 0.0;
        if (tau == 0.0) return (x < width) ? x / width : 1.0;
        if (width == 0.0) return -expm1(-x / tau);
        if (x < width) return (x + tau * expm1(-x / tau)) / width;
        return 1.0 + (tau / width) * $exp(-(x - width) / tau) * expm1(-width / tau);
    endfunction

    function automatic real feedback_mean(input real t0, input real t1);
        real total;
        total = feedback_base;
        for (int k = 0; k < ramps; k++)
            if (t1 > ramp_start[k])
                total += ramp_step[k] * (ramp_area(t1, ramp_start[k]) - ramp_area(t0, ramp_start[k])) / (t1 - t0);
        return total;
    endfunction

    function automatic real feedback_at_sum(input real t);
        real total;
        total = feedback_base;
        for (int k = 0; k < ramps; k++)
            total += ramp_step[k] * ramp_at_sum(t, ramp_start[k]);
        return total;
    endfunction

    // HALF PERIOD
    task automatic integrate();
        real start, t0, share, q;
        real next [STATES];
        start = edge_index * half_ns;
        for (int i = 0; i < SUBSTEPS; i++) begin
            t0 = start + i * step_ns;
            share = (i + 0.5) / SUBSTEPS;
            q = u_last + (u - u_last) * share - feedback_mean(t0, t0 + step_ns);
            if (noise_on)
                q += noise_sigma * gaussian();
            foreach (next[r]) begin
                next[r] = gamma[r] * q;
                for (int c = 0; c < STATES; c++) next[r] += phi[r][c] * state[c];
            end
            foreach (state[r]) state[r] = next[r];
        end
    endtask

    task automatic decide();
        real now, sum_node, level;
        int kept;
        now = edge_index * half_ns;
        if (sum_tau_ns > 0.0)
            sum_node = state[4];
        else
            sum_node = weight_x1 * state[1] + weight_x2 * state[3];
        sum_node -= weight_direct * feedback_at_sum(now);
        decision = (sum_node > 0.0);
        decided = 1'b1;

        // ramps that have settled at the sum node join the base
        kept = 0;
        for (int k = 0; k < ramps; k++) begin
            if (ramp_start[k] + dac_edge_ns + SETTLED_TAUS * sum_tau_ns <= now)
                feedback_base += ramp_step[k];
            else begin
                ramp_start[kept] = ramp_start[k];
                ramp_step[kept] = ramp_step[k];
                kept++;
            end
        end
        ramps = kept;

        level = decision ? dac_high : dac_low;
        if (level != feedback_target) begin
            if (ramps == SLOTS)
                $fatal(1, "linsd_loop: more than %0d DAC transitions in flight", SLOTS);
            ramp_start[ramps] = now + feedback_delay_ns - dac_edge_ns / 2.0;
            ramp_step[ramps] = level - feedback_target;
            ramps++;
            feedback_target = level;
        end
    endtask

    // CLOCK EDGES
    // Each edge closes the half period before it, with integ_reset and u as they stand at the edge.
    // The sequencer changes integ_reset by a non-blocking assignment on the falling edge, so this
    // block still sees the old level there, which is the one that held over that half period.
    always @(clk) begin
        if ((clk === 1'b1 && clk_last === 1'b0) || (clk === 1'b0 && clk_last === 1'b1)) begin
            if (integ_reset !== 1'b0) begin
                if (configured) clear();
            end else begin
                if (!configured)
                    $fatal(1, "linsd_loop: released before configure()");
                if (running && ($realtime - last_edge_time > 1.01 * half_ns || $realtime - last_edge_time < 0.99 * half_ns))
                    $fatal(1, "linsd_loop: %0.4f ns between clock edges where clock_hz gives %0.4f",
                           $realtime - last_edge_time, half_ns);
                running = 1'b1;
                integrate();
                edge_index++;
                if (clk === 1'b1)
                    decide();
                else if (decided)
                    dout <= decision;
            end
            last_edge_time = $realtime;
            u_last = u;
        end
        clk_last = clk;
    end

endmodule
