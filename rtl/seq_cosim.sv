// Sequencer with one-bit ports for d_cosim
// A precision of 1 ns keeps the shim quiet when SPICE rejects a step and retreats by less than a
// nanosecond after the RTL has already advanced; finer ticks report that as time reversal.
`timescale 1ns / 1ns

module seq_cosim (
    input  logic clk,
    input  logic pd,
    output logic sel0,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic ph1_0,
    output logic ph1_1,
    output logic ph1_2,
    output logic ph1_3,
    output logic ph2_0,
    output logic ph2_1,
    output logic ph2_2,
    output logic ph2_3,
    output logic rst,
    output logic cmfb_a,
    output logic cmfb_b,
    output logic bias_en,
    output logic slot0,
    output logic slot1,
    output logic valid,
    output logic ready
);

    logic started = 1'b0;
    logic pd_core;

    // Replay pd after time zero
    // d_cosim sets the inputs before any process waits on them, so a pd that is high from the
    // start would give the core no edge; pd reaches the core through a gate opened 1 ns later.
    initial #1 started = 1'b1;
    assign pd_core = pd & started;

    seq core (
        .clk     (clk),
        .pd      (pd_core),
        .sel     ({sel3, sel2, sel1, sel0}),
        .ph1     ({ph1_3, ph1_2, ph1_1, ph1_0}),
        .ph2     ({ph2_3, ph2_2, ph2_1, ph2_0}),
        .rst     (rst),
        .cmfb_a  (cmfb_a),
        .cmfb_b  (cmfb_b),
        .bias_en (bias_en),
        .slot    ({slot1, slot0}),
        .valid   (valid),
        .ready   (ready)
    );

endmodule
