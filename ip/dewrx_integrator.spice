* ==============================================================================
* dewrx_integrator.spice -- windowed Gm-C integrate-and-dump detector
* ==============================================================================
* The pair's drain currents reach the outputs only while win is high and go to
* the park node otherwise, so the outputs hold after the window. The park node
* is also the reset level, and it must sit inside both the preamp's input range
* and the band that the cascodes leave.

.subckt dewrx_integrator vdd vss in_p in_n out_p out_n win dump bp bn

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* bp takes 40 uA, so it slews from vdd to its level within 50 ns of release
* at ss against XCBP and the tails' gates.
XMB1  bp     bp     vdd   vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2   ; 40 uA, two 20 uA units
XCBP  bp     vdd                cap_cmim     w=26u  l=26u         ; 1 pF holds every PMOS source's Vsg through supply ripple
XMB2  bn     bn     vss   vss  sg13_lv_nmos w=2u   l=2u    ng=1   ; sink drains near 0.12 (ss) to 0.22 V (ff)
XMB6  park   bp     vdd   vdd  sg13_lv_pmos w=8u   l=0.5u  ng=4   ; 40 uA keeps the park diode on
XMB7  park   park   pk    vss  sg13_lv_nmos w=20u  l=0.5u  ng=4   ; reset level 0.41 to 0.44 V
XRPK  pk     vss    vss        rppd         w=1u   l=5.7u  b=0    ; 1.5 kohm lifts the fast corner clear of the sink cascodes

* clamp level
* A scaled pair half with rppd for its tail: the clamp level sits one pair
* Vsg below a node that tracks vdd, so the tails keep their room at ss and the
* pair its drain room at ff. XRL takes the couplings' charge after release
* with about 3 kohm instead of the 10 kohm that took 65 to 85 ns to settle.
XMLP  rtop   bp     vdd   vdd  sg13_lv_pmos w=60u  l=0.13u ng=12  ; off in power-down, in triode when on
XRT   rtop   rt     vss        rppd         w=1u   l=5u    b=0    ; tail stand-in, about 1.4 kohm
XMV   vcl    vcl    rt    rt   sg13_lv_pmos w=20u  l=0.3u  ng=5   ; half a pair device at about its current density
XRL   vcl    vss    vss        rppd         w=1u   l=11u   b=0    ; 2.9 kohm, 0.3 (ss) to 0.49 V (ff)

* cascode gate
* Two PMOS diodes below vdd: the gate stays near vss at ss, where the pair
* needs its drain room, and rises to 0.2 V at ff, where the outputs need it.
XMV2  n1     n1     rtop  rtop sg13_lv_pmos w=4u   l=0.5u  ng=2
XMV3  vcas   vcas   n1    n1   sg13_lv_pmos w=4u   l=0.5u  ng=2
XRV   vcas   vss    vss        rppd         w=1u   l=42u   b=0    ; 11 kohm

* ------------------------------------------------------------------------------
* DC restorer
* ------------------------------------------------------------------------------
* The couplings store the squarer's output level while dump is high and float
* from dump release to the sample.
XCC1  in_p   g_p                cap_cmim     w=35u  l=35u         ; 1.8 pF, 20 times the pair gate at the fast corner
XCC2  in_n   g_n                cap_cmim     w=35u  l=35u
XMC1  g_p    dump   vcl   vss  sg13_lv_nmos w=2u   l=0.13u ng=1   ; 2 um, clamp settles in a few ns
XMC2  g_n    dump   vcl   vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Gm pair
* ------------------------------------------------------------------------------
* A rising in_p cuts the current of XM1, whose drain feeds out_n, so a pulse
* drives out_p - out_n positive. The tail is split and the degeneration
* carries no DC, so the pair keeps its room when ripple on vdd pulls the
* floating gates down.
XMT1  s1     bp     vdd   vdd  sg13_lv_pmos w=40u  l=0.5u  ng=20  ; 10 units, 200 uA
XMT2  s2     bp     vdd   vdd  sg13_lv_pmos w=40u  l=0.5u  ng=20
XRS   s1     s2     vss        rppd         w=2u   l=24u   b=0    ; 3.2 kohm, Gm near 520 uS
XM1   c1     g_p    s1    s1   sg13_lv_pmos w=40u  l=0.3u  ng=10  ; moderate inversion at 200 uA
XM2   c2     g_n    s2    s2   sg13_lv_pmos w=40u  l=0.3u  ng=10

* cascodes
XMC3  d1     vcas   c1    c1   sg13_lv_pmos w=40u  l=0.13u ng=10  ; short for low output capacitance
XMC4  d2     vcas   c2    c2   sg13_lv_pmos w=40u  l=0.13u ng=10

* ------------------------------------------------------------------------------
* Auto-zeroed sinks
* ------------------------------------------------------------------------------
* While dump is high the inputs are clamped together and each sink is
* diode-connected through its cascode, so it settles to its own pair half's
* current, tail and pair mismatch included. Its gate holds that level from
* dump release to the sample. Matching two 200 uA mirrors to the 0.1% that
* the threshold needs would take more area than the core has.
XMS1  e1     sg1    vss   vss  sg13_lv_nmos w=80u  l=1u    ng=20  ; 200 uA, 0.49 pF of gate
XMS2  e2     sg2    vss   vss  sg13_lv_nmos w=80u  l=1u    ng=20
XMK1  d1     bn     e1    vss  sg13_lv_nmos w=40u  l=0.5u  ng=10  ; the sinks' output resistance sets the leak
XMK2  d2     bn     e2    vss  sg13_lv_nmos w=40u  l=0.5u  ng=10
XMA1  d1     dump   sg1   vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; small, for little charge injection
XMA2  d2     dump   sg2   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XCS1  sg1    vss                cap_cmim     w=37u  l=37u         ; 2 pF dilutes the switch's charge injection
XCS2  sg2    vss                cap_cmim     w=37u  l=37u

* threshold current
* I_TH is one NMOS Vgs over rppd, not a copy of the reference, which moves by
* 0.67 to 1.5 times over the corners. Across the process corners the Vgs and
* the rppd move the same way, so V_TH stays within about 25% on the drawn core.
* Over temperature the rppd hardly moves, and V_TH follows the Vgs alone.
* XMGL drains the loop's high node in power-down, where XMGI is off and the
* loop would otherwise hold XMG1 subthreshold for milliseconds, drawing current.
XMGI  tx     bp     vdd   vdd  sg13_lv_pmos w=1u   l=0.5u  ng=1   ; 5 uA sets XMG1's Vgs
XMG1  tx     ty     vss   vss  sg13_lv_nmos w=4u   l=1u    ng=1   ; weak inversion, its Vgs lies across XRG
XMG2  tp     tx     ty    vss  sg13_lv_nmos w=8u   l=0.5u  ng=4   ; wide follower, low Vgs keeps XMGI in saturation at ss
XRG   ty     vss    vss        rppd         w=0.5u l=35.2u b=0    ; 18 kohm, V_TH near 45 mV with the drawn output wiring
XCG   tx     vss                cap_cmim     w=9u   l=9u          ; dominant pole of the Vgs loop
XMGL  tx     bp     vss   vss  sg13_lv_nmos w=0.5u  l=8u  ng=1   ; under 1.5 uA while bp sits low, a switch once bp rises in power-down
XMGD  tp     tp     vdd   vdd  sg13_lv_pmos w=4u   l=0.5u  ng=4   ; mirror diode, four units
XMTH  th     tp     vdd   vdd  sg13_lv_pmos w=1u   l=0.5u  ng=1   ; a quarter of the Vgs current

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
XMW1  d1     win    out_n vss  sg13_lv_nmos w=8u   l=0.13u ng=2   ; wide, the source sits near 0.46 V at ss
XMW2  d2     win    out_p vss  sg13_lv_nmos w=8u   l=0.13u ng=2
XMP1  d1     park_en park vss  sg13_lv_nmos w=4u   l=0.13u ng=1
XMP2  d2     park_en park vss  sg13_lv_nmos w=4u   l=0.13u ng=1
XMW3  th     win    out_n vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMP3  th     win_b  park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
* The threshold switches' twins on out_p carry no current. Without them the
* window's closing charge lands on out_n alone, and with the drawn wiring's
* imbalance V_TH fell by a third.
XMW4  thd    win    out_p vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMP4  thd    win_b  park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMR1  out_p  dump   park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMR2  out_n  dump   park  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* integrating capacitors
* Two 50 fF units a side, drawn ABBA about the degeneration resistor.
XCI1A out_p  vss                cap_cmim     w=4u   l=8u          ; 100 fF a side beside the preamp gate
XCI1B out_p  vss                cap_cmim     w=4u   l=8u
XCI2A out_n  vss                cap_cmim     w=4u   l=8u
XCI2B out_n  vss                cap_cmim     w=4u   l=8u

.ends dewrx_integrator
