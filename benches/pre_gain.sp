pre_gain -- preamplifier gain, loaded by the comparator
* ==============================================================================
* pre_gain.sp -- preamplifier gain, output common mode and supply current
* ==============================================================================

.param vcm=0.42 vdif=0

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* reference, with diode stand-ins for the blocks not on this bench
Xbias  vdd 0 0 vdd ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
XDlna  ib_lna ib_lna 0   0   sg13_lv_nmos w=4u l=0.5u ng=1
XDsq   bn_sq  bn_sq  0   0   sg13_lv_nmos w=4u l=0.5u ng=1
XDint  bn_int bn_int 0   0   sg13_lv_nmos w=4u l=0.5u ng=1
XDpsq  bp_sq  bp_sq  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XDpint bp_int bp_int vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* integrator outputs, differential around vcm
Vinp   src_p  0 dc {vcm+vdif/2} ac 0.5
Vinn   src_n  0 dc {vcm-vdif/2} ac 0.5 180
Rsp    src_p  in_p 50
Rsn    src_n  in_n 50

Xpre   vdd 0 in_p in_n out_p out_n bp_pre dewrx_preamp
Xcmp   vdd 0 out_p out_n cmp bp_cmp dewrx_comparator
Cwire  cmp 0 15f

.control
* gain and common mode at the nominal input level
op
let out_cm_mv = 1000*(v(out_p)+v(out_n))/2
echo "out_cm_mv = $&out_cm_mv"
ac lin 1 1k 1k
let gain = mag(v(out_p)-v(out_n))
echo "gain = $&gain"

* input capacitance per side, Miller included
ac lin 1 10meg 10meg
let cin_ff = 1e15*abs(imag(i(vinp)))/(2*pi*10e6*0.5)
echo "cin_ff = $&cin_ff"

* gain at the ends of the integrator's reset range
alterparam vcm=0.36
reset
ac lin 1 1k 1k
let gain_lo_cm = mag(v(out_p)-v(out_n))
echo "gain_lo_cm = $&gain_lo_cm"
alterparam vcm=0.48
reset
ac lin 1 1k 1k
let gain_hi_cm = mag(v(out_p)-v(out_n))
echo "gain_hi_cm = $&gain_hi_cm"

* supply current with the comparator decided either way; the larger is printed
alterparam vcm=0.42
alterparam vdif=20m
reset
op
let idd_high = -1000*i(vdd)
set idd_high = "$&idd_high"
alterparam vdif=-20m
reset
op
let idd_ma = -1000*i(vdd)
if idd_ma < $idd_high
  let idd_ma = $idd_high
end
echo "idd_ma = $&idd_ma"
.endc

.end
