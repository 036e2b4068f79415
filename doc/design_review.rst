.. ==============================================================================
.. design_review.rst -- design-review findings and their cover
.. ==============================================================================

=============================
dewrx design-review findings
=============================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers given only the
specification and the plan. Each finding below was shown with a failing case.
The table gives the case, its severity, the fix taken into the plan, and the
bench or run that covers it. A cover marked *pending* is listed in
``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sampling cmp on the edge that closes the window: at the slow corner a 0
       after a 1 crosses the hysteresis at 19.1 ns and cmp falls at 20.6 ns,
       after the 20.0 ns sample, so the 0 is read as 1.
     - high
     - Cycle 4 is a hold (win and dump low), I_TH flows only while win is high,
       and cmp is sampled at 25 ns (``rtl/dewrx_seq.sv``).
     - decode and noinput rows at every corner (the pattern holds 1-0 pairs),
       12 of 12 at each; block bench ``cmp_delay``, fed by the integrator,
       where cmp settles 6 to 9 ns before the sample at every corner (M3);
       planted fault ``logic_sample_edge``, caught by ``seq_bench``.
   * - R2
     - A plain high-pass coupling of 15 ns loses 16 to 30% of the pulse in
       the window through undershoot and baseline wander in runs of 1s.
     - medium
     - DC restorer: the coupling node is clamped to the Gm pair's input bias
       while dump is high and floats for 15 ns; coupling capacitor at least
       19 times the pair's input capacitance.
     - block bench ``int_charge`` (isolated 1 against the last 1 of a run,
       within 3%), 0.005 to 0.20% over the corners; model_agreement row.
   * - R3
     - With the first stage floors and V_TH from the constant-gm reference, S
       at the fast corner is 61 mV against a V_TH of 77 mV, so a 1 decodes
       as 0.
     - high
     - Two margins at every corner (S - V_TH - 3 sigma >= 40 mV, V_TH - 3 sigma
       >= 15 mV), V_TH of 40 mV typical (27 to 65 mV), stage floors whose
       product is 0.61.
     - decode and noinput rows at every corner; block bench ``int_charge``
       printing S and V_TH at each corner (S 177 to 197 mV, V_TH 38 to
       42 mV).
   * - R4
     - 700 ns of decode at 5 ps steps with 108 to 135 transistors takes 5 to 6
       minutes, and CI about 30 minutes before faults and the flow.
     - medium
     - TMAX of 10 ps in RF benches, 50 ps in noinput, a B-source pulse train,
       at most 130 transistors in the top-level deck, the decode run timed
       before the mismatch rows run.
     - decode CPU time at the typical corner, recorded in the README
       (2 minutes); the top-level deck holds 130 transistors.
   * - R5
     - The squarer's 200 to 250 mV baseband peak overdrives an undegenerated
       Gm pair (linear to 150 mV) and compresses the pulse charge by 4 to 17%.
     - medium
     - rppd degeneration holding Gm within 5% up to 250 mV; the model takes Gm
       from a large-signal sweep.
     - block bench ``int_gm`` (Gm at 250 mV against small signal, within
       2.4% at every corner on the extracted integrator); the model's pulse
       sweep and the model_agreement row (met at tt, and within 8% at every
       corner).
   * - R6
     - With the bench drivers on the macro's supply, their switching and the
       charging of the input gates add about 6 uA against the 1 uA limit, and
       the sequencer in Icarus draws nothing.
     - medium
     - Bench drivers run from a separate bench supply and only the macro's vdd
       is measured; the sequencer's gate-level netlist joins the pdown bench
       once the flow exists.
     - powerdown_current row, with the flow's gate-level sequencer in the
       pdown bench, held in reset (M1).
   * - R7
     - An input coil modelled as 20 to 41 ohm in series lifts the LNA source
       by 43 to 67 mV, which the replica does not see; gain at the band edges
       falls to 10.3 to 11 dB.
     - medium
     - Coils with at most 5 ohm series DC resistance and the rest of the loss
       in parallel (Q = 10 at 3.9 GHz); the replica carries the same DC
       resistance, scaled, in its source.
     - lna_gain row at every corner (13.3 dB at least); ``lna`` and
       ``lna_q`` benches printing each coil's Q (10 at 3.9 GHz, 3 ohm DC).
   * - R8
     - With V_TH of 50 mV the bit error rate of 1e-3 needs about 11.6 mV, or
       12 to 13 mV with the coupling loss.
     - stretch
     - V_TH of 40 mV, 12 mV 3-sigma offset and the DC restorer.
     - sensitivity stretch row of the model bench, printed at every corner
       and missed at slow (``signoff/pending``, M2).

2 Cases from the second review
==============================

A second reading of the plan raised the cases below. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 25 ns ripple and 40 ns symbols repeat every 200 ns, so one ripple
       start phase puts an edge in the window on only two or three symbols,
       always at the same point, and possibly only on 1s.
     - medium
     - The ripple pattern holds a 0 and a 1 in every residue of the symbol
       index mod 5, and the ripple bench sends it twice with the ripple moved
       by 1.25 ns for the second copy, reporting the fewer correct.
     - ripple row at every corner.
   * - S2
     - The wake bench uses one release phase, so the earliest first valid
       window (LNA still settling) or the longest first_ns can go untested.
     - medium
     - The wake bench releases pd in the clock periods that give the earliest
       (symbol 3) and latest (symbol 4) first valid window, each with a burst
       opening on a 1 after 0s and on a 0 after 1s, and reports the fewest
       correct and the longest first_ns.
     - wake_burst and wake_time rows at every corner.

3 Review of the changes made while building
===========================================

The first circuit changed the plan in four places, and those changes were
given, with the specification and the plan, to one further reviewer who had
no part in the design:

* C1, reference: the p-type outputs lost their cascodes and gained pull-ups
  to vdd in power-down, within the 130-transistor budget.
* C2, integrator: split tail with the degeneration between the pair sources,
  PMOS and NMOS cascodes, drain currents steered to the outputs during win
  and to a park node otherwise, the park node as reset level, 0.2 V clamp
  level, sinks mirrored from a one-tenth replica of a pair half.
* C3, preamp: input pair shortened to 24/0.2 um for 130 fF of input
  capacitance.
* C4, squarer: loads gated from the output midpoint, so the output level is
  one PMOS Vsg below vdd.

The power-down bench's averaging window (C5) went with them. The findings are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each 200 uA sink is an 80/1 um NMOS at a gm/I near 12, so two sinks
       on one gate differ by 1.6 uA at 1 sigma. Against 3.5 uA of I_TH this
       is 21 mV at the output (1 sigma), and a die 2.2 sigma out reads every
       0 as 1. The fixed-seed noinput run confirmed it: one of 20 samples
       decoded 0 of 12 zeros.
     - high
     - Each sink is auto-zeroed while dump is high: diode-connected through
       its cascode, it settles to its own pair half's current, and its gate
       holds that level on 2 pF of cap_cmim until the sample. The replica is
       gone.
     - noinput_mismatch and decode_mismatch rows, all samples correct (the
       weakest 0 at 31 mV); ``int_charge`` with 20 mismatch samples (V_TH
       37.5 to 44.1 mV).
   * - F2
     - The replica sets the sink level open loop, with a 1.8% (3.5 uA)
       common error a side at 1 sigma. The outputs drift 47 mV a window at
       1 sigma and leave the cascodes' range at the fast corner.
     - high
     - The auto-zero of F1 sets each sink from its own pair half, so the
       common-mode drift in the window is the charge injection of the
       auto-zero switch (about 30 mV at tt).
     - decode and ripple rows at every corner; ``int_charge`` reset level
       and output common mode at each corner.
   * - F3
     - 700 ns at 10 ps with 130 transistors at 20 us a point is 182 s,
       over the 3 minute budget of one decode run.
     - low
     - None now: the measured decode run takes 2 minutes of CPU time with
       130 transistors, because the step grows where the carrier is absent.
       The run is timed again once the extracted core replaces the
       schematic.
     - decode CPU time in the README.
   * - F4
     - The power-down bench starts with pd high from the supply ramp, so a
       node charged in active operation (a gate filter, a mirror gate) is
       never seen decaying, and its current can exceed the allowance
       unnoticed.
     - low
     - The pdown bench runs the macro for 290 ns, asserts pd, and takes the
       mean from 2.3 to 3.3 us.
     - powerdown_current row.

The reviewer also worked these cases and found them sound: active power
near 11 mW, S at the slow corner with the LNA at 13 dB, the preamp's offset
with the shorter pair, the comparator's hysteresis referred back, the
sequencer's timing, wake-up through the changed reference and integrator,
supply ripple through the split tail, power-down paths in the integrator,
core area and CI time.

4 Review of the auto-zeroed integrator
======================================

The auto-zero of F1 changed the integrator again, so the changed design (the
list of section 3 with the auto-zero, the squarer's new sink mirror and the
pdown bench's active start) went to one more reviewer with the specification
and the plan. No high or medium fault was shown. The low ones are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Each sink's gate holds a sample of its own loop noise when dump falls,
       1.3 to 2.3 mV rms differential at the output, which .noise cannot see,
       so a model built on .noise alone is optimistic (about 0.2 mV on the
       sensitivity estimate).
     - low
     - The model carries the sampled term from kT/C of the sink gates,
       labelled as an estimate.
     - the model bench's sampled-noise term (sink gates, pair gates and
       outputs), about 1.2 to 2.1 mV rms, and its sensitivity stretch row.
   * - G2
     - The squarer's equivalent peak of 262 mV puts 257 mV at the integrator
       input for a 20 mV pulse, beyond the +/-250 mV range in which Gm must
       stay within 5%, and 323 mV with a 15 dB LNA.
     - low
     - None in this revision: a compressed 1 only loses margin, and every
       decode row is met. The model takes Gm from the large-signal sweep. A
       lower squarer gain is the fix if the model's agreement needs it.
     - ``int_gm`` (within 2.4% at every corner); model_agreement row.
   * - G3
     - The outputs leak with about 9 ns during the window, so a window of two
       cycles leaves S - V_TH - 3 sigma at 35 mV and three cycles read a 1
       as 0. The plan's later programmable window does not work with this
       output resistance.
     - low
     - None now, because the window is one cycle in this design. The output
       resistance must be raised before a longer window is offered.
     - ``int_charge`` at each corner; recorded here for the window's work.
   * - G4
     - The deck holds 130 transistors, and a common-centroid pair with
       dummies adds about 8, which takes the decode run to about 176 s
       against 180 s.
     - low
     - The dummies are tied off and left out of the simulated netlist, and
       the decode run is timed again with the extracted core.
     - decode CPU time in the README; the drawn core.

The reviewer also found these sound: the auto-zero's timing against the
sequencer, its loop stability (about 74 degrees of phase margin), charge
injection and hold droop, supply ripple during the hold, wake-up of the sink
gates, the offset budget (about 7.6 mV at 3 sigma in all), the margins at the
least S, headroom at both corners, the reference's supply sensitivity and the
pdown bench. One case could not be settled from the documents: the squarer's
differential offset settling through 26 kohm into the 1.6 pF couplings after
wake-up. The wake bench was then run at tt with 10 fixed-seed mismatch
samples (``signoff sim signoff/dewrx.toml wake --corner tt --samples 10``),
and every sample decoded all four cases' bursts 4 of 4, with the first
correct symbol at 176.6 ns at the latest.

5 Review of the first cut at the corners
========================================

The first cut was rerun at each corner with the held integrator output read
at the end of every hold, and the reference was simulated alone into a diode
load. The cases below were measured there. Each was repaired at its cause,
and the figures in the last column come from the runs named in the README on
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - S in the receiver was about 224, 102 and 138 mV (tt, slow, fast)
       against the 120 mV floor. At slow the squarer gave 50 mV of peak for
       93 mV from the LNA, at fast the integrator's output common mode sat at
       332 mV below its cascodes, and the reference gave 14.3 to 32.8 uA for
       20 uA. The block benches used ideal 20 uA sources and hid all of it.
     - high
     - Every block bench takes its bias from ``dewrx_bias``. The squarer's
       currents are ratios of the reference's 20 uA, with PMOS source loads,
       cascoded quad and a tail-slice common-mode loop (failures 19, 20).
       The integrator's clamp level tracks vdd through a scaled pair half and
       its cascode gates sit below it (failure 22). I_TH is an NMOS Vgs over
       rppd (failures 23, 24, 29).
     - decode rows at every corner, which print ``s_mv`` and ``vth_mv``;
       ``sq_gain`` (row square_gain) and ``int_charge`` (row threshold) on
       the drawn blocks; ``make mismatch`` for sigma.
   * - N2
     - After release the clamp level's 10 kohm absorbed both couplings' charge
       with a 65 to 85 ns time constant, and the first 1 held 164 mV at tt
       and 42 mV at slow against 180 and 72 mV settled.
     - high
     - The clamp level comes from 2.9 kohm under a scaled pair half, and the
       clamp switches are 2 um wide (failure 21).
     - ``first_one_pct`` of the decode and wake benches at every corner.
   * - N3
     - The ripple bench's weakest 1 at slow was 19 mV.
     - medium
     - N1 and N2, and a 1 pF bypass from the integrator's bp to vdd, so
       that its PMOS sources keep their Vsg through the ripple edges
       (failure 26).
     - ripple row at every corner, with both margins printed.
   * - N4
     - Gm at +/-250 mV was 5.1, 12.9 and 5.0% low (R5), and the outputs
       leaked back with about 9 ns in the 5 ns window (G3).
     - medium
     - The cascode gates leave the pair its drain room at ss, and the sink
       cascodes are 0.5 um long. The leak is measured on the difference of a
       1 and a 0 in long windows, which removes the threshold's ramp
       (failure 25).
     - ``int_gm`` (``gm_250_pct``) and ``int_charge`` (``leak_tau_ns``) at
       every corner.
   * - N5
     - Only the reference's loop had a stability bench. The squarer and
       preamp common-mode loops, the auto-zero loop and the LNA bias replica
       had none.
     - medium
     - The ``loops`` bench opens each loop at the gates it drives, injects
       a voltage and a current there in turn, and prints each phase margin.
       The threshold loop of N1 was added to it, and its first design rang
       with 8 degrees of margin (failure 24).
     - loop_stability row at every corner.

6 Review of the changes made for the corners
============================================

The repairs of section 5 changed the threshold scheme, the integrator's
clamp level and cascode bias, and the squarer's loads and common-mode loop.
That list, with the specification, the plan and the changed subcircuits,
went to one reviewer who had no part in the design and ran no simulation.
The findings are below, with the runs that answer them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The threshold loop has no power-down control. Once XMGI turns off,
       the loop keeps XMG1 just subthreshold and its high node falls about
       a decade every 89 mV, so microseconds after pd the follower and the
       rppd still draw current.
     - high
     - A 0.5/8 um NMOS gated by bp empties the node once bp rises in
       power-down (failure 30). The pdown bench had read 0.94 uA at fast.
     - powerdown_current row, which runs the macro active for 290 ns before
       pd.
   * - V2
     - The plan's Gm/C and the netlist's I_TH give V_TH of 151 mV for each
       volt of XMG1's Vgs, so the plan's 40 mV needs an unlikely 0.27 V. The
       comment's claim that the rppd tracks the Vgs does not hold over
       temperature, where the rppd moves under 1%.
     - medium
     - XRG is set from the simulated V_TH on the drawn core, not from the
       plan's Gm/C. The comment now says that V_TH follows the Vgs over
       temperature.
     - threshold row on the drawn integrator; ``vth_mv`` of the decode
       bench at every corner and at the crossings.
   * - V3
     - At ss the tail keeps about 0.14 V, and at +/-250 mV the rising source
       takes 0.1 V of it, which by estimate costs over 10% of Gm.
     - medium
     - None: the measured compression stays within 5%.
     - ``int_gm`` at slow and at the ss crossings.
   * - V4
     - The 1 pF on bp slows the integrator's bias at wake-up, by estimate
       120 to 130 ns at slow against a first valid dump at 125 ns.
     - medium
     - None: the wake bench shows the first 1 at full size.
     - wake bench (``first_one_pct``, first_ns) at every corner.
   * - V5
     - By estimate the squarer's common-mode loop has 20 to 30 degrees of
       margin with the couplings floating, and its load changes fourteen
       times between dump and the window.
     - medium
     - Two 22 fF MIMs across the sense resistors. With dump low the loop
       had kept 25 to 36 degrees, which the loops bench, measuring dump high
       only, had missed (failure 61).
     - ``loops`` case ``squarer_cm_open`` at every corner; row
       ``loop_stability``.
   * - V6
     - XMTH is 1/0.5 um, about 4% of I_TH at 1 sigma, which is not in the
       offset split.
     - low
     - None: the spread of V_TH over the mismatch samples is small beside
       the margins.
     - decode mismatch at tt in CI and at slow and fast in
       ``make mismatch`` (sigma of ``vth_mv``).
   * - V7
     - The integrator draws 0.6 to 0.7 mA against its 0.3 mA line.
     - low
     - None: the macro stays near 10.4 mW at tt against 15 mW.
     - active_power row.

The reviewer also found these sound: the threshold loop's dynamics, the
clamp's settling and charge injection, the sink drains' level, the squarer's
current balance, sink mirror and power-down leakage, and the core's MIM
area. The reviewer could not settle the threshold stack's headroom at
1.08 V, which the loops bench had found short before the follower was
widened (failure 29), nor the output room of the cascodes at ss and the
squarer pair's drain room at ff, which the crossings runs cover.

7 Findings while building the model, the sequencer and its flow
================================================================

The model bench, the sequencer's gate-level netlist in the pdown bench and
the block benches fed by the integrator measured the cases below. None
changes the architecture, so no further review was held. M1 comes from the
pdown runs of design failure 38, and each other figure from the run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With the flow's gate-level sequencer held in reset in the pdown bench,
       power-down current at the fast corner was 1.031 uA against 1 uA. The
       logic drew 0.36 uA against its 0.3 uA share, and four 4/1 um sinks
       of the reference, with the full supply across them, 0.1 uA.
     - high
     - Each sink of the reference's p-type outputs is stacked with a 2/0.13
       um switch that opens in power-down, and the flow no longer buffers the
       sequencer's ports, which meet kit gates inside the macro.
     - powerdown_current row, with the gate-level sequencer (R6).
   * - M2
     - The estimated noise at the integrator output is 4.4 to 7.4 mV rms
       against the plan's 1.5 mV typical and 3 mV at any corner. The
       squarer's baseband noise dominates, and the clamp stores a second
       copy of it below about 130 MHz.
     - medium
     - None in this revision: the decode and noinput rows hold on silent
       transistors, and the model carries the estimate into the error rate.
       At fast the die at 3 sigma of offset has an error floor of 8e-6 from
       0s read as 1.
     - model bench (noise terms), ``make ber``; sensitivity stretch row.
   * - M3
     - Fed by the real integrator, the comparator decides inside the window,
       not on the held value: the window's opening pulls a 0 below the trip
       point within 1 ns, and a 1 crosses it on the pulse. The delay from
       the window's end to cmp is negative, and cmp is settled 6 to 9 ns
       before the sample.
     - low
     - None: a decision before the sample is what the hold was added for
       (R1).
     - ``cmp_delay`` bench at every corner.
   * - M4
     - At fast the release of dump leaves 1.7 to 2.0 mV on the outputs,
       above the comparator's 1.5 mV trip point, so cmp rises before every
       window that follows a 0.
     - low
     - None: cmp is sampled at 25 ns, after the window and the hold.
     - decode and noinput rows at fast.
   * - M5
     - The auto-zero and coupling capacitors are single plates side by side,
       not unit arrays.
     - low
     - None: each auto-zero capacitor holds its own sink's sample, so their
       ratio sets no offset, and 1% between the couplings moves the passed
       share by 0.05%. The integrating capacitors, whose ratio does set the
       threshold's share, are two units a side in ABBA order.
     - threshold row of the integrator's configuration; decode and noinput
       under mismatch.

8 Review of the built receiver and of the work beyond the specification
========================================================================

The signed-off receiver (revision bc1fd1a) was reviewed by reading its
netlists, benches, model and documents with operating points solved at slow
and fast, and the plan for the work beyond the specification was reviewed by
one reviewer given the specification and the plan. The findings below are
those that the margins of a die bear on. Each names the bench or run that
covers it; a row of the project's own that is not met stands in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At fast in dump the sink cascodes carry 306 uA at 117 mV against a
       Vdsat of 211 mV and the park level lies below the NMOS cascode floor.
       At slow the PMOS cascodes leave saturation above a held 1 of about
       100 mV. The outputs leak with 10 to 27 ns.
     - high
     - Open. A redesign with replica bias columns and lower-density devices
       reached -121 mV at slow and broke four locked rows, so it was
       withdrawn (failures 47 to 49). In dump the auto-zero holds d1 at the
       sink's Vgs, below the cascode floor, so the fix needs a level-shifted
       auto-zero and a boosted sink cascode.
     - ``headroom`` bench (row ``headroom_margin``, pending) and the
       small-signal leak of ``int_charge`` (row ``leak_time``, pending).
   * - D2
     - At ss, 1.08 V and 0 C the preamp's tail sits at 54 mV against a Vdsat
       of 150 mV and gives 206 of its 343 uA.
     - high
     - The pair is 48/0.13 um in weak inversion with a forward-biased well,
       on a 100 uA tail, and crossed MIM units cancel its Miller
       capacitance (failure 42). The comparator's tail was re-centred
       (failure 43).
     - ``headroom`` bench: preamp tail 51 mV in reset and comparator tail
       66 mV at slow on revision 83b9ff6; ``pre_gain`` 8.36 at slow on revision 80e3836.
   * - D3
     - The threshold sits about 5 estimated noise sigmas above a 0 at fast,
       so the model's error floor is 8e-6, and XMGL conducts in operation.
     - high
     - Open. The model bench now prints the held 0's noise by term and the
       false-alarm figure; the withdrawn redesign had XMGL on pd and a 5 ns
       clamp.
     - model bench (rows ``noise_zero`` and ``false_alarm``, pending).
   * - D4
     - The MIM units are 100 fF of about 446 fF on each held output, and the
       outputs' wiring is 68.7 against 55.9 fF.
     - medium
     - Open on the drawn core. A placement with four interleaved units a
       side, p n n p and n p p n, reached 1.5% on the withdrawn integrator.
     - ``int_charge``: ``mim_share_pct`` and ``benches/wiring.py`` (row
       ``output_wiring``, pending).
   * - D7
     - ``make crossings`` last ran on an old revision, and the preamp's gain
       of 7.7 at a crossing was listed nowhere.
     - medium
     - The headroom bench joins the crossings' benches.
     - ``make crossings``, not run on this revision (README section 4.2).
   * - P2
     - In the 5 ns mode no V_TH meets both the false-alarm and the
       sensitivity budget at slow or fast with today's noise, offset and
       ripple shift.
     - high
     - Open. The ripple bench measures the shift of a held 0 against a
       ripple-free copy, and the cause at fast is bp's tracking of vdd
       (failure 45).
     - ripple bench (row ``zero_shift``, pending); model bench.
   * - P3
     - A MIM share of 60% would halve G_int and leave S at slow under 120 mV.
     - high
     - No share target; ``int_charge`` prints the share and the
       capacitances, and S and the sensitivity govern.
     - ``int_charge`` at every corner.
   * - P4
     - A one-sided threshold charge lifts out_n by the whole V_TH in a long
       window and takes the PMOS cascodes' room.
     - medium
     - Open with D1. The split threshold (I_TH / 2 into out_n, a matched
       I_TH / 2 out of out_p) was part of the withdrawn redesign.
     - ``headroom`` bench's held 0.
   * - W1
     - After a settled power-down the first valid 1 held 5% of the settled 1
       at slow and decoded 3 of 4; every wake bench had started cold.
     - high
     - Squarer replica at 160 uA, XMTC a third of the tail, integrator bp at
       40 uA (failures 55 to 60).
     - ``wake`` case ``settled_one``; row ``wake_settled_mismatch``.
