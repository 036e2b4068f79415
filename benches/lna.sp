lna -- LNA gain and match into the squarer
* ==============================================================================
* lna.sp -- LNA gain, S11 and coil Q at a 100 ohm differential port
* ==============================================================================
* The port is 2 x 50 ohm behind a differential EMF of 1 V, so the incident
* wave is 0.5 V and the differential S11 is 2 * (v(rf_p) - v(rf_n)) - 1.

Vdd       vdd      0        {vdd}
Vlna      vdd      vdd_lna  0
Vpd       pd       0        0

* reference, spare outputs terminated as in their blocks
Xbias     vdd 0 pd vdd ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
XMbn_int  bn_int  bn_int  0    0    sg13_lv_nmos w=2u l=1u ng=1
XMbp_int  bp_int  bp_int  vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1
XMbp_pre  bp_pre  bp_pre  vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1
XMbp_cmp  bp_cmp  bp_cmp  vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1

* RF port with pad capacitance
Vsrc_p    emf_p    0        dc 0 ac 0.5
Vsrc_n    emf_n    0        dc 0 ac 0.5 180
Rsrc_p    emf_p    rf_p     50
Rsrc_n    emf_n    rf_n     50
Cpad_p    rf_p     0        100f
Cpad_n    rf_n     0        100f

* LNA into the squarer, top-level wire loads
Xlna      vdd_lna 0 rf_p rf_n lna_p lna_n ib_lna dewrx_lna
Cw_lna_p  lna_p    0        15f
Cw_lna_n  lna_n    0        15f
Xsq       vdd 0 lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Cw_sq_p   sq_p     0        10f
Cw_sq_n   sq_n     0        10f

.control
op
let idd_ma = i(Vlna) * 1e3
echo "idd_ma = $&idd_ma"

ac lin 201 2g 6g
let gain_db = db(abs(v(lna_p) - v(lna_n)) / 0.5)
let s11_db  = db(abs(2 * (v(rf_p) - v(rf_n)) - 1))
meas ac gain_min_db min gain_db from=3.2g to=4.6g
meas ac gain_max_db max gain_db from=3.2g to=4.6g
meas ac gain_3g9_db find gain_db at=3.9g
meas ac s11_max_db max s11_db from=3.3g to=4.5g
wrdata lna.dat gain_db s11_db

* coil Q at 3.9 GHz from the instance's own element values
let omega  = 2 * pi * 3.9e9
let l_in   = @l.xlna.lin_p[inductance]
let rs_in  = @r.xlna.rin_p[resistance]
let rp_in  = @r.xlna.rpin_p[resistance]
let den_in = rs_in^2 + (omega * l_in)^2
let q_in   = (omega * l_in / den_in) / (1 / rp_in + rs_in / den_in)
let l_ld   = @l.xlna.lld_p[inductance]
let rs_ld  = @r.xlna.rld_p[resistance]
let rp_ld  = @r.xlna.rpld_p[resistance]
let den_ld = rs_ld^2 + (omega * l_ld)^2
let q_load = (omega * l_ld / den_ld) / (1 / rp_ld + rs_ld / den_ld)

echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "gain_3g9_db = $&gain_3g9_db"
echo "s11_max_db = $&s11_max_db"
echo "q_in = $&q_in"
echo "q_load = $&q_load"
.endc

.end
