decode64 -- 64-symbol pattern at 20 mV peak after wake-up
* ==============================================================================
* decode64.sp -- 64-symbol decode after power-down release
* ==============================================================================
* Release at 11.25 ns gives the latest first valid window (symbol 4), where the
* pattern starts. rxmeasure.py decodes decode64.dat.

.include $ROOT/benches/rx_harness.spice
.include $ROOT/tests/cases/pattern64.spice
.include $ROOT/ip/dewrx_seq_cosim.spice

.param rf_emf       = 40m
.param pat_first    = 4
.param pat_copies   = 1
.param pd_release   = 11.25n
.param pd_assert    = 1
.param ripple_pp    = 0
.param ripple_phase = 0
.param ripple_split = 1

.model dewrx_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dewrx_seq.vvp"] delay=150p

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(data) v(ready) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n)
tran 50p 2725n 0 10p
wrdata decode64.dat v(valid) v(data) v(ready) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n)
.endc
.end
