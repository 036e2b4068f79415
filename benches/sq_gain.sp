sq_gain -- squarer baseband output for a 100 mV RF pulse
* ==============================================================================
* sq_gain.sp -- squarer peak and pulse area on the real reference
* ==============================================================================
* The equivalent peak is the pulse area over 0.753 ns, the area of the squared
* envelope of unit peak. The pulse peaks 16.5 ns after the symbol edge, as in
* the receiver, so dump falls 6.5 ns and win rises 1.5 ns before the peak.

.param rf_peak = 100m
.param t0      = 3.5n
.param t_peak  = {t0 + 16.5n}

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}
Vsq    vdd    vdd_sq 0

* ------------------------------------------------------------------------------
* Reference and the loads on its other ports
* ------------------------------------------------------------------------------
Vpd    pd     0 0
Vpd_b  pd_b   0 {vdd}
Xbias  vdd 0 pd pd_b ib_lna bp_sq bn_sq bp_int bn_ref bp_pre bp_cmp dewrx_bias
Vm_ref bn_ref bn_int 0

Rterm_p rf_p 0 50
Rterm_n rf_n 0 50
Xlna   vdd 0 rf_p rf_n lna_out_p lna_out_n ib_lna dewrx_lna
XMpre  bp_pre bp_pre vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2
XMcmp  bp_cmp bp_cmp vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2

Cw_ib_lna ib_lna 0 20f
Cw_bp_sq  bp_sq  0 20f
Cw_bn_sq  bn_sq  0 20f
Cw_bp_int bp_int 0 20f
Cw_bn_int bn_int 0 20f
Cw_bp_pre bp_pre 0 20f
Cw_bp_cmp bp_cmp 0 20f

* ------------------------------------------------------------------------------
* RF drive at the LNA output level
* ------------------------------------------------------------------------------
.func bell(x) { exp(-2.7726 * x * x) }
Brf_p  src_p 0 V = {vdd} + {rf_peak / 2} * bell((time - t_peak) / 1n) * sin(6.283185 * 3.9g * time)
Brf_n  src_n 0 V = {vdd} - {rf_peak / 2} * bell((time - t_peak) / 1n) * sin(6.283185 * 3.9g * time)
Rlp    src_p lna_p 100
Rln    src_n lna_n 100
Cwlp   lna_p 0 15f
Cwln   lna_n 0 15f

* ------------------------------------------------------------------------------
* Squarer into the integrator
* ------------------------------------------------------------------------------
Vwin_s  win_s  0 pulse(0 {vdd} {t0 + 15n} 80p 80p {5n - 80p} 40n)
Vdump_s dump_s 0 pwl(0 {vdd} {t0 + 10n} {vdd} {t0 + 10n + 80p} 0)
Xwbuf  win  win_s  vbench 0 sg13g2_buf_2
Xdbuf  dump dump_s vbench 0 sg13g2_buf_2

Xsq    vdd_sq 0 lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Cwsp   sq_p 0 10f
Cwsn   sq_n 0 10f
Xint   vdd 0 sq_p sq_n int_p int_n win dump bp_int bn_int dewrx_integrator
Cwip   int_p 0 8f
Cwin   int_n 0 8f

.control
save v(sq_p) v(sq_n) i(Vm_ref) i(Vsq)
tran 5p 32n 0 10p
let vsq = v(sq_p) - v(sq_n)
let vcm = (v(sq_p) + v(sq_n)) / 2

* levels before the pulse
meas tran base    avg vsq      from=15n to=16.5n
meas tran cm      avg vcm      from=15n to=16.5n
meas tran iref    avg i(Vm_ref) from=15n to=16.5n
meas tran isq     avg i(Vsq)   from=15n to=16.5n

* pulse
meas tran top  max vsq from=16.5n to=28n
let vsig = vsq - base
meas tran area integ vsig from=16.5n to=28n

let sq_peak_mv    = 1000 * (top - base)
let sq_area_mv_ns = 1e12 * area
let sq_equiv_mv   = sq_area_mv_ns / 0.753
let sq_offset_mv  = 1000 * base
let sq_cm_mv      = 1000 * cm
let iref_ua       = 1e6 * iref
let sq_ma         = 1e3 * isq
echo "iref_ua = $&iref_ua"
echo "sq_ma = $&sq_ma"
echo "sq_cm_mv = $&sq_cm_mv"
echo "sq_peak_mv = $&sq_peak_mv"
echo "sq_area_mv_ns = $&sq_area_mv_ns"
echo "sq_equiv_mv = $&sq_equiv_mv"
echo "sq_offset_mv = $&sq_offset_mv"
.endc

.end
