* ==============================================================================
* dewrx_preamp.spice -- PMOS-input preamplifier with rppd loads
* ==============================================================================
* The rppd loads meet at a centre tap that sets the gates of the NMOS sinks, so
* the sinks carry the DC current and the rppd set the gain. The pair runs in
* weak inversion for the lowest Vsg at ss and 0 C, where the tail has about
* 0.65 V left below vdd. Its wells sit 0.15 V (ss) to 0.26 V (ff) below the
* tail, a forward bias that lowers Vsg by about 25 mV at ss and leaks under
* 10 nA at ff and 70 C.

.subckt dewrx_preamp vdd vss in_p in_n out_p out_n bp

* bias
XM1  bp    bp   vdd  vdd  sg13_lv_pmos w=32u  l=0.4u  ng=8    ; bp diode, low density for a low tail Vdsat
XM2  tail  bp   vdd  vdd  sg13_lv_pmos w=160u l=0.4u  ng=40   ; 5 x the diode, 100 uA
XM7  nd    bp   vdd  vdd  sg13_lv_pmos w=8u   l=0.4u  ng=2    ; 5 uA for the well and gate shifts
XM8  nd    nd   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1

* well bias
XM9  nw    nd   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1
XRB  tail  nw   vss  rppd w=0.5u l=60u b=0                    ; 0.15 to 0.26 V of forward bias

* input pair
XM3  out_n in_p tail nw   sg13_lv_pmos w=48u  l=0.13u ng=12   ; weak inversion, least Vsg for its gate area
XM4  out_p in_n tail nw   sg13_lv_pmos w=48u  l=0.13u ng=12
* The crossed MIM units cancel about 70% of the pair's gate-drain overlap,
* whose Miller multiple was most of the capacitance on the held outputs.
XC1  in_p  out_p cap_cmim w=3u l=3u
XC2  in_n  out_n cap_cmim w=3u l=3u

* loads
XM10 cm    nd   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1
XR3  tap   cm   vss  rppd w=0.5u l=5u   b=0                   ; XM10's 5 uA holds the sink gates 40 mV below the outputs
XM5  out_p cm   vss  vss  sg13_lv_nmos w=12u  l=1u    ng=2    ; long for ro
XM6  out_n cm   vss  vss  sg13_lv_nmos w=12u  l=1u    ng=2
XR1  out_p tap  vss  rppd w=0.5u l=40u b=0
XR2  out_n tap  vss  rppd w=0.5u l=40u b=0

.ends dewrx_preamp
