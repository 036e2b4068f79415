// ==============================================================================
// seq_tiny.v -- toggle register for the netlist converter tests
// ==============================================================================
module seq_tiny (clk,
    q);
 input clk;
 output q;

 wire \state[0] ;
 wire next;
 wire one;

 /* reset held off by a tie cell */
 sg13g2_dfrbp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(next),
    .Q(\state[0] ),
    .Q_N(),
    .RESET_B(one));
 sg13g2_inv_1 _1_ (.Y(next),
    .A(\state[0] ));
 sg13g2_tiehi _2_ (.L_HI(one));
 sg13g2_buf_1 output1 (.A(\state[0] ),
    .X(q));
endmodule
