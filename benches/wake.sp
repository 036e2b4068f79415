wake -- four-symbol burst from power-down release
* ==============================================================================
* wake.sp -- burst decode straight after power-down release
* ==============================================================================
* wake.py runs this deck once for each case, replacing the pattern include,
* pd_release, pat_first, pd_settled and the output name.

.include $ROOT/benches/rx_harness.spice
.include $ROOT/tests/cases/burst_one.spice
.include $ROOT/ip/dewrx_seq_cosim.spice

.param rf_emf       = 40m
.param pat_first    = 4
.param pat_copies   = 1
.param pd_release   = 11.25n
.param pd_assert    = 1
.param ripple_pp    = 0
.param ripple_phase = 0
.param ripple_split = 1
.param pd_settled   = 0

* The operating point in power-down holds many nodes by leakage alone. It
* needs more than the default 100 iterations, and in some mismatch samples a
* 1e15 ohm shunt on every node, far below the devices' own leakage.
.option itl1=500 rshunt=1e15

.model dewrx_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dewrx_seq.vvp"] delay=150p

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(data) v(ready) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n)
tran 50p 315n 0 10p
wrdata wake.dat v(valid) v(data) v(ready) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n)
.endc
.end
