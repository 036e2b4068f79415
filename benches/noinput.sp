noinput -- twelve valid symbols with no input after wake-up
* ==============================================================================
* noinput.sp -- no-input decode after power-down release
* ==============================================================================
* No carrier, so the step may grow to 50 ps.

.include $ROOT/benches/rx_harness.spice
.include $ROOT/tests/cases/zeros12.spice
.include $ROOT/ip/dewrx_seq_cosim.spice

.param rf_emf       = 0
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
tran 50p 645n 0 50p
wrdata noinput.dat v(valid) v(data) v(ready) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n)
.endc
.end
