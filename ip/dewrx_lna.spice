* ==============================================================================
* dewrx_lna.spice -- differential common-gate cascode LNA with coil models
* ==============================================================================
* The kit has no inductor model, so each coil is a lumped model: ideal L, a
* 3 ohm series resistance for the DC path, and a parallel resistance that
* brings Q to 10 at 3.9 GHz. These are the only ideal elements in ip/.

.subckt dewrx_lna vdd vss rf_p rf_n out_p out_n ib

* coil models
.param coil_freq = 3.9g
.param coil_q    = 10
.param l_in      = 8n
.param l_load    = 12n
.param r_dc      = 3
.param x_in      = {6.283185307 * coil_freq * l_in}
.param x_load    = {6.283185307 * coil_freq * l_load}
.param rp_in     = {(r_dc * r_dc + x_in * x_in) / (x_in / coil_q - r_dc)}
.param rp_load   = {(r_dc * r_dc + x_load * x_load) / (x_load / coil_q - r_dc)}

* input devices and cascodes
XM1   d_p    gate   rf_p   vss  sg13_lv_nmos w=48.75u l=0.13u ng=65  ; gm + gmb 22 mS at 3.1 mA
XM2   d_n    gate   rf_n   vss  sg13_lv_nmos w=48.75u l=0.13u ng=65  ; gm + gmb 22 mS at 3.1 mA
XM3   out_p  vdd    d_p    vss  sg13_lv_nmos w=58.5u  l=0.13u ng=65  ; 1.2 x XM1, lifts d_p for XM1's room at ss
XM4   out_n  vdd    d_n    vss  sg13_lv_nmos w=58.5u  l=0.13u ng=65  ; 1.2 x XM2, lifts d_n for XM2's room at ss

* gate bias replica, 1:65
* XR1 is 65 times the input coil's 3 ohm, so the replica's source sits where
* the input devices' sources sit. XRB empties the filter when ib stops.
XM5   rep_d  ib     rep_s  vss  sg13_lv_nmos w=0.75u  l=0.13u ng=1   ; one finger of XM1
XM6   ib     vdd    rep_d  vss  sg13_lv_nmos w=0.9u   l=0.13u ng=1   ; one finger of XM3
XR1   rep_s  vss    vss         rppd         w=2u     l=1.24u b=0    ; 195 ohm
XRB   ib     vss    vss         rppd         w=0.5u   l=385u  b=0    ; 196 kohm, 4 uA of ib
XR2   ib     gate   vss         rppd         w=0.5u   l=10u   b=0    ; 5.2 kohm filter
XC1   gate   vss                cap_cmim     w=18u    l=18u          ; 0.49 pF, settles in 35 ns

* input coils (model)
Lin_p   rf_p   in_p   {l_in}
Rin_p   in_p   vss    {r_dc}
Rpin_p  rf_p   vss    {rp_in}
Lin_n   rf_n   in_n   {l_in}
Rin_n   in_n   vss    {r_dc}
Rpin_n  rf_n   vss    {rp_in}

* load coils (model) and de-Q resistors
Lld_p   out_p  ld_p   {l_load}
Rld_p   ld_p   vdd    {r_dc}
Rpld_p  out_p  vdd    {rp_load}
Lld_n   out_n  ld_n   {l_load}
Rld_n   ld_n   vdd    {r_dc}
Rpld_n  out_n  vdd    {rp_load}
XR3   out_p  vdd    vss         rppd         w=2u     l=2.1u  b=0    ; 306 ohm, band of 3.2 to 4.6 GHz
XR4   out_n  vdd    vss         rppd         w=2u     l=2.1u  b=0    ; 306 ohm, band of 3.2 to 4.6 GHz

.ends dewrx_lna
