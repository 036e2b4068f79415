pre_gain -- preamplifier gain, loaded by the comparator
* ==============================================================================
* pre_gain.sp -- preamplifier gain, output common mode and supply current
* ==============================================================================
* The integrator sits in its dump state, so the preamp sees the outputs at the
* park level through the reset switches, with the integrating capacitors on
* them. Series sources between the integrator and the preamp carry the AC
* drive, the differential steps and the common-mode shift from park.

.param shift=0 vdif=0

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}
Vint   vdd    vdd_int 0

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
* Integrator in dump
* ------------------------------------------------------------------------------
* The integrator runs from its own ammeter, so idd_ma stays the current of
* the reference, preamp and comparator.
Vsq    sq     0 0.9
Rsp    sq     in_p 12.5k
Rsn    sq     in_n 12.5k
Cwsp   in_p   0 10f
Cwsn   in_n   0 10f

Vwin_s  win_s  0 0
Vdump_s dump_s 0 {vdd}
Xwbuf   win    win_s  vbench 0 sg13g2_buf_2
Xdbuf   dump   dump_s vbench 0 sg13g2_buf_2
Cwwin   win    0 20f
Cwdump  dump   0 30f

Xint   vdd_int 0 in_p in_n int_p int_n win dump bp_int bn_int dewrx_integrator
Cwip   int_p  0 8f
Cwin   int_n  0 8f

* ------------------------------------------------------------------------------
* Drive, preamp and comparator
* ------------------------------------------------------------------------------
Vdp    pin_p  int_p dc {shift + vdif / 2} ac 0.5
Vdn    pin_n  int_n dc {shift - vdif / 2} ac 0.5 180

Xpre   vdd 0 pin_p pin_n out_p out_n bp_pre dewrx_preamp
Xcmp   vdd 0 out_p out_n cmp bp_cmp dewrx_comparator
Cwpp   out_p  0 8f
Cwpn   out_n  0 8f
Cwcmp  cmp    0 15f

.control
* gain and common mode at the park level
op
let park_v = (v(int_p) + v(int_n)) / 2
let park_mv = 1000 * park_v
echo "park_mv = $&park_mv"
set park = "$&park_v"
let out_cm_mv = 1000 * (v(out_p) + v(out_n)) / 2
echo "out_cm_mv = $&out_cm_mv"
ac lin 1 1k 1k
let gain = mag(v(out_p) - v(out_n))
echo "gain = $&gain"

* input capacitance per side, Miller included
ac lin 1 10meg 10meg
let cin_ff = 1e15 * abs(imag(-i(vdp) / v(pin_p))) / (2 * pi * 10e6)
echo "cin_ff = $&cin_ff"

* gain over the integrator's reset range, 0.36, 0.48 and 0.60 V
let shift_lo = 0.36 - $park
let shift_hi = 0.48 - $park
let shift_top = 0.60 - $park
let shift_lo_mv = 1000 * shift_lo
let shift_hi_mv = 1000 * shift_hi
let shift_top_mv = 1000 * shift_top
echo "shift_lo_mv = $&shift_lo_mv"
echo "shift_hi_mv = $&shift_hi_mv"
echo "shift_top_mv = $&shift_top_mv"
set shift_hi = "$&shift_hi"
set shift_top = "$&shift_top"
alterparam shift = $&shift_lo
reset
ac lin 1 1k 1k
let gain_lo_cm = mag(v(out_p) - v(out_n))
echo "gain_lo_cm = $&gain_lo_cm"
alterparam shift = $shift_hi
reset
ac lin 1 1k 1k
let gain_hi_cm = mag(v(out_p) - v(out_n))
echo "gain_hi_cm = $&gain_hi_cm"
alterparam shift = $shift_top
reset
ac lin 1 1k 1k
let gain_top_cm = mag(v(out_p) - v(out_n))
echo "gain_top_cm = $&gain_top_cm"

* supply current with the comparator decided either way; the larger is printed
alterparam shift = 0
alterparam vdif = 20m
reset
op
let idd_high = -1000 * (i(vdd) + i(vint))
set idd_high = "$&idd_high"
alterparam vdif = -20m
reset
op
let idd_ma = -1000 * (i(vdd) + i(vint))
if idd_ma < $idd_high
  let idd_ma = $idd_high
end
echo "idd_ma = $&idd_ma"
let int_ma = 1000 * i(vint)
echo "int_ma = $&int_ma"
.endc

.end
