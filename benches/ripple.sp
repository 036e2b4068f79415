ripple -- 12-symbol pattern twice with 40 MHz supply ripple, then once without
* ==============================================================================
* ripple.sp -- decode with 50 mV peak-to-peak ripple on vdd
* ==============================================================================
* The pattern is sent twice. The ripple moves by 1.25 ns at the start of the
* second copy; with its rising and falling edges that puts an edge every
* 1.25 ns of the 5 ns over which ripple and symbol phases repeat.
* A third copy follows with the ripple off, as the reference for the shift of
* each held 0. The ripple fades out during the dump of the second copy's last
* symbol, so no window sees the step.

.include $ROOT/benches/rx_harness.spice
.include $ROOT/tests/cases/pattern12.spice
.include $ROOT/ip/dewrx_seq_cosim.spice

.param rf_emf       = 40m
.param pat_first    = 4
.param pat_copies   = 3
.param pd_release   = 11.25n
.param pd_assert    = 1
.param ripple_pp    = 50m
.param ripple_phase = 0
.param ripple_split = 642.5n
.param ripple_stop  = 1122.5n

.model dewrx_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dewrx_seq.vvp"] delay=150p

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(data) v(ready) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n) v(xdut.win)
tran 50p 1595n 0 10p
wrdata ripple.dat v(valid) v(data) v(ready) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n) v(xdut.win)
.endc
.end
