* ==============================================================================
* dewrx_integrator.spice -- windowed Gm-C integrate-and-dump detector
* ==============================================================================
* The pair's drain currents reach the outputs only while win is high and go to
* the park node otherwise, so the outputs hold after the window. The park node
* is also the reset level, and it must sit inside both the preamp's input range
* and the band that the cascodes leave.

.subckt dewrx_integrator vdd vss in_p in_n out_p out_n win dump bp bn pd

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMB1  bp     bp     vdd   vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4   ; 20 uA unit at the tails' density
XCBP  bp     vdd                cap_cmim     w=45u  l=45u         ; 3 pF holds the tails' Vsg through supply ripple
XMB2  bn     bn     vss   vss  sg13_lv_nmos w=2u   l=2u    ng=1   ; holds the reference's n port, otherwise unused
XMLP  vt     pd     vdd   vdd  sg13_lv_pmos w=20u  l=0.13u ng=4   ; opens the resistor columns in power-down, in triode when on

* replica drops
* The drops below take the threshold loop's Vgs / R current, which moves far
* less over the corners than the reference (0.65 to 1.65 times).
XMBT  bt     tp     vdd   vdd  sg13_lv_pmos w=8u   l=0.5u  ng=8   ; copies the eight-unit mirror diode
XMB3  bt     bt     vss   vss  sg13_lv_nmos w=8u   l=1u    ng=2

* clamp level
* The replica sits one tail drop and one pair Vsg below vdd, so the tails
* keep their room at every supply. The drop is a reference current on rppd
* and does not move with the corner.
XRT   vt     rt     vss        rppd         w=0.5u l=31u   b=0    ; 16 kohm, 0.21 V tail room
XMV   vcl    vcl    rt    rt   sg13_lv_pmos w=8u   l=0.3u  ng=2   ; a tenth of a pair half
XMQ1  vcl    bt     vss   vss  sg13_lv_nmos w=8u   l=1u    ng=2
XCVL  vcl    vss                cap_cmim     w=18u  l=18u         ; 0.5 pF takes the couplings' common-mode charge

* PMOS cascode gate
* rc copies the pair drains, one tail drop and one pair drop below vdd. The
* cascode replica runs from XRB at a few uA, since its gate falls near 0.1 V
* at ss, where no sink would stay saturated.
XRC   vt     rc     vss        rppd         w=0.5u l=51u   b=0    ; 26.5 kohm, 0.45 V
XMQ2  rc     bt     vss   vss  sg13_lv_nmos w=8u   l=1u    ng=2
XMV2  vcas   vcas   rc    rc   sg13_lv_pmos w=0.8u l=0.2u  ng=1   ; cascode density at 2 uA
XRB   vcas   vss    vss        rppd         w=0.5u l=190u  b=0    ; 100 kohm

* NMOS cascode gate
XMKP  vbk    tp     vdd   vdd  sg13_lv_pmos w=8u   l=0.5u  ng=8
XMKR  vbk    vbk    ek    vss  sg13_lv_nmos w=5u   l=0.3u  ng=1   ; sink cascode density
XRE   ek     vss    vss        rppd         w=0.5u l=29u   b=0    ; 15 kohm, sinks at 0.2 V

* park level
* Mid-way between the NMOS cascode floor, which is fixed, and the PMOS
* cascode ceiling, which follows vdd, so the park level is vdd / 2 less one
* reference drop.
XRPA  vt     park   vss        rppd         w=0.5u l=35.5u b=0    ; 18.5 kohm
XRPB  park   vss    vss        rppd         w=0.5u l=35.5u b=0
XMQ3  park   bt     vss   vss  sg13_lv_nmos w=4u   l=1u    ng=1   ; 80 mV below vdd / 2
XCPK  park   vss                cap_cmim     w=26u  l=26u         ; 1 pF takes the reset charge

* ------------------------------------------------------------------------------
* DC restorer
* ------------------------------------------------------------------------------
* The couplings store the squarer's output level while dump is high and float
* from dump release to the sample. XRK1 and XRK2 set the clamp's time constant
* near 5 ns, so the sampled squarer noise is averaged over the dump.
XCC1  in_p   g_p                cap_cmim     w=35u  l=35u         ; 1.8 pF
XCC2  in_n   g_n                cap_cmim     w=35u  l=35u
XMC1  g_p    dump   k_p   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMC2  g_n    dump   k_n   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XRK1  k_p    vcl    vss        rppd         w=1u   l=7.5u  b=0    ; 2 kohm, holds the clamp against the corners
XRK2  k_n    vcl    vss        rppd         w=1u   l=7.5u  b=0

* ------------------------------------------------------------------------------
* Gm pair
* ------------------------------------------------------------------------------
* A rising in_p cuts the current of XM1, whose drain feeds out_n, so a pulse
* drives out_p - out_n positive. The tail is split and the degeneration
* carries no DC, so the pair keeps its room when ripple on vdd pulls the
* floating gates down.
XMT1  s1     bp     vdd   vdd  sg13_lv_pmos w=160u l=0.5u  ng=40  ; 10 units, 200 uA, wide for a low Vdsat
XMT2  s2     bp     vdd   vdd  sg13_lv_pmos w=160u l=0.5u  ng=40
XRS   s1     s2     vss        rppd         w=2u   l=24u   b=0    ; 3.2 kohm, Gm near 520 uS
XM1   c1     g_p    s1    s1   sg13_lv_pmos w=80u  l=0.3u  ng=20  ; moderate inversion at 200 uA
XM2   c2     g_n    s2    s2   sg13_lv_pmos w=80u  l=0.3u  ng=20

* cascodes
XMC3  d1     vcas   c1    c1   sg13_lv_pmos w=80u  l=0.2u  ng=20
XMC4  d2     vcas   c2    c2   sg13_lv_pmos w=80u  l=0.2u  ng=20

* ------------------------------------------------------------------------------
* Auto-zeroed sinks
* ------------------------------------------------------------------------------
* While dump is high the inputs are clamped together and each sink is
* diode-connected through its cascode, so it settles to its own pair half's
* current, tail and pair mismatch included. Its gate holds that level from
* dump release to the sample. Matching two 200 uA mirrors to the 0.1% that
* the threshold needs would take more area than the core has.
XMS1  e1     sg1    vss   vss  sg13_lv_nmos w=160u l=1u    ng=40  ; 200 uA, wide for a low Vdsat
XMS2  e2     sg2    vss   vss  sg13_lv_nmos w=160u l=1u    ng=40
XMK1  d1     vbk    e1    vss  sg13_lv_nmos w=80u  l=0.3u  ng=20
XMK2  d2     vbk    e2    vss  sg13_lv_nmos w=80u  l=0.3u  ng=20
XMA1  d1     dump   sg1   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; small, for little charge injection
XMA2  d2     dump   sg2   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XCS1  sg1    vss                cap_cmim     w=37u  l=37u         ; 2 pF dilutes the switch's charge injection
XCS2  sg2    vss                cap_cmim     w=37u  l=37u

* threshold current
* I_TH is one NMOS Vgs over rppd, not a copy of the reference, which moves by
* 0.67 to 1.5 times over the corners. Across the process corners the Vgs and
* the rppd move the same way. Over temperature the rppd hardly moves, and
* V_TH follows the Vgs alone. Half of I_TH is sourced into out_n and a
* matched half sunk from out_p, so a 0 leaves the common mode at park.
* XMGL drains the loop's high node in power-down, where XMGI is off and the
* loop would otherwise hold XMG1 subthreshold for milliseconds, drawing current.
XMGI  tx     bp     vdd   vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1   ; 5 uA sets XMG1's Vgs
XMG1  tx     ty     vss   vss  sg13_lv_nmos w=4u   l=1u    ng=1   ; weak inversion, its Vgs lies across XRG
XMG2  tp     tx     ty    vss  sg13_lv_nmos w=8u   l=0.5u  ng=4   ; wide follower, low Vgs keeps XMGI in saturation at ss
XRG   ty     vss    vss        rppd         w=0.5u l=35.2u b=0    ; 18 kohm
XCG   tx     vss                cap_cmim     w=9u   l=9u          ; dominant pole of the Vgs loop
XMGL  tx     pd     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; off in operation, so V_TH does not follow vdd
XMGD  tp     tp     vdd   vdd  sg13_lv_pmos w=8u   l=0.5u  ng=8   ; mirror diode, eight units
XMTH  th     tp     vdd   vdd  sg13_lv_pmos w=1u   l=0.5u  ng=1   ; an eighth, I_TH / 2 into out_n
XMTD  thd    tp     vdd   vdd  sg13_lv_pmos w=1u   l=0.5u  ng=1   ; an eighth for the sink
XMTN  thd    thd    vss   vss  sg13_lv_nmos w=2u   l=1u    ng=1
XMTS  ths    thd    vss   vss  sg13_lv_nmos w=2u   l=1u    ng=1   ; I_TH / 2 out of out_p

* ------------------------------------------------------------------------------
* Window steering and reset
* ------------------------------------------------------------------------------
* The drains go to the park node only while both win and dump are low, since
* during dump they hold the sink gates.
XMI1  win_b  win    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMI2  win_b  win    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1  park_en win   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2  park_en dump  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3  nor_m  win    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMN4  park_en dump  nor_m vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMW1  d1     win    out_n vss  sg13_lv_nmos w=8u   l=0.13u ng=2
XMW2  d2     win    out_p vss  sg13_lv_nmos w=8u   l=0.13u ng=2
XMP1  d1     park_en park vss  sg13_lv_nmos w=4u   l=0.13u ng=1
XMP2  d2     park_en park vss  sg13_lv_nmos w=4u   l=0.13u ng=1
XMW3  th     win    out_n vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMP3  th     win_b  park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMW4  ths    win    out_p vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMP4  ths    win_b  park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMR1  out_p  dump   park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMR2  out_n  dump   park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* integrating capacitors
* Four 25 fF units a side, interleaved so that both outputs share one centroid.
XCI1A out_p  vss                cap_cmim     w=4u   l=4u          ; 100 fF a side beside the preamp gate
XCI1B out_p  vss                cap_cmim     w=4u   l=4u
XCI1C out_p  vss                cap_cmim     w=4u   l=4u
XCI1D out_p  vss                cap_cmim     w=4u   l=4u
XCI2A out_n  vss                cap_cmim     w=4u   l=4u
XCI2B out_n  vss                cap_cmim     w=4u   l=4u
XCI2C out_n  vss                cap_cmim     w=4u   l=4u
XCI2D out_n  vss                cap_cmim     w=4u   l=4u

.ends dewrx_integrator
