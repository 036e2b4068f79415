int_gm -- integrator transconductance against input level
* ==============================================================================
* int_gm.sp -- large-signal Gm at +/-250 mV against the small-signal Gm
* ==============================================================================
* The outputs are held at the reset level by sources that follow the park
* node, the window is open, and a slow differential ramp of -300 mV to +300 mV
* drives the couplings after the clamp is released. Gm is the differential
* output current over the input. Held at a fixed level, the outputs would drag
* the park node through the reset switches while dump is high.

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The other blocks' bias ports end in diodes of their own sizes.
Xbias  vdd 0 0 vdd ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
XMlna1 ib_lna ib_lna lna_s 0   sg13_lv_nmos w=0.75u l=0.13u ng=1
XMlna2 lna_s  ib_lna 0     0   sg13_lv_nmos w=0.75u l=0.13u ng=1
XMsq   bp_sq  bp_sq  vdd   vdd sg13_lv_pmos w=2u    l=0.5u  ng=1
XMsqn  bn_sq  bn_sq  0     0   sg13_lv_nmos w=2.4u  l=0.2u  ng=1
XMpre  bp_pre bp_pre vdd   vdd sg13_lv_pmos w=8u    l=0.4u  ng=2
XMcmp  bp_cmp bp_cmp vdd   vdd sg13_lv_pmos w=8u    l=0.4u  ng=2
Cwbint bp_int 0 20f
Cwnint bn_int 0 20f

* ------------------------------------------------------------------------------
* Input ramp from the squarer's output level
* ------------------------------------------------------------------------------
Vdif   dif 0 pwl(0 0 12n 0 14n -300m 54n 300m)
Bip    in_p 0 V = 0.9 + v(dif) / 2
Bin    in_n 0 V = 0.9 - v(dif) / 2

Vwin_s  win_s  0 pwl(0 0 11n 0 11.08n {vdd})
Vdump_s dump_s 0 pwl(0 {vdd} 10n {vdd} 10.08n 0)
Xwbuf   win   win_s  vbench 0 sg13g2_buf_2
Xdbuf   dump  dump_s vbench 0 sg13g2_buf_2

Xint   vdd 0 in_p in_n out_p out_n win dump bp_int bn_int dewrx_integrator
Eop    out_p 0 xint.park 0 1
Eon    out_n 0 xint.park 0 1

.control
save v(dif) i(eop) i(eon) v(xint.park)
tran 10p 54n 0 20p
* differential current into the held outputs, positive for a positive input
let idif = i(eop) - i(eon)
* the ramp crosses -250, -10, 0, +10 and +250 mV at these times
meas tran i_m250 find idif at=17.333n
meas tran i_m10  find idif at=33.333n
meas tran i_0    find idif at=34n
meas tran i_p10  find idif at=34.667n
meas tran i_p250 find idif at=50.667n
let gm_us = 1e6 * (i_p10 - i_m10) / 20m
let gm_p250_pct = 100 * ((i_p250 - i_0) / 250m / (gm_us * 1e-6) - 1)
let gm_m250_pct = 100 * ((i_0 - i_m250) / 250m / (gm_us * 1e-6) - 1)
let gm_250_pct = gm_p250_pct
if abs(gm_m250_pct) > abs(gm_p250_pct)
  let gm_250_pct = gm_m250_pct
end
echo "gm_us = $&gm_us"
echo "gm_p250_pct = $&gm_p250_pct"
echo "gm_m250_pct = $&gm_m250_pct"
echo "gm_250_pct = $&gm_250_pct"
meas tran park_v find v(xint.park) at=34n
let park_mv = 1000 * park_v
echo "park_mv = $&park_mv"
.endc

.end
