* ==============================================================================
* dewrx_squarer.spice -- folded Gilbert-cell squarer
* ==============================================================================
* The loads are rppd to vdd, because PMOS current-source loads made 40% of the
* output noise. The common-mode loop then sets the quad current to about
* Vsg(XMTC) / (2 R_load), near 20 uA a device at every corner, while the
* pair and sink currents stay ratios of the 20 uA on bp.

.subckt dewrx_squarer vdd vss in_p in_n out_p out_n bp bn

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMB1  bp     bp     vdd   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1   ; unit of the p mirrors

* quad gate replica
* bn carries 20 uA from the reference. The replica sits on the fold-level
* resistor, so the quad gates track the quad's own Vgs above the folding nodes,
* and XRC lifts the cascode gates one IR drop above the quad gates. bn must
* stay within about 0.22 V of vdd at ss for the reference's output device.
XRC   bn     rg     vss        rppd         w=0.5u  l=20u   b=0    ; 10.5 kohm, quad drain room
XMR   rg     rg     fold  vss  sg13_lv_nmos w=8u    l=0.15u ng=1   ; quad length, denser than the quad
XRR   fold   vss    vss        rppd         w=0.5u  l=26u   b=0    ; 13.6 kohm, fold level for the sinks

* sink mirror
* XMC holds the diode's drain near the folding-node level, so the sinks keep
* their ratio at every corner.
XMB3  sd     bp     vdd   vdd  sg13_lv_pmos w=16u   l=0.5u  ng=8   ; 8 units, 170 uA
XMC   sd     rg     dx    vss  sg13_lv_nmos w=64u   l=0.15u ng=16  ; near quad density
XMB2  dx     sd     vss   vss  sg13_lv_nmos w=8u    l=0.15u ng=4   ; half a sink

* gate feeds
XRG1  gq_p   rg     vss        rppd         w=0.5u  l=20u   b=0    ; 10 kohm feed
XRG2  gq_n   rg     vss        rppd         w=0.5u  l=20u   b=0
XRG3  gp_p   vss    vss        rppd         w=0.5u  l=20u   b=0    ; pair gates at vss for tail room
XRG4  gp_n   vss    vss        rppd         w=0.5u  l=20u   b=0

* ------------------------------------------------------------------------------
* Input couplings
* ------------------------------------------------------------------------------
XC1   in_p   gq_p              cap_cmim     w=24u   l=24u          ; 0.93 of the input on the quad
XC2   in_n   gq_n              cap_cmim     w=24u   l=24u
XC3   in_p   gp_p              cap_cmim     w=16u   l=16u          ; pair coupling
XC4   in_n   gp_n              cap_cmim     w=16u   l=16u

* ------------------------------------------------------------------------------
* PMOS transconductor
* ------------------------------------------------------------------------------
* XMTC closes the output common-mode loop and sets the output level one Vsg
* below vdd. It is wide and long so that this Vsg stays small at ss, where the
* cascodes need the output above 0.6 V. It takes whatever tail current the
* sinks leave after the quad, about 15 uA at ss and 180 uA at ff.
XMT   tail   bp     vdd   vdd  sg13_lv_pmos w=52u   l=0.5u  ng=13  ; 26 units, 0.53 mA
XMTC  tail   cm     vdd   vdd  sg13_lv_pmos w=80u   l=0.5u  ng=20  ; moderate inversion, output at vdd - 0.45 V
XMP1  f1     gp_p   tail  vdd  sg13_lv_pmos w=20u   l=0.13u ng=8   ; narrow for drain room at ff
XMP2  f2     gp_n   tail  vdd  sg13_lv_pmos w=20u   l=0.13u ng=8

* ------------------------------------------------------------------------------
* Folding sinks, NMOS quad and cascodes
* ------------------------------------------------------------------------------
* The folding-node capacitance takes the pair's current away from the quad at
* 3.9 GHz, so the sinks and quad are kept short and narrow.
XMS1  f1     sd     vss   vss  sg13_lv_nmos w=16u   l=0.15u ng=8   ; 0.34 mA
XMS2  f2     sd     vss   vss  sg13_lv_nmos w=16u   l=0.15u ng=8

XMQ1  qn     gq_p   f1    vss  sg13_lv_nmos w=14u   l=0.15u ng=4   ; weak inversion at 20 uA
XMQ2  qp     gq_n   f1    vss  sg13_lv_nmos w=14u   l=0.15u ng=4
XMQ3  qn     gq_n   f2    vss  sg13_lv_nmos w=14u   l=0.15u ng=4
XMQ4  qp     gq_p   f2    vss  sg13_lv_nmos w=14u   l=0.15u ng=4

* The cascodes keep the quad's low output resistance off the load, which
* otherwise set the gain and moved it with the corners.
XMK1  out_n  bn     qn    vss  sg13_lv_nmos w=48u   l=0.13u ng=12  ; lower density than the quad
XMK2  out_p  bn     qp    vss  sg13_lv_nmos w=48u   l=0.13u ng=12

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* XRT1 and XRT2 carry the quad current and set the gain against the
* reference resistor. XRL1 and XRL2 carry no DC, and their midpoint is the
* common-mode sense. Their length keeps the differential load near 7.6 kohm
* and the output pole near 190 MHz at tt.
XRT1  vdd    out_p  vss        rppd         w=1u    l=40u   b=0    ; 10.4 kohm
XRT2  vdd    out_n  vss        rppd         w=1u    l=40u   b=0
XRL1  cm     out_p  vss        rppd         w=0.5u  l=76u   b=0    ; 40 kohm sense
XRL2  cm     out_n  vss        rppd         w=0.5u  l=76u   b=0

.ends dewrx_squarer
