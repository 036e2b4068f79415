waves -- squarer and integrator outputs for a 1 then a 0
* ==============================================================================
* waves.sp -- squarer and integrator waveforms through a 1 and a 0
* ==============================================================================
* The 1 and the 0 are symbols 4 and 5, the first valid windows after a release
* at 11.25 ns. Points are saved from 162 ns on, just ahead of symbol 4's clock
* edge at 162.5 ns, to keep waves.dat small.

.include $ROOT/benches/rx_harness.spice
.include $ROOT/tests/cases/one_zero.spice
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
save v(xdut.sq_p) v(xdut.sq_n) v(xdut.int_p) v(xdut.int_n) v(xdut.win) v(xdut.dump)
tran 50p 243n 162n 10p
wrdata waves.dat v(xdut.sq_p) v(xdut.sq_n) v(xdut.int_p) v(xdut.int_n) v(xdut.win) v(xdut.dump)

* held outputs, 24.5 ns after each clock edge
let vout = v(xdut.int_p) - v(xdut.int_n)
meas tran one_v find vout at=187n
meas tran zero_v find vout at=227n
let one_mv = 1000 * one_v
let zero_mv = 1000 * zero_v
echo "one_mv = $&one_mv"
echo "zero_mv = $&zero_mv"
.endc
.end
