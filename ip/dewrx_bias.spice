* ==============================================================================
* dewrx_bias.spice -- constant-gm current reference with power-down
* ==============================================================================
* The PMOS cascode gate of bn_int comes from the IR drop on XRP. The short
* cascode keeps the loop's gate-node capacitance low for the 40 ns wake-up.

.subckt dewrx_bias vdd vss pd pd_b ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp

* beta-multiplier core, 20 uA a branch
XMN1  gate_n gate_n vss    vss  sg13_lv_nmos w=4u   l=1u    ng=2   ; reference diode, long for low DIBL
XMN2  sw     gate_n degen  vss  sg13_lv_nmos w=16u  l=1u    ng=8   ; four units of XMN1
XMN3  casc_p pd_b   sw     vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; series switch, stacks XMN2 off
XMP1  casc_n gate_p vdd    vdd  sg13_lv_pmos w=8u   l=0.5u  ng=4   ; unit PMOS, moderate inversion
XMP2  gate_p gate_p vdd    vdd  sg13_lv_pmos w=8u   l=0.5u  ng=4   ; reference diode
XRS   degen  vss    vss         rppd         w=1u   l=16.3u b=0    ; 4.3 kohm sets 20 uA
XRN   casc_n gate_n vss         rppd         w=0.5u l=24u   b=0    ; 12.3 kohm, matches the XRP drop
XRP   gate_p casc_p vss         rppd         w=0.5u l=22u   b=0    ; 11.3 kohm, PMOS cascode drop

* start-up
* XMS1 pulls kick up while pd is low and XMS2 holds it down once gate_n is
* up. While kick is high, XMS3 drags gate_p down and the core leaves the
* zero-current state. XCK lifts kick at once when pd falls or the supply
* steps, and XMS1 alone covers slow supply ramps.
XMS1  kick   pd     vdd    vdd  sg13_lv_pmos w=0.15u l=8u   ng=1   ; weak pull-up, under 1 uA
XMS2  kick   gate_n vss    vss  sg13_lv_nmos w=4u   l=1u    ng=1   ; off below 0.3 V on gate_n
XMS3  gate_p kick   vss    vss  sg13_lv_nmos w=6u   l=0.13u ng=1   ; strong pull at slow corner
XCK   pd_b   kick               cap_cmim     w=5u   l=5u           ; 38 fF, kick on pd release

* power-down
XMD1  gate_n pd     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; clamps NMOS gates to vss
XMD2  gate_p pd_b   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   ; clamps PMOS gates to vdd

* n-type outputs
* bn_sq and ib_lna sit 0.8 to 0.9 V above vss, at the squarer's replica and
* the LNA's gate, which leaves room for one saturated PMOS and no cascode.
XMO1  bn_sq  gate_p vdd    vdd  sg13_lv_pmos w=8u   l=0.5u  ng=4   ; 20 uA, matches XMP2
XMO2  src2   gate_p vdd    vdd  sg13_lv_pmos w=8u   l=0.5u  ng=4   ; 20 uA, matches XMP2
XMC2  bn_int casc_p src2   src2 sg13_lv_pmos w=12u  l=0.13u ng=2   ; short for low gate load, 1.5 x wide for XMO2's room at ss
XMO3  ib_lna gate_p vdd    vdd  sg13_lv_pmos w=20u  l=0.5u  ng=10  ; 50 uA for the LNA replica

* p-type outputs
* No cascodes here: each output sits one PMOS diode below vdd, so its drain
* voltage moves little. The pull-ups take the block diodes to vdd in
* power-down, because a floating diode node leaves the wide PMOS mirrors
* leaking microamps at the fast corner. With the full supply across them the
* four sinks alone leaked 0.1 uA at ff and 70 C, so each is stacked with a
* switch that opens in power-down.
XMO4  so4    gate_n vss    vss  sg13_lv_nmos w=4u   l=1u    ng=2   ; 20 uA, matches XMN1
XMX4  bp_sq  pd_b   so4    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   ; stacks XMO4 off in power-down
XMU4  bp_sq  pd_b   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   ; pull-up in power-down
XMO5  so5    gate_n vss    vss  sg13_lv_nmos w=8u   l=1u    ng=4   ; 40 uA, two XMN1 units
XMX5  bp_int pd_b   so5    vss  sg13_lv_nmos w=4u   l=0.13u ng=1   ; stacks XMO5 off in power-down
XMU5  bp_int pd_b   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   ; pull-up in power-down
XMO6  so6    gate_n vss    vss  sg13_lv_nmos w=4u   l=1u    ng=2   ; 20 uA, matches XMN1
XMX6  bp_pre pd_b   so6    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   ; stacks XMO6 off in power-down
XMU6  bp_pre pd_b   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   ; pull-up in power-down
XMO7  so7    gate_n vss    vss  sg13_lv_nmos w=4u   l=1u    ng=2   ; 20 uA, matches XMN1
XMX7  bp_cmp pd_b   so7    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   ; stacks XMO7 off in power-down
XMU7  bp_cmp pd_b   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   ; pull-up in power-down
.ends dewrx_bias
