int_charge -- integrator signal, threshold charge and leak
* ==============================================================================
* int_charge.sp -- S, V_TH, leak and held output capacitance
* ==============================================================================
* The squarer is driven at the LNA's output level for a 20 mV pulse (100 mV
* differential peak) and loads the integrator as in the receiver, and the
* preamp and comparator load its outputs. Bits: 0 1 0 1 1 1 0 0 1 0 0.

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
* Symbols 0 to 7 follow the sequencer. Symbols 8 (a 1) and 10 (a 0) keep
* their windows open for 50 ns. Their difference removes the threshold ramp,
* and its decay after the pulse gives the leak.
.func ramp(x) { min(max(x / 80p, 0), 1) }
.func box(t, a, b) { ramp(t - a) - ramp(t - b) }
.func window(t) { box(t, 25n, 30n) + box(t, 65n, 70n) + box(t, 105n, 110n) + box(t, 145n, 150n)
+ + box(t, 185n, 190n) + box(t, 225n, 230n) + box(t, 265n, 270n) + box(t, 305n, 310n) + box(t, 345n, 395n)
+ + box(t, 425n, 475n) }
.func release(t) { box(t, 20n, 35n) + box(t, 60n, 75n) + box(t, 100n, 115n) + box(t, 140n, 155n)
+ + box(t, 180n, 195n) + box(t, 220n, 235n) + box(t, 260n, 275n) + box(t, 300n, 315n) + box(t, 340n, 400n)
+ + box(t, 420n, 480n) }
Bwin_s  win_s  0 V = {vdd} * window(time)
Bdump_s dump_s 0 V = {vdd} * (1 - release(time))
Xwbuf   win   win_s  vbench 0 sg13g2_buf_2
Xdbuf   dump  dump_s vbench 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
Xsq    vdd 0 lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Cwsp   sq_p 0 10f
Cwsn   sq_n 0 10f
Xint   vdd 0 sq_p sq_n int_p int_n win dump bp_int bn_int 0 dewrx_integrator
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
save v(int_p) v(int_n) v(xint.park) v(xint.vcl)
tran 5p 485n 0 10p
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

* leak
* Two points 10 and 40 ns after the pulse peak of symbol 8, once the
* squarer's tail has gone, less the same points of symbol 10. The 0's ramp
* and drift cancel, and the pulse's share decays over the 30 ns between.
let leak = vector(2)
let k = 0
while k < 2
  let ts = 356.5n + k * 30n
  let tz = 436.5n + k * 30n
  let leak[k] = -999
  meas tran vk find vout at=$&ts
  meas tran vz find vout at=$&tz
  if vk > -990 & vz > -990
    let leak[k] = vk - vz
  else
    let ok = 0
  end
  let k = k + 1
end

meas tran cm_end find vcm at=294.5n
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
if leak[1] <= 0 | leak[1] >= leak[0]
  echo "int_charge: the held 1 does not decay, so no leak time constant can be given"
  quit 1
end
let leak_tau_ns = 30 / ln(leak[0] / leak[1])
echo "s_mv = $&s_mv"
echo "vth_mv = $&vth_mv"
echo "iso_mv = $&iso_mv"
echo "run_mv = $&run_mv"
echo "run_diff_pct = $&run_diff_pct"
echo "cm_mv = $&cm_mv"
echo "park_mv = $&park_mv"
echo "clamp_mv = $&clamp_mv"
echo "leak_tau_ns = $&leak_tau_ns"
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
.endc

.end
