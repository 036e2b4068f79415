* ==============================================================================
* dewrx_rx.spice -- dewrx receiver top level
* ==============================================================================
* The sequencer dewrx_seq is not defined here. Each deck includes one view of
* it: the RTL through d_cosim, or the flow's gate-level netlist on kit cells.

.subckt dewrx_rx vdd vss rf_p rf_n clk sym pd data valid ready

* ------------------------------------------------------------------------------
* Input gates
* ------------------------------------------------------------------------------
* clk and sym stop at the first gate in power-down; pd changes while clk is low,
* so the gated clock has no runt pulse. The reference takes pd_b from here too.
Xpd_inv   pd_b  pd    vdd vss sg13g2_inv_1
Xclk_gate clk_g clk   pd_b vdd vss sg13g2_and2_1
Xsym_gate sym_g sym   pd_b vdd vss sg13g2_and2_1

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
Xseq vdd vss clk_g sym_g pd cmp win_l dump_l data valid ready dewrx_seq

* Analog control drivers
Xwin_buf  win  win_l  vdd vss sg13g2_buf_2
Xdump_buf dump dump_l vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Analog chain
* ------------------------------------------------------------------------------
Xbias vdd vss pd pd_b ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
Xlna  vdd vss rf_p rf_n lna_p lna_n ib_lna dewrx_lna
Xsq   vdd vss lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Xint  vdd vss sq_p sq_n int_p int_n win dump bp_int bn_int dewrx_integrator
Xpre  vdd vss int_p int_n pre_p pre_n bp_pre dewrx_preamp
Xcmp  vdd vss pre_p pre_n cmp bp_cmp dewrx_comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_lna_p  lna_p  vss 15f
Cw_lna_n  lna_n  vss 15f
Cw_sq_p   sq_p   vss 10f
Cw_sq_n   sq_n   vss 10f
Cw_int_p  int_p  vss 8f
Cw_int_n  int_n  vss 8f
Cw_pre_p  pre_p  vss 8f
Cw_pre_n  pre_n  vss 8f
Cw_cmp    cmp    vss 10f
Cw_win    win    vss 20f
Cw_dump   dump   vss 30f
Cw_ib_lna ib_lna vss 20f
Cw_bp_sq  bp_sq  vss 20f
Cw_bn_sq  bn_sq  vss 20f
Cw_bp_int bp_int vss 20f
Cw_bn_int bn_int vss 20f
Cw_bp_pre bp_pre vss 20f
Cw_bp_cmp bp_cmp vss 20f

.ends dewrx_rx
