pdown -- supply current in power-down with the clock running
* ==============================================================================
* pdown.sp -- power-down current of the macro
* ==============================================================================
* The sequencer is the flow's gate-level netlist on kit cells, so its leakage
* in reset is part of the figure. The macro runs for 140 ns before pd is
* asserted, by which time the bias nodes are within 0.5% of their active
* level, so that every node enters power-down from there. The squarer's and
* integrator's bias nodes then float and decay through leakage for about 2 us,
* and the mean is taken over the 20 clock periods from 2.0 to 2.1 us after pd,
* when the current is within 0.3% of its value a microsecond later. The logic's
* transistors set the run time, so the window is kept short.

.include $ROOT/benches/rx_harness.spice
.include $ROOT/tests/cases/zeros12.spice
.include $ROOT/ip/dewrx_seq_gl.spice

.param rf_emf       = 0
.param pat_first    = 0
.param pat_copies   = 1
.param pd_release   = 11.25n
.param pd_assert    = 151.25n
.param ripple_pp    = 0
.param ripple_phase = 0
.param ripple_split = 1

.control
save v(vdd) i(vdd_src) v(xdut.win_l) v(xdut.dump_l) v(data) v(valid) v(ready)
tran 50p 2.2515u 0 500p
meas tran idd_avg avg i(vdd_src) from=2.1515u to=2.2515u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

* Sequencer in reset over the window
meas tran vdd_min   min v(vdd)         from=2.1515u to=2.2515u
meas tran dump_min  min v(xdut.dump_l) from=2.1515u to=2.2515u
meas tran win_max   max v(xdut.win_l)  from=2.1515u to=2.2515u
meas tran data_max  max v(data)        from=2.1515u to=2.2515u
meas tran valid_max max v(valid)       from=2.1515u to=2.2515u
meas tran ready_max max v(ready)       from=2.1515u to=2.2515u
let low_max = max(max(win_max, data_max), max(valid_max, ready_max))
let reset_held = (dump_min gt 0.9 * vdd_min) * (low_max lt 0.1 * vdd_min)
echo "reset_held = $&reset_held"
.endc
.end
