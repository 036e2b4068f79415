# dewrx design failures

Each failure met while building dewrx is noted with its cause and fix, newest last.

## 1 Double clock edges into the sequencer

The first co-simulation of the sequencer counted the wake-up in half the time. The analog-to-digital bridge had two thresholds (0.5 and 0.7 V) and passed an unknown between them, and Icarus counts both 0 to X and X to 1 as rising edges, so every clock edge was seen twice. The bridges now have one threshold at vdd/2.

## 2 Sequencer never reset at the start of a run

With the supply already up at the operating point, pd was high from time zero and no input of the sequencer changed until pd fell. d_cosim hands the first input values to Icarus before its time zero, which gives no posedge, and the clock is blocked in power-down, so the flip-flops stayed unknown and valid showed as a mid-supply level. The bench harness now ramps both supplies from zero with pd high, which is how the macro powers up, and the logic sees pd rise. The measurement reads an unknown level as no symbol and as wrong data, so this failure cannot pass as a decode again.

## 3 Pulse pattern functions dropped by ngspice

A `.func` called inside a ternary branch of another `.func` is reported as an unknown function. The bit selection in the bench harness multiplies by comparisons instead of branching. The harness's bell-curve function was first named `gauss`, which the kit's mismatch models use, and broke every mismatch run; it is now `bell`.

## 4 Integrator output leaking away within the window

The first integrator had plain NMOS sinks and an uncascoded pair. Its output resistance was 5 to 8 kohm a side, so with about 0.6 pF the outputs leaked back with a time constant near 4 ns and S was 61 mV against 220 mV. Both the pair and the sinks are now cascoded. The leak is down to a time constant of about 12 ns at typical, which still takes part of the pulse before the sample (see the pending list).

## 5 Preamp gate as the integrating capacitor

The preamp's input pair (50/0.4 um) loaded each integrator output with 392 fF, Miller capacitance included, four times the cap_cmim integrating capacitor, and held Gm/C near 0.5 per ns. The pair is now 24/0.2 um with 130 fF of input capacitance, and the preamp gain fell from 10.3 to 8.5.

## 6 Common mode running out of the cascodes' range

The sinks first mirrored a simple diode, which did not see the pair's cascode and tail drops, so the sinks and the pair differed by 9 to 16 uA a side. Within one window this moved the output common mode by 120 to 225 mV and cut off the PMOS cascodes. The sinks now mirror a tenth of a pair half with its cascodes.

## 7 Threshold current in triode

The threshold current was first mirrored from the cascode gate diode. At a cascode gate of 0.77 V its transistor left saturation at the lowest output level and added 24 uS to out_p. It is now mirrored from the sink gate.

## 8 Sink cascodes in triode at the fast corner

At the fast corner the reset level (one NMOS diode) fell to 0.26 V while the cascode gate held the sink drains at 0.21 V, so the cascodes were in triode and S fell to 60 mV. The park diode now sits on 1.5 kohm of rppd and the reset level spans 0.32 to 0.45 V over the corners.

## 9 Gm halved by supply ripple

The squarer's output follows vdd, and the couplings pass a vdd step during the float to the pair gates. When vdd fell before the window, the gates fell by about 50 mV and took the pair, which had only 0.16 V across it, into triode. The integrator's gain then changed by two between symbols and the ripple bench's 1s ranged from 17 to 200 mV. The tail is now split so the degeneration carries no DC, and the clamp level moved from 0.11 to 0.2 V, which leaves 0.23 V across the pair.

## 10 Power-down current of 4.4 uA

With the reference off, the diode nodes of the PMOS mirrors in each block floated 0.2 to 0.25 V below vdd, and the wide tails leaked microamps at the fast corner. The reference's p-type outputs now have pull-ups to vdd in power-down in place of their cascodes.

## 11 Symbol lost at the pattern boundary

With the pattern starting at symbol 3, the harness sent the fill bit in symbol 3, because ngspice's parameters carry a rounding of a few 1e-16 and the comparison of the symbol index with the first pattern symbol failed at equality. The wake bench counted 3 of 4 correct at the early release. The harness now compares and takes floors half a symbol clear of the integers.

## 12 Squarer gain collapsing at both corners

The squarer's output level was the small difference of the quad current and a fixed PMOS load current, times 18.5 kohm. At the slow corner the outputs fell to 0.28 V and took the quad out of saturation, and at the fast corner they rose to 1.14 V and took the loads out. The equivalent peak fell from 186 mV at typical to 111 and 101 mV. The load PMOS now take their gates from the midpoint of two resistors across the outputs, which sets the output level one PMOS Vsg below vdd, and the quad current was lowered for output resistance.

## 13 False 1s from sink mismatch

Two 200 uA sinks on one gate differed by 1.6 uA at 1 sigma, which is 21 mV at the output against a V_TH of 47 mV. The fixed-seed noinput run at tt read every zero as a one in one sample of 20 (zero margins from 0.3 to 72 mV). Each sink is now auto-zeroed to its own pair half while dump is high, and V_TH spreads from 38.6 to 44.4 mV over 20 samples.

## 14 Window switches too weak at the slow corner

The NMOS switches between the cascoded drains and the outputs have their sources near 0.46 V at ss, 1.08 V and 0 C, where body effect leaves them little overdrive. The threshold current's 0.5 um switch could not pass 3.5 uA, its PMOS source fell into triode and V_TH halved to 20 mV. The window switches are now 8 um and the threshold switches 2 um.

## 15 Gm compression at 250 mV

The Gm pair must hold its Gm within 5% up to +/-250 mV of differential input. Three attempts are recorded, each measured by the int_gm bench at tt, slow and fast. With one tail, 1.3 kohm of degeneration and replica-biased sinks the compression was 5.7, 29.5 and 5.9%, the pair running out of headroom at ss. With the split tail, 2.7 kohm and auto-zeroed sinks it was 5.0, 4.1 and 5.2%. With 3.2 kohm it was 4.8, 3.2 and 5.04%, and 5.06% at fast once the couplings grew to 1.8 pF, so the fast corner still misses by a small amount, and more degeneration would cost S. The item stays on the pending list with that figure.

## 16 Squarer starved by its sink mirror's mismatch

In one of the ten fixed-seed decode samples at tt no pulse reached the integrator and only the five zeros were decoded. The squarer's quad carried 15 nA instead of about 75 uA a side. The quad current is the sink current less the pair half, and the sinks mirrored a 0.75/0.15 um diode whose threshold spread alone moves them by about 12% (47 uA) at 1 sigma. The sink diode is now 6/0.15 um at 160 uA, of which 140 uA comes from the tail's own PMOS mirror, so the sinks follow the tail. The squarer's equivalent peak over 20 mismatch samples now spans 238 to 263 mV, against 137 to 273 mV before.

## 17 Coupling capacitor below 19 times the pair gate at the fast corner

The 1.6 pF couplings were 20.5 times the pair's gate capacitance (80 fF) at tt, but at the fast corner the cap_cmim is 10% smaller and the gate larger, so the ratio fell to 18.0 against the 19 that holds the divider loss within 5%. The couplings are now 35 by 35 um (1.84 pF at tt), which gives 20.3 at the fast corner.

## 18 Gm bench holding the outputs at the wrong level

The int_gm bench held both outputs with fixed sources at a level read from the park node while dump was high. Through the reset switches the sources dragged the park node to their own starting level, so the outputs were held 57 mV (tt) and 91 mV (slow) below the true reset level, where the pair and its cascodes have more room. The compression figures of failure 15 came from that bench. The outputs now follow the park node through unity-gain sources, and at the true reset level the compression is 5.1% at tt, 12.9% at slow and 5.0% at fast.

## 19 Squarer gain following the reference's spread

With the block bench biased from the reference instead of ideal 20 uA sources, the squarer's equivalent peak was 267 mV at tt, 185 mV at slow and 224 mV at fast, and only 52 mV of peak reached the integrator at slow in the receiver. The quad carried the sink current less the pair half, about 12% of the sink, from two mirrors of different type, so its current spread 9 to 59 uA for a 2.2 to 1 spread of the reference, and the folding-node pole followed it. Every current in the squarer is now a ratio of the 20 uA on bp: the loads are fixed PMOS sources that set the quad current, NMOS cascodes keep the quad's output resistance off the load, the sinks mirror a diode whose drain is cascoded to the folding level, and a small PMOS tail slice gated from the load midpoint closes the common-mode loop. The equivalent peak is now 285, 241 and 280 mV.

## 20 Squarer common-mode loop through the sinks

The first ratioed squarer closed its common-mode loop through the folding sinks. The loops bench gave 14, 34 and 4 degrees of phase margin (tt, slow, fast), with the folding and cascode nodes near the 2 GHz crossover, and a feed-forward capacitor across the load resistors raised it only to 40 to 60 degrees. The loop now acts on a small slice of the PMOS tail, whose gate is the only load on the resistor midpoint, and its margin is 78 to 98 degrees.

## 21 DC restorer settling after wake-up

After pd release the Gm pair's gates started near 0.56 V and fell to the clamp level with a time constant of 65 to 85 ns, because the clamp level came from 10 kohm of rppd, which absorbed the charge of both 1.8 pF couplings only while dump was high. The first 1 after release held 91% of the settled 1 at tt and 58% at slow. The clamp level now comes from a scaled pair half with rppd in place of its tail and 2.9 kohm to vss, and the clamp switches are 2 um wide. The first 1 holds 100% of the settled one at every corner in the decode and wake benches.

## 22 Integrator output at the bottom of the cascodes at the fast corner

With the PMOS cascode gates at vss and the clamp level fixed near 0.2 V, the integrator's outputs sat at 332 mV at the fast corner, where the cascodes left no room, and the 159 mV squarer peak gave only 94 mV of held 1. The clamp level now sits one pair Vsg below a node that tracks vdd (0.30 V at slow, 0.49 V at fast), the cascode gates come from two PMOS diodes below that node (0.04 to 0.21 V), and the sink cascodes are 0.5 um long. The held 1 at fast is now 336 mV.

## 23 Threshold at the edges of its range

I_TH was a copy of the reference, which moves by 0.67 to 1.5 times over the corners, so once the chain held its gain V_TH in the receiver was 27.0 mV at slow and 64.2 mV at fast, inside 27 to 65 mV by 0.03 and 0.8 mV. I_TH is now one NMOS Vgs over rppd, mirrored into the threshold switch. The Vgs falls where the rppd falls, and V_TH in the receiver is 44, 38 and 42 mV (tt, slow, fast).

## 24 Threshold loop ringing

The Vgs-over-rppd loop of failure 23 closed at 740 to 800 MHz with 12 degrees of phase margin at tt and 8 at fast, found by the loops bench. A 120 fF cap_cmim on the high-impedance node makes it dominant, and the margin is now 86 to 123 degrees.

## 25 Leak measured through the threshold ramp

The int_charge bench measured the output leak on a 1 whose window stayed open for 30 ns. I_TH flows into one output during the whole window, and once the threshold became larger at slow its ramp took that output out of the cascodes' range, so the figure at slow fell from 23 to 13 ns when the threshold grew, with no change in the output resistance. The bench now opens a second long window on a 0 and takes the difference of the two, which removes the ramp, and it fails when the difference does not decay. On the first extracted integrator that check stopped the bench at slow, because 6.5 ns after the peak the slower extracted squarer was still feeding the window, so the three points now lie 9.5, 15.5 and 21.5 ns after the peak.

## 26 Held 0s moved by supply ripple

After the threshold of failure 23, the ripple bench's weakest 0 at slow fell to 13.6 mV and at fast to 20.1 mV. The integrator's bp node is a PMOS diode loaded by about 1 pF of tail, clamp and threshold gates, so it cannot follow 40 MHz ripple with 1 ns edges, and every PMOS source on it changed its current with each edge. A 1 pF cap_cmim from bp to vdd holds their Vsg, and the weakest 0 is now 31.7 mV at slow and 26.9 mV at fast (schematic core).

## 27 Threshold halved by the drawn core

The first extraction of the integrator gave V_TH of 23 mV at tt against 44 mV on the schematic. Removing single capacitors from the extracted netlist showed the cause: the auto-zero hold node sg2 had 1.6 fF of coupling to win_b, and sg1 had none. Each window edge moved sg2 by about 0.8 mV, and the sink's 2.4 mS turned that into 1.8 uA of differential current during the window, against 3.4 uA of I_TH. The risers of the held nets now keep 1.5 um from every other net's drop, and the threshold switch has an idle twin on out_p so that both outputs take the same closing charge. V_TH on the extracted core is now 42.7, 34.9 and 42.5 mV (tt, slow, fast).

## 28 Extracted core six times the device count

Magic writes each gate finger as its own transistor, so the extracted squarer and integrator held 350 transistors against 62 in their schematics, and one int_charge run took about eight times as long. The receiver benches would have exceeded the 3 minute decode budget and CI its 30 minutes. `layout/reduce.py` merges fingers that share model, length, gate, body and the pair of source and drain nets, adds their widths and junction areas, and drops the two tied-off dummies of the Gm pair. It keeps every wiring capacitor, and signoff checks the result against the schematic and against Magic's capacitance.

## 29 Threshold loop out of headroom at slow

On the extracted core the loops bench found the Vgs-over-rppd loop's gain at 0.96 at slow, so it was no loop. Its high node carries both NMOS gate voltages, 0.39 V of XMG1 and 0.59 V of the 2/0.5 um follower, which left XMGI 0.10 V at ss, 1.08 V and 0 C, and XMGI went into triode. The follower is now 8/0.5 um with four fingers, and the loop has 100 degrees of margin at slow.

## 30 Threshold loop holding current in power-down

With the Vgs-over-rppd threshold, the pdown bench read 0.94 uA at the fast corner against 0.45 uA before. In power-down XMGI turns off, but the loop keeps XMG1 just subthreshold and drains its high node with a current that falls only a decade every 89 mV, so the follower and the rppd still carried current microseconds after pd rose. A 0.5/8 um NMOS gated by bp now empties the node once bp rises to vdd, and draws under 1.5 uA from it while active. The pdown bench reads 0.66 uA at fast.

## 31 Threshold loop out of headroom with low resistors at ss

`make crossings` on revision 1296f09 found the threshold loop's gain at 0.80 at ss, 1.08 V and 0 C with the bcs resistors. The lower rppd raises the follower's current and its Vgs, and XMGI lost its saturation again. XMG1 is now 4/1 um in weak inversion, which takes about 45 mV off the loop's high node, and XRG is shortened to hold I_TH. The loops bench at that crossing now gives 92.8 degrees for the threshold loop and 61.8 degrees for the least loop.

## 32 Ripple margin of the 0s at fast

With the weak-inversion threshold device of failure 31, V_TH at fast fell to 33.8 mV, and the ripple bench's weakest 0 there was 21.7 mV. Less 3 sigma of offset from `make mismatch` at fast (2.46 mV at 1 sigma), that left 14.3 mV against the 15 mV that the decode bench must keep. XRG is now 37 um long, which raises V_TH to 45.7, 42.8 and 37.5 mV on the drawn integrator (tt, slow, fast), and the ripple bench's weakest 0 at fast to 24.0 mV.

## 33 Fault builds racing in the kit's PCell import

CI on revision e181d74 failed one planted fault as no catch: its build had stopped because the kit's PCell library writes a preprocessed module under a fixed name in the temporary folder and deletes it, and signoff built both faults of the integrator at once. `make layout` now gives each run its own temporary folder. `signoff run signoff/dewrx_integrator.toml` then caught both faults.

## 34 Threshold raised by the pair's drain wiring

After the threshold follower was widened and the rows were rearranged, V_TH on the extracted integrator rose to 66.4 mV at tt against 65 mV allowed, although the operating point had not moved. The extraction showed 8.6 fF between the pair drain c2 and park_en, and none on c1. park_en falls as the window opens, and its edge pulled charge out of the out_p side through the cascode. The pair drains c1 and c2 are now among the shielded nets in `layout/core.py`, the coupling is gone, and V_TH returned to 44.5 mV before the later threshold changes.

## 35 Threshold lowered by the integrating capacitors' units

Drawing each integrating capacitor as two 4 x 8 um units in ABBA order lowered V_TH on the extracted integrator from 45.7, 42.8 and 37.5 mV to 43.6, 40.8 and 35.7 mV (tt, slow, fast). The units have half as much perimeter again as one 8 x 8 um plate, and their wiring adds to each output, so the same threshold charge lands on about 5% more capacitance. XRG is now 35.2 um long instead of 37 um, and V_TH is 45.5, 41.9 and 37.5 mV.

## 36 Model chain run without its sequencer

The model bench's chain run first printed no held outputs, because win never rose. ngspice lowercases the deck, so `$ROOT` in the d_cosim model line became `$root`, which the environment does not hold, and the RTL was never loaded. The bench now writes the project's path into the deck, as the wake bench does, and a log line "Unable to open" fails the run.

## 37 Clamp low-pass taken against the wrong voltage

The model bench's first noise estimate found the clamp's low-pass above one at high frequency. The AC source sits in series between the squarer's output and the integrator's pin, so the pin's voltage is the source's plus the squarer's response, not the source's alone. Every transfer is now taken against the pin voltage that the run computes, and the clamp's low-pass falls from 1 below 10 MHz to 0.06 at 3 GHz.

## 38 Power-down current over 1 uA with the gate-level sequencer

With the flow's gate-level sequencer on transistors in the pdown bench, power-down current at the fast corner read 1.031 uA against 1 uA (`signoff sim signoff/dewrx.toml pdown --corner fast` on the tree committed as 767ea52). Operating points of the macro in power-down, with a zero-volt source in each block's supply, put 0.36 uA in the logic, 0.20 uA in the integrator, 0.16 uA in the reference and the rest below 0.1 uA a block. Shrinking one device at a time showed 0.1 uA in the reference's four 4/1 um sinks of the p-type outputs, which keep the full supply across them while the pull-ups hold the block diodes at vdd. Each sink now has a 2/0.13 um NMOS in series, gated by pd_b, and the flow no longer buffers the sequencer's ports (64 cells to 56). The pdown bench reads 0.893 uA in the CI runs of revisions dccdb02, 18e5e8f and 5fbe371.

## 39 Shorter clamp-level switch rejected for its layout

The integrator's 60/0.13 um clamp-level switch XMLP leaked 0.1 uA in power-down at fast, and a 0.26 um length cut that to 0.01 uA with the clamp level 2 mV lower. Drawn, the longer device moved the integrator's rows, the cell grew to 216.6 x 106.5 um (core 30484 um2 against 30000 um2), and the new wiring lowered V_TH to 37.9, 34.8 and 31.7 mV. A 24 um wide switch also widened the cell. The switch stays as it was, and the current was found in the reference instead (failure 38).

## 40 Reference cascodes in triode at every corner

The first run of the headroom bench (revision fa2ee93) found the reference's output cascodes XMC1 and XMC3 at -45 and -20 mV of saturation margin at tt and -144 and -50 mV at fast. They feed bn_sq and ib_lna, which sit 0.8 to 0.9 V above vss at the squarer's replica and the LNA's gate, and two saturated PMOS devices do not fit in the 0.26 to 0.38 V left below vdd. Both outputs are now a single PMOS of the mirror, and the remaining cascode XMC2 of bn_int is 1.5 times wider for its mirror's room at ss.

## 41 LNA's input devices short of room at ss

The same run put the LNA's XM1, XM2 and its replica XM5 at 49 and 38 mV at slow. The cascodes XM3 and XM4 are now 1.2 times wider, which lifts their sources, and the replica cascode XM6 keeps their current density. XM6 itself leaves saturation at ff, because its drain is the LNA's gate, about 0.78 V, which lies inside its own saturation voltage above the replica's drain. Its job is to hold the replica's drain near the LNA's drain, which it still does in triode, so the headroom bench lists it as an exception.

## 42 Preamp's tail in triode at ss

With the integrator in reset at 0.44 V, a strong-inversion pair (Vsg 0.59 V) left the tail 54 mV against its Vdsat of 150 mV (design review D2). The pair is now 48/0.13 um in weak inversion on a low-density tail of 100 uA, and its wells sit 0.15 to 0.26 V below the tail, which lowers Vsg by about 25 mV and leaks under 10 nA at ff and 70 C. The wider pair first raised the input capacitance to 170 fF through its gate-drain overlap times the gain. Crossed 3 x 3 um MIM units from each input to the same-side output cancel most of it, and the input capacitance is 86 fF at slow.

## 43 Comparator's tail short of room at ss

The re-centred comparator kept its tail at 17 mV of margin at slow. Its tail now carries 40 uA, twice the bias diode, and its pair is 64/0.13 um, so the pair's Vsg above the preamp's output level falls. The tail has 66 mV at slow and the decision delay at 10 mV held overdrive is 1.5 ns.

## 44 Squarer's quad in triode and its loads the larger share of its noise (withdrawn)

The quad's drains sat only 0.13 V above its sources, an IR drop of 20 uA on XRC, and the PMOS current-source loads made 42% of the squarer's output noise at 10 MHz. The loads are now rppd to vdd, the quad runs at about 20 uA a device, XRC is 10.5 kohm, and the output level sits one wide XMTC Vsg below vdd, so the stack has room at ss. The conversion gain at slow is 0.92 of tt (0.86 before), but the noise per unit of gain fell only to 0.75 to 0.95 of its old value, because less quad current leaves more of the pair's RF current in the folding nodes' capacitance. The redesign was withdrawn with failure 50.

## 45 Held 0 moved by supply ripple through the tails

The ripple bench with a ripple-free third copy gave a shift of the held 0 of 12.7 mV at fast and 10.1 mV at slow on revision bc1fd1a. bp followed vdd by only about 88% at the ripple's edges, because XCBP (1 pF) works against bp's capacitance to vss. The tails' current moved by about 6 uA a side while the auto-zeroed sinks held theirs, both outputs ramped in common mode during the window, and the output stack without room turned about a tenth of that into a differential shift. XCBP at 10 pF brought the shift to 3.6 mV in a short deck.

## 46 Threshold current lost with the wider bias diode (withdrawn integrator)

Widening the integrator's bp diode XMB1 to the tails' density lowered the current of XMGI, one 1 um device on bp, from 5 to 1.25 uA, and V_TH fell with it. XMGI is now 4 um, one finger at the diode's density.

## 47 Replica drops that moved with the reference (withdrawn integrator)

The integrator's first replica columns took their drops from the reference current on rppd. That current moves from 0.65 to 1.65 times its typical value over the corners, so the tails were starved at ss and the sinks pushed into triode at ff. The drops now take the threshold loop's Vgs-over-rppd current, which moves far less.

## 48 Long-window leak measurement outside the stack's room

A leak measured from windows held open for 50 ns ramped out_p by about ten times V_TH / 2 with the 5 ns mode's threshold current, until the sink cascode left saturation, so it measured the stack driven out of its room and not its output resistance. int_charge now holds the outputs and the sink gates at their held levels through 1e9 H chokes, opens the window, and takes the leak as the small-signal output resistance times the capacitance in the window (78, 61 and 25 ns at tt, slow and fast in the CI run of revision 3485031).

## 49 Integrator redesign that broke four locked rows

The first redesign of the integrator's stack (replica bias columns, split threshold, XMGL on pd, a 5 ns clamp, wider and lower-density stack devices) and of the squarer (rppd loads) was run whole on revision 0eb58d0 (`make signoff`). Its headroom figure was worse than before (-121 mV at slow), its leak 7.8 to 45 ns, and it missed four locked rows that the signed-off receiver met: power-down current 1.165 uA at fast, the wake burst 3 of 4 at slow (the first 1 after wake held 1.42 times the settled 1, so a bias column had not settled), model agreement 20.7% at tt, and the squarer's gain on its extraction (failure 50). In dump its auto-zero still held d1 at the sink's Vgs, below the sink cascode's floor at every size. The integrator, the squarer and the core layout went back to their signed-off revision; the headroom and leak rows stay pending with these attempts.

## 50 Squarer gain lost on its extraction

The squarer with rppd loads gave 198 to 215 mV of equivalent peak on its schematic but 145.5 to 159 mV on its redrawn extraction, against the locked 175 mV. Its loads and its low quad current left the folding nodes' wiring a larger share of the 3.9 GHz pair current. The squarer went back to its PMOS-load design with failure 49.

## 51 Loops bench lost the preamp's common-mode loop

The loops bench opens the preamp's common-mode loop at the net named cm. The redesigned preamp first moved its sink gates to a new net, and the bench broke the loop at the resistor midpoint instead. The sink-gate net keeps the name cm, and the midpoint is tap.

## 52 Small-signal leak run without an operating point

int_charge's first small-signal leak run found no operating point, because with the window open and dump low the sink gates float. The sink gates are now held through 1e9 H chokes at their levels in reset, as the outputs are. The first capacitance figure of that run was also twice the real one: the probe puts half its current into each output in opposite phase, so the differential admittance is already one side's.

## 53 Planted faults that no longer applied

After the netlists changed, two fault patches (the threshold switch on the wrong output and the crossed squarer outputs) no longer applied, and a fault that cannot be planted catches nothing. Each patch is now made against the netlist it plants in, and `git apply --check` on every patch was run before CI.

## 54 Model sensitivity search outside the fitted law

With a squarer curvature of -13 per volt squared, the model's held signal turned negative above about 37 mV of input. The sensitivity search started from 200 mV and found no rate of 1e-3 there, so the model bench stopped. The search now stays below the input where the fitted signal stops rising.

## 55 Wake figures taken only after a cold power-on

The harness ramped both supplies from zero with pd high and released pd 4 to 9 ns later (failure 2). No node reached its power-down level: the supply ramp coupled the squarer's quad-gate couplings up, so bn_sq stood at 0.8 V at release. After a settled power-down it starts at 0.06 V, and every wake and decode figure about the first symbols had missed that state. The harness's pd_settled = 1 now holds both supplies at vdd from time zero, so the transient starts from the operating point in power-down, and the wake bench's case settled_one and the row wake_settled_mismatch use it. The sequencer still needs a pd edge, so d_cosim runs it under `verif/dewrx_seq_cosim.sv`, which gives pd to the RTL 1 ps late. That operating point did not converge on the schematic squarer within ngspice's default 100 iterations, and the wake deck sets itl1=500.

## 56 First valid symbol lost after a settled power-down

From the settled power-down state at slow, the extracted core held the first 1 of the earliest valid window at 5.2% of the settled 1 and decoded 3 of 4 (`signoff sim signoff/dewrx.toml` with the new case, revision fb47f1d's circuit). The squarer's replica took 20 uA from the reference into about 2 pF of quad-gate coupling behind 10 kohm feeds, so rg needed over 100 ns. Until then the quad was starved, the squarer's outputs stood near 1 V, and their fall dragged the clamp level and the couplings through every dump until the first valid window, whose pair gates were left 40 to 300 mV low. The replica now runs at 160 uA (XMB4 adds 140 uA from bp) with its resistors scaled by 1/8, and the feeds are 2.6 kohm. rg then settles within 40 ns, and the first 1 held 91.9% at slow on the extraction (`signoff sim signoff/dewrx.toml wake --corner slow` on the working tree before revision 35e744a, with the squarer changed and the integrator not). The shorter feeds load the LNA's output a little more, and its least gain at slow fell from 13.0 to 12.7 dB (CI run of revision a38669d). The integrator's bp, which slews from vdd against XCBP, took about 90 ns with 20 uA and now takes 40 uA (XMB1 and the reference's XMO5 doubled), which brought the case on the schematic squarer and integrator to 99.1% at slow in a deck outside signoff on that working tree.

## 57 Squarer outputs held high after power-down in a mismatch sample

With failure 56 mended, one of ten fixed-seed samples at slow (`signoff sim signoff/dewrx.toml wake_settled --corner slow --samples 10 --schematic`) still held the first 1 at 20%, and its squarer outputs were still falling 300 ns after release. While the outputs sit above their level XMTC is off, and only its share of the tail pulls them down through the clamped couplings. That share was the difference of the sinks, the fixed tail and the loads, 85 uA at slow, and the sinks' mismatch took most of it in that sample. With XMT at 18 units and XMTC twice as wide, so that XMTC carried nearly half the tail, the same ten samples on the schematic core held the first 1 at 93.6% or more (failure 58 gives the sizes kept).

## 58 Squarer common-mode loop near its limit with the wide XMTC

The CI run of revision 35e744a failed loop_stability with 43.2 degrees at fast: doubling XMTC for failure 57 doubled the loop's gm and the capacitance at the resistor midpoint, whose pole then sat just above the crossover. Two 54 fF MIMs across the sense resistors gave 80.9 to 88.1 degrees, but they load each output for the differential signal too, and the CI run of revision 80dae27 held 8% less of a 1 at tt than the model (model_agreement 13.7%, against 5.3% in the CI run of revision 35e744a). XMT now gives 22 units (0.44 mA) and XMTC is 16 um wide, so XMTC carries a third of the tail, 1.7 times its earlier share. In the CI run of revision a38669d the extracted loop then had 61.8, 73.4 and 54.7 degrees (tt, slow, fast), the model agreed within 5.5% at tt, and the ten samples at slow held the first 1 after a settled power-down at 88.7% or more.

## 59 Leak figure taken with the pair gates floating

int_charge's small-signal run holds the window open with dump low, so the couplings' pair-side nodes had no DC path, and the operating point took their level from the solver's path. On revision 35e744a at fast it found none and fell back to a transient operating point (0.93 ns), and with more iterations it gave 10 ns where the unchanged circuit had given 25 ns. The pair gates are now held at their clamped level through chokes as the outputs and sink gates are, and `signoff sim signoff/dewrx.toml int_charge` with the pairs held gave 25.8 and 24.6 ns at tt and 13.5 and 13.9 ns at fast on revision fb47f1d's circuit and on that of 80dae27. The earlier leak figures (78, 61 and 25 ns) came from floating gates and are withdrawn.

## 60 Settled operating point lost in one mismatch sample

With failure 58's sizes, the operating point in power-down of one sample of ten at slow did not converge with 500 iterations, and the run stopped. A 1e15 ohm shunt on every node (1 fA per volt, far below the devices' leakage) let it converge, and the wake deck sets it with itl1=500.

## 61 Squarer common-mode loop short of margin with the clamp open

The loops bench opened every loop with dump high, where the integrator's couplings load the squarer's outputs with 1.8 pF through the clamp switches. With dump low, 15 of every 40 ns, the couplings reach only the pair gates, which follow their degenerated sources and load the outputs hardly at all, and the loop's crossover rose onto the pole that XMTC's gate makes behind the 6.25 kohm sense midpoint. The bench now measures the loop in both states and holds the integrator's floating nodes at their clamped levels. On revision c23f46c's extraction the clamp-open margin was 28.8, 35.6 and 25.5 degrees at tt, slow and fast (`signoff sim signoff/dewrx.toml loops` with the new bench). Leaving the integrator's sink gates floating gave 46.9 degrees at tt: the solver put them at 0.15 V, the sinks off, so the pair's sources and drains sat near 1.17 V, the pair in triode, and its gates loaded the outputs. Variants of that extraction in decks outside signoff: 300 ohm under XMTC's source gave 47.2, 50.1 and 49.7 degrees but lowered the outputs by 49 to 137 mV into the cascodes' room and cost 4.2% of int_charge's S at tt; XMTC at 8 um gave 41.4 degrees at fast; 15 fF across each sense resistor gave 47.1 degrees at tt and 44.7 at ff, 1.32 V, 0 C. XCB1 and XCB2, 22 fF across the sense resistors, pass the outputs' common mode to XMTC's gate above that pole. In the CI run of revision b08780e the extracted loop had 53.4, 55.5 and 52.8 degrees with the clamp open and 85.3, 92.3 and 80.6 with it closed, and the loops bench on the same tree gave 50.3 degrees at ff, 1.32 V, 0 C and 54.6 at ff with wcs passives. The MIMs load each output for the differential signal too: decode's S fell from 275.8, 160.4 and 294.5 mV (CI run of a38669d) to 267.8, 153.0 and 291.0 mV, and model_agreement rose from 5.5% to 8.8%, since the model takes the squarer's squared-pulse area and not the share of it that the output pole moves past the window. The extraction holds two more devices, so each fixed seed now draws its mismatch onto other devices: the ten settled-wake samples at slow held the first 1 at 74.2 to 102.7%, against 88.7 to 99.5% before, and the least of them, sample 10, held 75.3% with both MIMs shrunk to 0.2 um in its own netlist (`benches/wake.py settled_one` outside signoff).
