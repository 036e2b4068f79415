cmp_delay -- preamplifier and comparator delay and hysteresis
* ==============================================================================
* cmp_delay.sp -- decision delay at 10 mV held overdrive, and hysteresis
* ==============================================================================

.param vcm=0.42

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* reference, with diode stand-ins for the blocks not on this bench
Xbias  vdd 0 0 vdd ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
XDlna  ib_lna ib_lna 0   0   sg13_lv_nmos w=4u l=0.5u ng=1
XDsq   bn_sq  bn_sq  0   0   sg13_lv_nmos w=4u l=0.5u ng=1
XDint  bn_int bn_int 0   0   sg13_lv_nmos w=4u l=0.5u ng=1
XDpsq  bp_sq  bp_sq  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XDpint bp_int bp_int vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* held integrator output
* The integrator holds its result on its capacitors with no resistance in
* series, so the stand-in steps the held value through 50 ohm onto 0.5 pF per
* side; a 1 kohm source would add its own 0.5 ns settling to the figure.
* Steps: +100 mV to -10 mV at 10 ns, -100 mV to +10 mV at 40 ns.
* Triangle for the trip points: -20 mV to +20 mV and back, 1.5 us each way.
.param vstep=2m
Vdif   dif 0 pwl(0 100m 10n 100m 10.1n -10m 30n -10m 30.1n -100m 40n -100m 40.1n 10m
+                60n 10m 60.1n -20m 100n -20m 1.6u 20m 3.1u -20m)
Bsp    src_p 0 v={vcm} + v(dif)/2
Bsn    src_n 0 v={vcm} - v(dif)/2
Rsp    src_p in_p 50
Rsn    src_n in_n 50
Chp    in_p  0 0.5p
Chn    in_n  0 0.5p

Xpre   vdd 0 in_p in_n out_p out_n bp_pre dewrx_preamp
Xcmp   vdd 0 out_p out_n cmp bp_cmp dewrx_comparator

* sampling flip-flop input and its wire, on the bench supply
Vclk   clk    0 0
Xff    q qn clk cmp vbench vbench 0 sg13g2_dfrbp_1
Cwire  cmp    0 10f

.control
* delay at 10 mV held overdrive
tran 2p 60n 0 10p
let vhalf = 0.5*v(vdd)[0]
set vhalf = "$&vhalf"
let vin = v(in_p)-v(in_n)
let tin_fall = -1
let tout_fall = -1
let tin_rise = -1
let tout_rise = -1
meas tran tin_fall  when vin=45m fall=1 from=9n
meas tran tout_fall when v(cmp)=$vhalf fall=1 from=9n
meas tran tin_rise  when vin=-45m rise=1 from=39n
meas tran tout_rise when v(cmp)=$vhalf rise=1 from=39n
let delay_fall_ns = 999
let delay_rise_ns = 999
if tin_fall > 0 & tout_fall > tin_fall
  let delay_fall_ns = 1e9*(tout_fall-tin_fall)
end
if tin_rise > 0 & tout_rise > tin_rise
  let delay_rise_ns = 1e9*(tout_rise-tin_rise)
end
let delay_ns = delay_fall_ns
if delay_rise_ns > delay_fall_ns
  let delay_ns = delay_rise_ns
end
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_ns = $&delay_ns"

* trip points from the slow triangle, referred to the preamp input
tran 100p 3.1u 0 1n
let vin = v(in_p)-v(in_n)
let trip_up = 999
let trip_down = -999
meas tran t_up   when v(cmp)=$vhalf rise=1 from=100n
meas tran t_down when v(cmp)=$vhalf fall=1 from=1.6u
meas tran trip_up   find vin at=t_up
meas tran trip_down find vin at=t_down
let hyst_mv = 999
if trip_up < 0.02 & trip_down > -0.02
  let hyst_mv = 1000*(trip_up-trip_down)/2
end
echo "hyst_mv = $&hyst_mv"
.endc

.end
