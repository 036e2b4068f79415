// ==============================================================================
// dewrx_seq_tb.sv -- self-checking testbench of the dewrx sequencer
// ==============================================================================
`timescale 1ns / 1ps

module dewrx_seq_tb;

    localparam int    N_WAKE       = 24;
    localparam int    N_CYCLE      = 8;
    localparam int    PARKED       = N_CYCLE;
    localparam int    SOAK_PERIODS = 2000;
    localparam int    SHOWN        = 10;
    localparam real   HALF         = 2.5;

    // ==========================================================================
    // Clock, stimulus and the two sequencers
    // ==========================================================================
    logic clk = 1'b0;
    logic sym = 1'b0;
    logic pd  = 1'b0;
    logic cmp = 1'b0;

    always #(HALF) clk = ~clk;

    logic win, dump, data, valid, ready;
    logic model_win, model_dump, model_data, model_valid, model_ready;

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

    dewrx_seq_ref model (
        .clk  (clk),
        .sym  (sym),
        .pd   (pd),
        .cmp  (cmp),
        .win  (model_win),
        .dump (model_dump),
        .data (model_data),
        .valid(model_valid),
        .ready(model_ready)
    );

    // ==========================================================================
    // Checks
    // ==========================================================================
    int unsigned seed     = 1;
    int          failures = 0;
    int          checked  = 0;
    bit          checking = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic compare(input string name, input logic seen, input logic wanted);
        checked++;
        if (seen !== wanted)
            fail($sformatf("%s is %b, model %b", name, seen, wanted));
    endtask

    task automatic compare_all();
        if (!checking) return;
        compare("win",   win,   model_win);
        compare("dump",  dump,  model_dump);
        compare("data",  data,  model_data);
        compare("valid", valid, model_valid);
        compare("ready", ready, model_ready);
    endtask

    // Invariants of the RTL alone
    // data may change only on the edge that ends a hold with a dump, or
    // through pd, which resets it.
    logic last_win = 1'b0, last_dump = 1'b1, last_data = 1'b0, last_valid = 1'b0;
    logic before_win = 1'b0;
    bit   pd_seen = 1'b0;

    task automatic check_invariants();
        bit sample_edge;

        if (!checking) return;

        checked++;
        if (win && dump) fail("win and dump both high");

        checked++;
        if (valid && !ready) fail("valid high before ready");

        checked++;
        if (valid && last_valid) fail("valid high for two clocks");

        sample_edge = before_win && !last_win && !last_dump && dump;
        checked++;
        if (data !== last_data && !sample_edge && !pd_seen)
            fail("data changed away from a sample");

        before_win = last_win;
        last_win   = win;
        last_dump  = dump;
        last_data  = data;
        last_valid = valid;
        pd_seen    = 1'b0;
    endtask

    always @(posedge pd) pd_seen = 1'b1;

    // ==========================================================================
    // Symbol strobes
    // ==========================================================================
    // since counts edges from the last strobe sent, whether or not the RTL
    // took it, and places pd in the phase-directed cases.
    typedef enum {REGULAR, RANDOM, EVERY_CLOCK, NO_STROBE} strobe_mode_t;

    localparam int NEVER = 1 << 30;

    strobe_mode_t mode      = NO_STROBE;
    int           countdown = NEVER;
    int           since     = NEVER;

    function automatic int next_gap();
        int draw;
        case (mode)
            REGULAR:     return N_CYCLE;
            EVERY_CLOCK: return 1;
            NO_STROBE:   return NEVER;
            default: begin
                draw = $urandom_range(99, 0);
                if (draw < 65) return N_CYCLE;
                if (draw < 77) return $urandom_range(N_CYCLE - 1, 2);
                if (draw < 85) return 1;
                return $urandom_range(3 * N_CYCLE, N_CYCLE + 1);
            end
        endcase
    endfunction

    task automatic set_mode(input strobe_mode_t next);
        mode      = next;
        countdown = (next == NO_STROBE) ? NEVER : 0;
    endtask

    // ==========================================================================
    // Coverage
    // ==========================================================================
    // late_ready counts windows that opened on the edge at which ready rose,
    // which must give no valid.
    localparam int SAMPLE_CYCLE = 5;

    int samples = 0, valids = 0, late_ready = 0, glitches = 0;
    int toggled_before = 0, toggled_after = 0;
    int asserted[PARKED + 1];
    int released[N_CYCLE];

    initial foreach (asserted[i]) asserted[i] = 0;
    initial foreach (released[i]) released[i] = 0;

    // ==========================================================================
    // One clock period
    // ==========================================================================
    // Inputs move away from the edge except cmp, which may toggle 10 ps
    // either side of it. pd changes only while clk is low, at 3 ns, and a
    // glitch releases it again at 3.5 ns. Outputs are compared 1 ns after
    // the edge and again at 4 ns, after any pd change.
    task automatic period(input logic pd_level, input bit glitch = 1'b0);
        bit sample_edge;

        @(posedge clk);
        since       = sym ? 0 : (since >= NEVER ? NEVER : since + 1);
        sample_edge = model.cycle == SAMPLE_CYCLE;
        samples    += sample_edge;
        valids     += sample_edge && model_valid;
        late_ready += sample_edge && model.opening_edge == N_WAKE;

        #0.01;
        if ($urandom_range(2, 0) == 0) begin
            cmp = ~cmp;
            toggled_after += sample_edge;
        end

        #0.49;
        sym = (countdown == 0);
        countdown = sym ? next_gap() - 1 : countdown - 1;

        #0.5;
        compare_all();
        check_invariants();

        #2.0;
        if (pd_level && !pd && ready)
            asserted[since < N_CYCLE ? since : PARKED]++;
        if (!pd_level && pd && since < N_CYCLE)
            released[since]++;
        glitches += glitch;

        if (glitch) begin
            pd = 1'b1;
            #0.5 pd = pd_level;
        end else begin
            pd = pd_level;
            #0.5;
        end

        #0.5;
        compare_all();

        #0.99;
        if ($urandom_range(2, 0) == 0) begin
            cmp = ~cmp;
            toggled_before += model.cycle == SAMPLE_CYCLE - 1 && !sym && !pd;
        end
    endtask

    task automatic periods(input int count, input logic pd_level = 1'b0);
        repeat (count) period(pd_level);
    endtask

    // Runs until the next period is the given cycle of a regular symbol
    task automatic wait_phase(input int phase, input logic pd_level = 1'b0);
        while ((since + 1) % N_CYCLE != phase) period(pd_level);
    endtask

    task automatic wake();
        periods($urandom_range(3, 1), 1'b1);
        periods(N_WAKE + 3 * N_CYCLE + $urandom_range(N_CYCLE, 0));
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        #1.0 pd = 1'b1;
        checking = 1'b1;
        periods(4, 1'b1);

        // pd asserted in every cycle of a symbol, and while parked
        for (int phase = 0; phase <= PARKED; phase++) begin
            for (int repeat_count = 0; repeat_count < 3; repeat_count++) begin
                set_mode(REGULAR);
                wake();
                if (phase == PARKED) begin
                    set_mode(NO_STROBE);
                    periods(2 * N_CYCLE);
                end else begin
                    wait_phase(phase);
                end
                if (repeat_count < 2) periods($urandom_range(6, 1), 1'b1);
                else                  period(1'b0, 1'b1);
            end
        end

        // pd released in every clock period of a symbol
        set_mode(REGULAR);
        for (int phase = 0; phase < N_CYCLE; phase++) begin
            for (int repeat_count = 0; repeat_count < 3; repeat_count++) begin
                periods($urandom_range(4, 1), 1'b1);
                wait_phase(phase, 1'b1);
                periods(N_WAKE + 4 * N_CYCLE);
            end
        end

        // Strobes held high, with regular symbols between
        wake();
        set_mode(EVERY_CLOCK);
        periods(3 * N_CYCLE);
        set_mode(REGULAR);
        periods(2 * N_CYCLE);
        set_mode(EVERY_CLOCK);
        periods(N_CYCLE);
        set_mode(NO_STROBE);
        periods(3 * N_CYCLE);

        // Random strobes and power-down
        set_mode(RANDOM);
        for (int count = 0; count < SOAK_PERIODS; count++) begin
            if ($urandom_range(299, 0) == 0)
                periods($urandom_range(5, 1), 1'b1);
            else
                period(1'b0, $urandom_range(999, 0) == 0);
        end

        $display("coverage: %0d samples, %0d valid, %0d on the edge of ready", samples, valids, late_ready);
        $display("coverage: cmp toggled %0d before and %0d after a sample edge", toggled_before, toggled_after);
        $write("coverage: pd asserted per cycle");
        foreach (asserted[i]) $write(" %0d", asserted[i]);
        $write(" (last parked), released per cycle");
        foreach (released[i]) $write(" %0d", released[i]);
        $display(", %0d glitches", glitches);
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

endmodule
