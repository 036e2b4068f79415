int_charge -- integrator signal, threshold charge and leak
* ==============================================================================
* int_charge.sp -- S, V_TH, leak and held output capacitance
* ==============================================================================
* The squarer is driven at the LNA's output level for a 20 mV pulse (100 mV
* differential peak) and loads the integrator as in the receiver, and the
* preamp and comparator load its outputs. Bits: 0 1 0 1 1 1 0 0.

.param rf_peak  = 100m
.param t0       = 10n
.param period   = 40n

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Two NMOS in series stand in for the LNA's bias replica.
Xbias  vdd 0 0 vdd ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
XMlna1 ib_lna ib_lna lna_s 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
XMlna2 lna_s  ib_lna 0     0 sg13_lv_nmos w=0.75u l=0.13u ng=1
Cwbsq  bp_sq  0 20f
Cwnsq  bn_sq  0 20f
Cwbint bp_int 0 20f
Cwnint bn_int 0 20f
Cwbpre bp_pre 0 20f
Cwbcmp bp_cmp 0 20f

* ------------------------------------------------------------------------------
* Squarer drive at the LNA output
* ------------------------------------------------------------------------------
.func bit(k) { (k == 1) + (k == 3) + (k == 4) + (k == 5) + (k == 8) }
.func sym(t) { floor((t - t0) / period) }
.func bell(x) { exp(-2.7726 * x * x) }
.func env(t) { bit(sym(t)) * bell((t - t0 - sym(t) * period - 16.5n) / 1n) }
Brf_p  src_p 0 V = {vdd} + {rf_peak / 2} * env(time) * sin(6.283185 * 3.9g * time)
Brf_n  src_n 0 V = {vdd} - {rf_peak / 2} * env(time) * sin(6.283185 * 3.9g * time)
Rlp    src_p lna_p 100
Rln    src_n lna_n 100
Cwlp   lna_p 0 15f
Cwln   lna_n 0 15f

* ------------------------------------------------------------------------------
* Window and dump
* ------------------------------------------------------------------------------
* Symbols 0 to 7 follow the sequencer.
.func ramp(x) { min(max(x / 80p, 0), 1) }
.func box(t, a, b) { ramp(t - a) - ramp(t - b) }
.func window(t) { box(t, 25n, 30n) + box(t, 65n, 70n) + box(t, 105n, 110n) + box(t, 145n, 150n)
+ + box(t, 185n, 190n) + box(t, 225n, 230n) + box(t, 265n, 270n) + box(t, 305n, 310n) }
.func release(t) { box(t, 20n, 35n) + box(t, 60n, 75n) + box(t, 100n, 115n) + box(t, 140n, 155n)
+ + box(t, 180n, 195n) + box(t, 220n, 235n) + box(t, 260n, 275n) + box(t, 300n, 315n) }
Bwin_s  win_s  0 V = {vdd} * max(window(time), ac_hold)
Bdump_s dump_s 0 V = {vdd} * (1 - release(time)) * (1 - ac_hold)
Xwbuf   win   win_s  vbench 0 sg13g2_buf_2
Xdbuf   dump  dump_s vbench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Output resistance probe
* ------------------------------------------------------------------------------
* For the small-signal run the window is held open, and the outputs, the
* sink gates and the pair gates are held at their levels in reset through
* 1e9 H, which is open from 1 kHz up. The series resistors are 1 Tohm in the
* transients, so the chokes carry nothing. The sink and pair gates float in
* that state and would leave the operating point undefined.
.param ac_hold  = 0
.param held_p   = 0.5
.param held_n   = 0.5
.param held_g1  = 0.3
.param held_g2  = 0.3
.param held_c1  = 0.3
.param held_c2  = 0.3
Lhp    int_p    hp_l   1e9
Lhn    int_n    hn_l   1e9
Lhg1   xint.sg1 hg1_l  1e9
Lhg2   xint.sg2 hg2_l  1e9
Lhc1   xint.g_p hc1_l  1e9
Lhc2   xint.g_n hc2_l  1e9
Rhp    hp_l     hp_v   {1 + (1 - ac_hold) * 1e12}
Rhn    hn_l     hn_v   {1 + (1 - ac_hold) * 1e12}
Rhg1   hg1_l    hg1_v  {1 + (1 - ac_hold) * 1e12}
Rhg2   hg2_l    hg2_v  {1 + (1 - ac_hold) * 1e12}
Rhc1   hc1_l    hc1_v  {1 + (1 - ac_hold) * 1e12}
Rhc2   hc2_l    hc2_v  {1 + (1 - ac_hold) * 1e12}
Vhp    hp_v     0      {held_p}
Vhn    hn_v     0      {held_n}
Vhg1   hg1_v    0      {held_g1}
Vhg2   hg2_v    0      {held_g2}
Vhc1   hc1_v    0      {held_c1}
Vhc2   hc2_v    0      {held_c2}
Iacp   0      int_p dc 0 ac 0.5
Iacn   0      int_n dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
Xsq    vdd 0 lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Cwsp   sq_p 0 10f
Cwsn   sq_n 0 10f
Xint   vdd 0 sq_p sq_n int_p int_n win dump bp_int bn_int dewrx_integrator
Cwip   int_p 0 8f
Cwin   int_n 0 8f

* ------------------------------------------------------------------------------
* Capacitance probes
* ------------------------------------------------------------------------------
* A second run injects inj into out_p in the hold before symbol 0's window and
* into out_n in the hold before symbol 2's, and into two bare MIM units, the
* integrating capacitor of one side.
.param inj = 0
.func pulse4(t, a) { inj * (min(max((t - a) / 50p, 0), 1) - min(max((t - a - 3.95n) / 50p, 0), 1)) }
Binj_p 0 int_p I = pulse4(time, 20.5n)
Binj_n 0 int_n I = pulse4(time, 100.5n)
XCRA   cref  0 cap_cmim w=4u l=8u
XCRB   cref  0 cap_cmim w=4u l=8u
Rcref  cref  0 1g
Bref   0 cref I = pulse4(time, 20.5n)
Xpre   vdd 0 int_p int_n pre_p pre_n bp_pre dewrx_preamp
Xcmp   vdd 0 pre_p pre_n cmp bp_cmp dewrx_comparator

.control
save v(int_p) v(int_n) v(xint.park) v(xint.vcl) v(xint.sg1) v(xint.sg2) v(xint.g_p) v(xint.g_n)
tran 5p 325n 0 10p
let vout = v(int_p) - v(int_n)
let vcm = (v(int_p) + v(int_n)) / 2

* held outputs of symbols 0 to 7
let k = 0
let ok = 1
let outs = vector(8)
while k < 8
  let ts = 10n + k * 40n + 24.5n
  let outs[k] = -999
  meas tran vk find vout at=$&ts
  if vk > -990
    let outs[k] = vk
  else
    let ok = 0
  end
  let k = k + 1
end

meas tran cm_end find vcm at=294.5n
let held_p_v = -1
let held_n_v = -1
let held_g1_v = -1
let held_g2_v = -1
meas tran held_p_v find v(int_p) at=294.5n
meas tran held_n_v find v(int_n) at=294.5n
if held_p_v <= 0 | held_n_v <= 0
  echo "int_charge: the reset level of an output is missing"
  quit 1
end
set held_p = "$&held_p_v"
set held_n = "$&held_n_v"
meas tran held_g1_v find v(xint.sg1) at=294.5n
meas tran held_g2_v find v(xint.sg2) at=294.5n
if held_g1_v <= 0 | held_g2_v <= 0
  echo "int_charge: a sink gate level is missing"
  quit 1
end
set held_g1 = "$&held_g1_v"
set held_g2 = "$&held_g2_v"
let held_c1_v = -1
let held_c2_v = -1
meas tran held_c1_v find v(xint.g_p) at=294.5n
meas tran held_c2_v find v(xint.g_n) at=294.5n
if held_c1_v <= 0 | held_c2_v <= 0
  echo "int_charge: a pair gate level is missing"
  quit 1
end
set held_c1 = "$&held_c1_v"
set held_c2 = "$&held_c2_v"
meas tran park_v avg v(xint.park) from=280n to=290n
meas tran vcl_v avg v(xint.vcl) from=280n to=290n
if ok = 0
  echo "int_charge: a sample is missing"
  quit 1
end

let zero_mv = 1000 * (outs[0] + outs[2] + outs[6] + outs[7]) / 4
let vth_mv = -zero_mv
let iso_mv = 1000 * outs[1]
let run_mv = 1000 * outs[5]
let s_mv = iso_mv - zero_mv
let run_diff_pct = 100 * (run_mv - iso_mv) / s_mv
let cm_mv = 1000 * cm_end
let park_mv = 1000 * park_v
let clamp_mv = 1000 * vcl_v
echo "s_mv = $&s_mv"
echo "vth_mv = $&vth_mv"
echo "iso_mv = $&iso_mv"
echo "run_mv = $&run_mv"
echo "run_diff_pct = $&run_diff_pct"
echo "cm_mv = $&cm_mv"
echo "park_mv = $&park_mv"
echo "clamp_mv = $&clamp_mv"
print outs

* capacitance of the held outputs
meas tran bp0 find v(int_p) at=20.4n
meas tran bp1 find v(int_p) at=24.6n
meas tran bn0 find v(int_n) at=100.4n
meas tran bn1 find v(int_n) at=104.6n
let drift_p = bp1 - bp0
let drift_n = bn1 - bn0
set drift_p = "$&drift_p"
set drift_n = "$&drift_n"
alterparam inj = 2u
reset
save v(int_p) v(int_n) v(cref)
tran 5p 106n 0 10p
let dp = -1
let dn = -1
let dr = -1
meas tran ip0 find v(int_p) at=20.4n
meas tran ip1 find v(int_p) at=24.6n
meas tran in0 find v(int_n) at=100.4n
meas tran in1 find v(int_n) at=104.6n
meas tran ir0 find v(cref) at=20.4n
meas tran ir1 find v(cref) at=24.6n
let dp = ip1 - ip0 - $drift_p
let dn = in1 - in0 - $drift_n
let dr = ir1 - ir0
if dp <= 1m | dn <= 1m | dr <= 1m
  echo "int_charge: an injected charge does not lift its node"
  quit 1
end
let charge = 2u * 3.95n
let c_out_p_ff = 1e15 * charge / dp
let c_out_n_ff = 1e15 * charge / dn
let c_mim_ff = 1e15 * charge / dr
let mim_share_pct = 200 * c_mim_ff / (c_out_p_ff + c_out_n_ff)
echo "c_out_p_ff = $&c_out_p_ff"
echo "c_out_n_ff = $&c_out_n_ff"
echo "c_mim_ff = $&c_mim_ff"
echo "mim_share_pct = $&mim_share_pct"

* leak from the small-signal output admittance in the window
* Half the probe current enters each output in opposite phase, so the
* differential admittance is one side's. Re(Y) at 10 kHz gives R_out and
* Im(Y) at 5 MHz gives C_out.
alterparam inj = 0
alterparam ac_hold = 1
alterparam held_p = $held_p
alterparam held_n = $held_n
alterparam held_g1 = $held_g1
alterparam held_g2 = $held_g2
alterparam held_c1 = $held_c1
alterparam held_c2 = $held_c2
reset
save v(int_p) v(int_n)
ac lin 11 10k 5meg
let y_out = 1 / (v(int_p) - v(int_n))
let g_low = real(y_out[0])
let b_high = imag(y_out[10])
let f_high = real(frequency[10])
if g_low <= 0 | b_high <= 0 | f_high < 4meg
  echo "int_charge: the output admittance has no positive conductance or capacitance"
  quit 1
end
let r_out_kohm = 1e-3 / g_low
let c_diff = b_high / (2 * pi * f_high)
let c_window_ff = 1e15 * c_diff
let leak_tau_ns = 1e9 * c_diff / g_low
echo "r_out_kohm = $&r_out_kohm"
echo "c_window_ff = $&c_window_ff"
echo "leak_tau_ns = $&leak_tau_ns"
.endc

.end
