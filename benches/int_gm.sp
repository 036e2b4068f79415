int_gm -- integrator transconductance against input level
* ==============================================================================
* int_gm.sp -- large-signal Gm at +/-250 mV against the small-signal Gm
* ==============================================================================
* Gm is defined into a fixed output voltage, so the outputs are held at the
* reset level by sources that follow the park node, and no output swing or
* cascode movement enters the figure. Held at a fixed level instead, the
* outputs would drag the park node through the reset switches while dump is
* high. The window is open, and a slow differential ramp of -300 mV to
* +300 mV reaches the pins through the squarer's load resistors after the
* clamp is released. The coupling's current drops a few mV across them, so
* the input is taken at the pins.

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The LNA's and squarer's bias ports end in diodes of their own sizes.
Xbias  vdd 0 0 vdd ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
XMlna1 ib_lna ib_lna lna_s 0   sg13_lv_nmos w=0.75u l=0.13u ng=1
XMlna2 lna_s  ib_lna 0     0   sg13_lv_nmos w=0.75u l=0.13u ng=1
XMsq   bp_sq  bp_sq  vdd   vdd sg13_lv_pmos w=2u    l=0.5u  ng=1
XMsqn  bn_sq  bn_sq  0     0   sg13_lv_nmos w=2.4u  l=0.2u  ng=1
Cwbsq  bp_sq  0 20f
Cwnsq  bn_sq  0 20f
Cwbint bp_int 0 20f
Cwnint bn_int 0 20f
Cwbpre bp_pre 0 20f
Cwbcmp bp_cmp 0 20f

* ------------------------------------------------------------------------------
* Input ramp through the squarer's output resistance
* ------------------------------------------------------------------------------
Vdif   dif   0 pwl(0 0 12n 0 14n -300m 54n 300m)
Bsp    src_p 0 V = 0.9 + v(dif) / 2
Bsn    src_n 0 V = 0.9 - v(dif) / 2
Rsp    src_p in_p 12.5k
Rsn    src_n in_n 12.5k
Cwsp   in_p  0 10f
Cwsn   in_n  0 10f

Vwin_s  win_s  0 pwl(0 0 11n 0 11.08n {vdd})
Vdump_s dump_s 0 pwl(0 {vdd} 10n {vdd} 10.08n 0)
Xwbuf   win   win_s  vbench 0 sg13g2_buf_2
Xdbuf   dump  dump_s vbench 0 sg13g2_buf_2
Cwwin   win   0 20f
Cwdump  dump  0 30f

* ------------------------------------------------------------------------------
* Integrator on held outputs, preamp and comparator as load
* ------------------------------------------------------------------------------
Xint   vdd 0 in_p in_n out_p out_n win dump bp_int bn_int dewrx_integrator
Eop    out_p 0 xint.park 0 1
Eon    out_n 0 xint.park 0 1
Cwip   out_p 0 8f
Cwin   out_n 0 8f
Xpre   vdd 0 out_p out_n pre_p pre_n bp_pre dewrx_preamp
Xcmp   vdd 0 pre_p pre_n cmp bp_cmp dewrx_comparator
Cwpp   pre_p 0 8f
Cwpn   pre_n 0 8f
Cwcmp  cmp   0 10f

.control
save v(dif) v(in_p) v(in_n) i(eop) i(eon) v(xint.park)
tran 10p 54n 0 20p

* differential current into the held outputs, positive for a positive input
let idif = i(eop) - i(eon)
let vpin = v(in_p) - v(in_n)

* currents where the pin voltage crosses -250, -10, 0, +10 and +250 mV
let i_m250 = 999
let i_m10 = 999
let i_0 = 999
let i_p10 = 999
let i_p250 = 999
meas tran i_m250 find idif when vpin=-250m rise=1 from=15n
meas tran i_m10  find idif when vpin=-10m  rise=1 from=15n
meas tran i_0    find idif when vpin=0     rise=1 from=15n
meas tran i_p10  find idif when vpin=10m   rise=1 from=15n
meas tran i_p250 find idif when vpin=250m  rise=1 from=15n
if i_m250 = 999 | i_m10 = 999 | i_0 = 999 | i_p10 = 999 | i_p250 = 999
  echo "int_gm: the pin voltage misses a point of the sweep"
  quit 1
end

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

* source-to-pin drop at the small-signal point, for the record
meas tran t_0 when vpin=0 rise=1 from=15n
meas tran src_at_0 find v(dif) at=t_0
let pin_drop_mv = 1000 * src_at_0
echo "pin_drop_mv = $&pin_drop_mv"

meas tran park_v find v(xint.park) at=t_0
let park_mv = 1000 * park_v
echo "park_mv = $&park_mv"
.endc

.end
