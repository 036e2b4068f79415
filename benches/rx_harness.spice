* ==============================================================================
* rx_harness.spice -- receiver bench harness: supplies, drivers, RF port
* ==============================================================================
* The including deck sets rf_emf, pat_first, pat_copies, pd_release,
* pd_assert, ripple_pp, ripple_phase and ripple_split, and includes a pattern
* file and one view of the sequencer dewrx_seq. With the RTL view it also
* defines the model dewrx_seq_cosim. It may set ripple_stop, the time at which
* the ripple fades out over 1 ns, and pd_settled.

.param sym_t0       = 2.5n
.param sym_period   = 40n
.param clk_period   = 5n
.param pulse_delay  = 16.5n
.param pulse_fwhm   = 1n
.param rf_freq      = 3.9g
.param pad_cap      = 100f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Only the macro's vdd goes through the 0.5 ohm source; the bench drivers run
* from their own supply so that their current is not counted. Both supplies
* ramp up from zero with pd high, so the blocks start cold. A deck that sets
* pd_settled = 1 holds both at vdd from the start instead, and the transient
* then starts from the operating point in power-down, where every node has
* settled as after a long power-down.
.param supply_ramp = 2n
.param ripple_stop = 1
.param pd_settled  = 0
Vdd_src vdd_s vdd_rip pwl(0 {pd_settled * vdd} {supply_ramp} {vdd})
Brip    vdd_rip 0 V = {ripple_pp} * (1 - min(max((time - ripple_stop) / 1n, 0), 1))
+                   * (min(max(ripple_pos(time) / 1n, 0), 1)
+                      - min(max((ripple_pos(time) - 12.5n) / 1n, 0), 1) - 0.5)
Rdd     vdd_s vdd 0.5
Vbench  vbench 0 pwl(0 {pd_settled * vdd} {supply_ramp} {vdd})

.func ripple_pos(t) { (t - ripple_shift(t)) - 25n * floor((t - ripple_shift(t)) / 25n) }
.func ripple_shift(t) { ripple_phase + (t >= ripple_split) * 1.25n }

* ------------------------------------------------------------------------------
* Clock, strobe and power-down
* ------------------------------------------------------------------------------
* sym and pd change while clk is low; clk rises at sym_t0 + k * clk_period.
Vclk_src clk_s 0 pulse(0 {vdd} {sym_t0 - 25p} 50p 50p {clk_period / 2 - 50p} {clk_period})
Vsym_src sym_s 0 pulse(0 {vdd} {sym_t0 - 2n} 50p 50p {clk_period - 50p} {sym_period})
Vpd_src  pd_s  0 pwl(0 {vdd} {pd_release - 25p} {vdd} {pd_release + 25p} 0
+                    {pd_assert - 25p} 0 {pd_assert + 25p} {vdd})
Xclk_drv clk clk_s vbench 0 sg13g2_buf_1
Xsym_drv sym sym_s vbench 0 sg13g2_buf_1
Xpd_drv  pd  pd_s  vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* RF port
* ------------------------------------------------------------------------------
* 2 x 50 ohm behind a differential EMF of rf_emf peak; symbol j carries a pulse
* when its bit is 1, peaking pulse_delay after its clock edge.
* Comparisons multiply rather than branch: ngspice drops a .func that is called
* inside a ternary branch of another .func. Every comparison and floor works
* half a symbol clear of the integers, because ngspice's parameters carry
* rounding of a few 1e-16 and an exact comparison can fail at a boundary.
.func sym_index(t) { floor((t - sym_t0) / sym_period) }
.func pat_offset(t) { sym_index(t) - pat_first - pat_len * floor((sym_index(t) - pat_first + 0.5) / pat_len) }
* A parameter is a double, so patterns longer than 32 symbols keep their upper
* bits in pat_word_hi, which the pattern file sets after this default.
.param pat_word_hi  = 0
.func bit_of(w, k) { floor(w / pow(2, floor(k + 0.5))) - 2 * floor(w / pow(2, floor(k + 0.5) + 1)) }
.func word_bit(k) { (k < 31.5) * bit_of(pat_word, k) + (k > 31.5) * bit_of(pat_word_hi, k - 32) }
.func sym_bit(t) { (sym_index(t) > -0.5) * (sym_index(t) < pat_first - 0.5) * pat_fill
+ + (sym_index(t) > pat_first - 0.5) * (sym_index(t) < pat_first + pat_len * pat_copies - 0.5) * word_bit(pat_offset(t)) }
* The kit's mismatch models own the name gauss, so the bell curve is named apart.
.func bell(x) { exp(-2.7726 * x * x) }
.func envelope(t) { bell((t - sym_t0 - sym_index(t) * sym_period - pulse_delay) / pulse_fwhm) }

Brf_p emf_p 0 V = { rf_emf / 2} * sym_bit(time) * envelope(time) * sin(6.283185 * rf_freq * time)
Brf_n emf_n 0 V = {-rf_emf / 2} * sym_bit(time) * envelope(time) * sin(6.283185 * rf_freq * time)
Rsrc_p emf_p rf_p 50
Rsrc_n emf_n rf_n 50
Cpad_p rf_p 0 {pad_cap}
Cpad_n rf_n 0 {pad_cap}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
.include $ROOT/ip/dewrx_rx.spice
Xdut vdd 0 rf_p rf_n clk sym pd data valid ready dewrx_rx
Cdata  data  0 10f
Cvalid valid 0 10f
Cready ready 0 10f
