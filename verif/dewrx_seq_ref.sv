// ==============================================================================
// dewrx_seq_ref.sv -- timing-table model of the dewrx sequencer
// ==============================================================================
`timescale 1ns / 1ps

module dewrx_seq_ref #(
    parameter int N_WAKE  = 24,
    parameter int N_START = 3,
    parameter int N_WIN   = 1
) (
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

    localparam int SYNC_EDGES = 2;
    localparam int NONE       = -1;

    // Symbol cycles of the timing table
    localparam int CYCLE_RELEASE = N_START - 1;
    localparam int CYCLE_HOLD    = N_START + N_WIN;
    localparam int CYCLE_SAMPLE  = CYCLE_HOLD + 1;

    // Edge counts
    // Every clock edge since pd fell is numbered from 1. A symbol is the edge
    // number at which its strobe was taken, so its cycle in any clock period
    // is the difference, and a missing strobe simply lets the cycle grow.
    int   edge_count;
    int   strobe_edge;
    logic data_held;

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            edge_count  <= 0;
            strobe_edge <= NONE;
            data_held   <= 1'b0;
        end else begin
            edge_count <= edge_count + 1;

            if (edge_count + 1 > SYNC_EDGES) begin
                if (sym)
                    strobe_edge <= edge_count + 1;
                else if (strobe_edge != NONE && edge_count + 1 - strobe_edge == CYCLE_SAMPLE)
                    data_held <= cmp;
            end
        end
    end

    // Outputs from the counts
    int running_edges;
    int cycle;
    int opening_edge;

    always_comb begin
        running_edges = edge_count - SYNC_EDGES;
        cycle         = (strobe_edge == NONE) ? 1 << 30 : edge_count - strobe_edge;
        opening_edge  = strobe_edge + N_START - SYNC_EDGES;

        ready = running_edges >= N_WAKE;
        win   = cycle >= N_START && cycle < CYCLE_HOLD;
        dump  = cycle < CYCLE_RELEASE || cycle > CYCLE_HOLD;
        data  = data_held;

        // ready must already be high in the period before the window opens
        valid = cycle == CYCLE_SAMPLE && opening_edge - 1 >= N_WAKE;
    end

endmodule
