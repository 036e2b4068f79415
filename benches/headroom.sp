headroom -- saturation margin of the chain in reset, a held 1 and a held 0
* ==============================================================================
* headroom.sp -- operating points of the chain in three states
* ==============================================================================
* Run by benches/headroom.py, which adds the devices' margin probes at the
* marked line. After wake-up the symbols are a 0, a 1 at 20 mV and a 0, so the
* outputs are where the decode bench leaves them.

.include $ROOT/benches/rx_harness.spice
.include $ROOT/ip/dewrx_seq_cosim.spice

.param pat_len      = 3
.param pat_word     = 2
.param pat_fill     = 0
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
* probes
tran 50p 300n 0 10p
.endc
.end
