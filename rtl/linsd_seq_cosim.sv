// Wrapper of linsd_seq for ngspice d_cosim, starting from a seeded random state.

// ngspice can reject an analog step after the Verilog side has moved on, and the Icarus shim
// reports a step back of more than one tick as an error. The 10 ps tick absorbs the 5 ps steps
// back that were seen at the sequencer's output edges.
`timescale 1ns/10ps

module linsd_seq_cosim (
    input  logic [8:0] pins_in,    // CLK, EN, RSTCNT[6:0]
    output logic [2:0] pins_out    // bias_en, integ_reset, dvalid
);

    // The draw from this seed is an awake state (sync 11, dvalid high,
    // integ_reset low), which only a working EN clear can remove.
    localparam int START_STATE_SEED = 365;
    localparam realtime POWER_UP_TIME = 0.01;

    logic started = 1'b0;
    int   seed;
    logic [31:0] state;

    // POWER-UP
    // The flip-flops take a random state at time 0, as in a powered-up cell.
    // CLK is parked high and EN unknown for one tick, so that ngspice's first
    // input values make a clean falling EN edge after the state is in place,
    // whatever their order against this block at time 0.
    initial begin
        seed  = START_STATE_SEED;
        state = $random(seed);
        sequencer.sync        = state[11:10];
        sequencer.remaining   = state[9:3];
        sequencer.integ_reset = state[2];
        sequencer.settle      = state[1];
        sequencer.dvalid      = state[0];
        $display("linsd_seq_cosim: start state sync=%b remaining=%0d integ_reset=%b settle=%b dvalid=%b",
                 sequencer.sync, sequencer.remaining, sequencer.integ_reset,
                 sequencer.settle, sequencer.dvalid);
        #(POWER_UP_TIME) started = 1'b1;
    end

    linsd_seq sequencer (
        .CLK(started ? pins_in[8] : 1'b1),
        .EN(started ? pins_in[7] : 1'bx),
        .RSTCNT(pins_in[6:0]),
        .bias_en(pins_out[2]),
        .integ_reset(pins_out[1]),
        .dvalid(pins_out[0])
    );

endmodule
