* ==============================================================================
* dewrx_comparator.spice -- hysteresis comparator with CMOS output stage
* ==============================================================================

.subckt dewrx_comparator vdd vss in_p in_n out bp

* bias
XM1  bp   bp   vdd  vdd  sg13_lv_pmos w=32u   l=0.4u  ng=8   ; bp diode, low density for a low tail Vdsat
XM2  tail bp   vdd  vdd  sg13_lv_pmos w=64u   l=0.4u  ng=16  ; 2 x the diode, 40 uA, low Vsg of the pair for the tail's room at ss

* decision stage, pair bulk on tail for headroom at ss
XM3  x    in_p tail tail sg13_lv_pmos w=64u   l=0.13u ng=16  ; weak inversion, low Vsg above the preamp level
XM4  y    in_n tail tail sg13_lv_pmos w=64u   l=0.13u ng=16
XM5  x    x    vss  vss  sg13_lv_nmos w=4u    l=0.25u ng=2   ; wide diode keeps x below the pair's drain limit
XM6  y    y    vss  vss  sg13_lv_nmos w=4u    l=0.25u ng=2
XM7  x    y    vss  vss  sg13_lv_nmos w=6.4u  l=0.25u ng=2   ; 1.6 x diode sets hysteresis
XM8  y    x    vss  vss  sg13_lv_nmos w=6.4u  l=0.25u ng=2

* output stage
* The rppd pull-up holds z at vdd whenever XM9 carries no current, so with bp
* at zero the inverter rests with out low and draws nothing.
XM9  z    y    vss  vss  sg13_lv_nmos w=8u    l=0.25u ng=2   ; twice y, pulls z down
XR1  vdd  z    vss  rppd w=0.5u l=38u b=0                    ; 20 kohm, z low above 60 uA
XM10 out  z    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM11 out  z    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

.ends dewrx_comparator
