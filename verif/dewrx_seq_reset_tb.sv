// ==============================================================================
// dewrx_seq_reset_tb.sv -- unknown outputs of the sequencer after reset
// ==============================================================================
`timescale 1ns / 1ps

module dewrx_seq_reset_tb;

    localparam int  N_WAKE  = 24;
    localparam int  N_CYCLE = 8;
    localparam int  SHOWN   = 10;
    localparam real HALF    = 2.5;

    // ==========================================================================
    // Sequencer with unknown inputs
    // ==========================================================================
    logic clk = 1'bx;
    logic sym = 1'bx;
    logic pd  = 1'bx;
    logic cmp = 1'bx;

    logic win, dump, data, valid, ready;

    dewrx_seq dut (
        .clk  (clk),
        .sym  (sym),
        .pd   (pd),
        .cmp  (cmp),
        .win  (win),
        .dump (dump),
        .data (data),
        .valid(valid),
        .ready(ready)
    );

    // ==========================================================================
    // Output samples
    // ==========================================================================
    int unsigned seed    = 1;
    int          unknown = 0;
    int          sampled = 0;
    bit          active  = 1'b0;

    task automatic sample_outputs();
        logic [4:0] outputs;

        outputs = {win, dump, data, valid, ready};
        sampled += 5;
        foreach (outputs[i]) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                if (unknown <= SHOWN)
                    $display("unknown output at %0.3f ns: win dump data valid ready are %b", $realtime, outputs);
            end
        end
    endtask

    // Twice a period once pd has been asserted: 1 ns after the edge, and at
    // 4 ns, while clk is low.
    always @(posedge clk) begin
        if (active) begin
            #1.0 sample_outputs();
            #3.0 sample_outputs();
        end
    end

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    // sym and cmp stay unknown while pd is held, as the analog core is off.
    // They are driven from two periods before release: sym on its own
    // 8-clock grid with random strobes missed, cmp toggling at random.
    int phase  = 0;
    bit driven = 1'b0;

    always @(posedge clk) begin
        if (driven) begin
            #0.5;
            phase = (phase + 1) % N_CYCLE;
            sym   = (phase == 0) && ($urandom_range(9, 0) != 0);
            cmp = $urandom_range(1, 0);
        end
    end

    task automatic clock_periods(input int count);
        repeat (count) begin
            #(HALF) clk = 1'b1;
            #(HALF) clk = 1'b0;
        end
    endtask

    task automatic power_down(input int held);
        #0.5 pd = 1'b1;
        #0.5 active = 1'b1;
        clock_periods(held);
    endtask

    task automatic release_pd(input int running);
        driven = 1'b1;
        clock_periods(2);
        #0.5 pd = 1'b0;
        clock_periods(running);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        // Everything unknown, clk included, then a running clk
        #10.0;
        clk = 1'b0;
        clock_periods(3);

        // First reset from unknown state, then release
        power_down(20);
        release_pd(N_WAKE + 12 * N_CYCLE);

        // Second reset while running, cmp unknown again while held
        power_down(1);
        driven     = 1'b0;
        {sym, cmp} = 2'bxx;
        clock_periods(10);
        release_pd(N_WAKE + 6 * N_CYCLE);

        $display("unknown = %0d", unknown);
        if (unknown != 0)
            $fatal(1, "%0d of %0d output samples unknown after reset", unknown, sampled);
        $finish;
    end

endmodule
