* ==============================================================================
* dewrx_squarer.spice -- folded Gilbert-cell squarer
* ==============================================================================
* Every current here is a ratio of the 20 uA on bp, so the quad current and the
* pair current follow the constant-gm reference together. The gain is then set
* by R_load against the reference resistor and by the quad's gm/Id, and holds
* within about 15% over the corners.

.subckt dewrx_squarer vdd vss in_p in_n out_p out_n bp bn

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMB1  bp     bp     vdd   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1   ; unit of the p mirrors

* quad gate replica
* bn carries 20 uA from the reference and XMB4 adds 140 uA. The replica sits
* on the fold-level resistor, so the quad gates track the quad's own Vgs above
* the folding nodes, and XRC lifts the cascode gates one IR drop above the quad
* gates. rg charges the two quad-gate couplings from near vss after every
* power-down, so the replica runs at 160 uA, where rg settles within 40 ns of
* release at ss.
XMB4  bn     bp     vdd   vdd  sg13_lv_pmos w=14u   l=0.5u  ng=7   ; 7 units, 140 uA
XRC   bn     rg     vss        rppd         w=2u    l=6u    b=0    ; 0.79 kohm, quad drain room
XMR   rg     rg     fold  vss  sg13_lv_nmos w=64u   l=0.15u ng=8   ; quad length, eight times the unit
XRR   fold   vss    vss        rppd         w=2u    l=12u   b=0    ; 1.6 kohm, fold level near 0.23 V

* sink mirror
* XMC holds the diode's drain near the folding-node level, so the sinks keep
* their ratio at every corner although they sit at the edge of saturation.
* The diode is large because its offset moves both sinks together, and the
* tail slice below must absorb that error.
XMB3  sd     bp     vdd   vdd  sg13_lv_pmos w=16u   l=0.5u  ng=8   ; 8 units, 160 uA
XMC   sd     rg     dx    vss  sg13_lv_nmos w=64u   l=0.15u ng=16  ; near quad density
XMB2  dx     sd     vss   vss  sg13_lv_nmos w=8u    l=0.15u ng=4   ; 0.4 of a sink

* gate feeds
XRG1  gq_p   rg     vss        rppd         w=0.5u  l=5u    b=0    ; 2.6 kohm feed, 2 ns with the coupling
XRG2  gq_n   rg     vss        rppd         w=0.5u  l=5u    b=0
XRG3  gp_p   vss    vss        rppd         w=0.5u  l=20u   b=0    ; pair gates at vss for tail room
XRG4  gp_n   vss    vss        rppd         w=0.5u  l=20u   b=0

* ------------------------------------------------------------------------------
* Input couplings
* ------------------------------------------------------------------------------
XC1   in_p   gq_p              cap_cmim     w=24u   l=24u          ; 0.93 of the input on the quad
XC2   in_n   gq_n              cap_cmim     w=24u   l=24u
XC3   in_p   gp_p              cap_cmim     w=16u   l=16u          ; 0.91 of the input on the pair
XC4   in_n   gp_n              cap_cmim     w=16u   l=16u

* ------------------------------------------------------------------------------
* PMOS transconductor
* ------------------------------------------------------------------------------
* XMTC closes the output common-mode loop. It takes whatever tail current the
* sinks leave after the fixed loads, so the quad current stays set by the load
* ratio. Its gate is kept small because it loads the resistor midpoint, which
* is the loop's second pole. With the outputs above their level, as after
* power-down, XMTC is off and its share is all that pulls them down through
* the clamped couplings, so it carries a third of the tail, far above the
* sinks' mismatch. A wider XMTC would bring the midpoint's pole down onto the
* loop's crossover.
XMT   tail   bp     vdd   vdd  sg13_lv_pmos w=44u   l=0.5u  ng=11  ; 22 units, 0.44 mA
XMTC  tail   cm     vdd   vdd  sg13_lv_pmos w=16u   l=0.15u ng=4   ; 0.23 mA at tt, output level vdd - Vsg
XMP1  f1     gp_p   tail  vdd  sg13_lv_pmos w=24u   l=0.13u ng=8
XMP2  f2     gp_n   tail  vdd  sg13_lv_pmos w=24u   l=0.13u ng=8

* ------------------------------------------------------------------------------
* Folding sinks, NMOS quad and cascodes
* ------------------------------------------------------------------------------
XMS1  f1     sd     vss   vss  sg13_lv_nmos w=20u   l=0.15u ng=10  ; 0.42 mA, short for low fold capacitance
XMS2  f2     sd     vss   vss  sg13_lv_nmos w=20u   l=0.15u ng=10

XMQ1  qn     gq_p   f1    vss  sg13_lv_nmos w=28u   l=0.15u ng=8   ; weak inversion at 43 uA
XMQ2  qp     gq_n   f1    vss  sg13_lv_nmos w=28u   l=0.15u ng=8
XMQ3  qn     gq_n   f2    vss  sg13_lv_nmos w=28u   l=0.15u ng=8
XMQ4  qp     gq_p   f2    vss  sg13_lv_nmos w=28u   l=0.15u ng=8

* The cascodes keep the quad's low output resistance off the load, which
* otherwise set the gain and fell with the quad current at the fast corner.
XMK1  out_n  bn     qn    vss  sg13_lv_nmos w=48u   l=0.13u ng=12
XMK2  out_p  bn     qp    vss  sg13_lv_nmos w=48u   l=0.13u ng=12

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The PMOS loads are current sources and carry the whole quad current. The
* resistors carry no DC, set the differential gain and the output pole near
* 1 ns, and their midpoint is the common-mode sense.
XMPL1 out_p  bp     vdd   vdd  sg13_lv_pmos w=8u    l=0.5u  ng=4   ; 4 units, 86 uA
XMPL2 out_n  bp     vdd   vdd  sg13_lv_pmos w=8u    l=0.5u  ng=4
XRL1  cm     out_p  vss        rppd         w=1u    l=48u   b=0    ; 12.5 kohm, room for the drawn fold wiring
XRL2  cm     out_n  vss        rppd         w=1u    l=48u   b=0

* sense bypass
* XMTC's gate on the midpoint behind 6.25 kohm is the loop's second pole,
* near 0.6 GHz at tt. With dump low the integrator's couplings reach only the
* pair gates, which hardly load the outputs, and without XCB1 and XCB2 the
* crossover rises to 0.4 to 0.65 GHz, onto that pole. XCB1 and XCB2 pass the outputs' common mode to the
* gate above it. They load each output for the differential signal too and
* cost 1 to 5% of S over the corners, so they are no larger than the margin
* needs.
XCB1  out_p  cm                cap_cmim     w=3.8u  l=3.8u         ; 22 fF, 50 degrees or more with the clamp open
XCB2  out_n  cm                cap_cmim     w=3.8u  l=3.8u

.ends dewrx_squarer
