* ==============================================================================
* dewrx_seq_cosim.spice -- sequencer RTL through d_cosim
* ==============================================================================
* The RTL runs in Icarus under verif/dewrx_seq_cosim.sv. Every deck that
* includes this file defines the model dewrx_seq_cosim, because the path to the
* compiled RTL is known only to the deck.

.subckt dewrx_seq vdd vss clk sym pd cmp win dump data valid ready

* One threshold at mid-supply: a two-level bridge passes X between its levels,
* and Icarus counts 0-X-1 as two rising edges.
Aseq_in  [clk sym pd cmp] [clk_d sym_d pd_d cmp_d] dewrx_logic_in
Aseq     [clk_d sym_d pd_d cmp_d] [win_d dump_d data_d valid_d ready_d] dewrx_seq_cosim
Aseq_out [win_d dump_d data_d valid_d ready_d] [win dump data valid ready] dewrx_logic_out
.model dewrx_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model dewrx_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

.ends dewrx_seq
