// ==============================================================================
// seq_cosim_tb.sv -- pd high from time zero, as d_cosim passes it
// ==============================================================================
`timescale 1ns / 1ps

module seq_cosim_tb;

    // pd starts high with no event, as d_cosim's time-zero inputs reach Icarus
    logic clk = 1'b0;
    logic sym = 1'b0;
    logic pd  = 1'b1;
    logic cmp = 1'b0;
    wire  win, dump, data, valid, ready;

`ifdef BARE
    dewrx_seq dut (.clk, .sym, .pd, .cmp, .win, .dump, .data, .valid, .ready);
`else
    dewrx_seq_cosim dut (.clk, .sym, .pd, .cmp, .win, .dump, .data, .valid, .ready);
`endif

    initial begin
        #1;
        $display("in_reset win=%b dump=%b data=%b valid=%b ready=%b", win, dump, data, valid, ready);
        pd = 1'b0;
        repeat (30) begin
            #2.5 clk = 1'b1;
            #2.5 clk = 1'b0;
        end
        $display("after_release ready=%b", ready);
        $finish;
    end

endmodule
