// ==============================================================================
// dewrx_seq_cosim.sv -- sequencer RTL as d_cosim runs it
// ==============================================================================
`timescale 1ns / 1ps

module dewrx_seq_cosim (
    input  logic clk,
    input  logic sym,
    input  logic pd,
    input  logic cmp,
    output logic win,
    output logic dump,
    output logic data,
    output logic valid,
    output logic ready
);

    // Power-on
    // d_cosim passes the inputs' time-zero values to Icarus before its
    // processes start, so a pd that is high from time zero is never an edge
    // and the flip-flops would stay unknown. pd reaches the RTL 1 ps late,
    // where the flip-flops' level-sensitive reset would have acted at once.
    logic started = 1'b0;

    initial #0.001 started = 1'b1;

    dewrx_seq seq (
        .clk   (clk),
        .sym   (sym),
        .pd    (pd & started),
        .cmp   (cmp),
        .win   (win),
        .dump  (dump),
        .data  (data),
        .valid (valid),
        .ready (ready)
    );

endmodule
