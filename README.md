# dewrx

dewrx is an impulse-radio UWB receiver hard macro on IHP SG13G2 for a body-area-network chip. It detects on-off-keyed pulses in the 3.1 to 4.7 GHz band by non-coherent energy detection. A common-gate cascode LNA feeds a folded Gilbert squarer, whose output is integrated over a 5 ns window by a DC-restored Gm-C integrate-and-dump detector against a threshold charge. A PMOS-input preamplifier and a hysteresis comparator decide each symbol, a constant-gm reference biases every block, and a SystemVerilog sequencer runs the window and holds the outputs invalid through wake-up. The macro runs from one 1.2 V supply and powers down between bursts.

```
         +---------+ Cc +------------+ Cc +--------------+   +--------+   +------------+
rf_p --->| LNA     |===>| squarer    |===>| integrator   |==>| preamp |==>| comparator |--+ cmp
rf_n --->| CG casc.|    | folded     |clmp| Gm-C, window,|   | PMOS   |   | hysteresis |  |
         | coils   |    | Gilbert    |    | dump, I_TH   |   | input  |   |            |  |
         +---------+    +------------+    +--------------+   +--------+   +------------+  |
              ^               ^             ^   ^   ^            ^              ^         v
              +---------------+-------------+---|---|------------+--------------+  +-------------+
              |       bias: constant-gm reference, start-up, pd     |   |           |  sequencer  |--> data
pd ---------->+-----------------------------------------------------+   +--win------|  (SV)       |--> valid
clk, sym ---> input gates (kit cells, blocked in power-down) ------------dump-------|             |--> ready
                                                                                    +-------------+
```

## 1 Status

The whole receiver exists on transistors: the six blocks in `ip/`, the top level `ip/dewrx_rx.spice` and the sequencer `rtl/dewrx_seq.sv`. The sequencer's RTL runs in every receiver bench through d_cosim on Icarus, except the pdown bench, which carries the stock OpenROAD flow's gate-level netlist on the kit's cells, held in reset. The squarer and the integrator are drawn by `layout/core.py` from the kit's device cells, and every receiver bench simulates them from their C-only extraction. The Python model (`model/dewrx_model.py`) takes its parameters from block runs at each corner and predicts the held integrator output and the bit error rate. The datasheet is `doc/datasheet.md`.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The receiver's configuration ends SIGNOFF OPEN, with every locked row met and the project's own margin rows pending, and both core configurations end SIGNOFF PASS.

`.ci/run` runs on clean clones beside the shared folder, with an empty HOME, on 8 cores. In its run on revision b08780e the receiver's configuration met its 22 binding rows and the project's row wake_settled_mismatch, printed its two stretch rows (the noise figure met, the sensitivity missed at slow), compared its locked limits and the committed gate-level netlist with the one just built, and caught both of its planted faults: the squarer's outputs crossed into the integrator (model_agreement at 176.7%) and cmp sampled on the edge that closes the window (5671 mismatches in the sequencer bench). Both core configurations caught theirs, one half of the Gm pair drawn onto the other half's drain (LVS) and the threshold switch steered into the wrong output (the threshold row). The table below gives the runs' times.

| Revision | Change against the run before | Wall time | CPU time |
|---|---|---|---|
| dccdb02 | | 29 min 17 s | 148 min |
| 18e5e8f | datasheet, and cmp_delay.py building its decks from the model bench's, which leaves them as they were | 32 min 57 s | 163 min |
| 5fbe371 | the model bench's squarer and integrator decks sharing their window drive | 34 min 13 s | 173 min |
| 3485031 | headroom bench and the rows of the margins of a die, three configurations run side by side, reference, LNA, preamp and comparator changed | 25 min 0 s | 149 min |
| 5affd32 | pending list and documents only | 24 min 50 s | 149 min |
| a38669d | wake from a settled power-down and its mismatch row, squarer replica and tail split, integrator bp, int_charge holding the pair gates | 36 min 22 s | 238 min |
| 8c89208 | documents, pending list and layout pictures only | 33 min 42 s | 225 min |
| b08780e | the squarer's common-mode loop measured with the clamp open too, and its sense bypassed by two 22 fF MIMs | 31 min 50 s | 202 min |
| 5a634a2 | documents and pending list only | 31 min 8 s | 204 min |
| 7839c3f | README only | 27 min 4 s | 181 min |

The run on b08780e ended SIGNOFF OPEN for the receiver (22 of 22 locked rows met, the six margin rows open as listed) and SIGNOFF PASS for both core configurations, with every planted fault caught, as the runs on a38669d and 8c89208 did, and the runs on 5a634a2 and 7839c3f gave the same verdicts and the same figures. The runs on b08780e and 5a634a2 took over 31 minutes, over the 30 minutes that CI aims at. The wake bench's fifth case and the ten settled samples at slow, added on a38669d, account for about 17 CPU minutes at about 80 s a run. The pdown bench, which carries the sequencer's cells on transistors, takes 14 CPU minutes.

Beyond the specification the project holds its own rows for the margins that a die needs, in `signoff/dewrx.toml`: the least saturation margin of the chain (`headroom` bench, at least 50 mV in reset, with a held 1 and with a held 0), the leak time constant of the held outputs in the window (`int_charge`, at least 400 ns), the balance of the outputs' extracted wiring (within 2%), the estimated noise of a held 0 (model bench, at most 3 mV), the false-alarm probability of a 0 for the 3-sigma die (at most 1e-9) and the shift of a held 0 under ripple (ripple bench, at most 5 mV). None of them is met yet, and each stands in `signoff/pending` with its figure, together with the planted fault that will guard the headroom row, the sensitivity stretch row and the model bench's stand-in drives. The reference, the LNA's cascodes, the preamp and the comparator were changed for their saturation margin at ss and ff. A redesign of the integrator's stack and of the squarer missed its own rows and broke four locked rows, so it was withdrawn (doc/failures.md, 49 and 50). The project's row wake_settled_mismatch is met: ten fixed-seed samples at slow decode the burst 1 0 1 1 in the earliest window after a settled power-down. For it the squarer's replica runs at 160 uA, XMTC carries a third of the squarer's tail and the integrator's bp takes 40 uA (failures 55 to 60).

## 2 Results

The table below gives every row of the specification at each corner from the CI run of revision b08780e. The figures, their sources and the block benches behind them are in the datasheet, `doc/datasheet.md`, sections 5 to 9.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| decode_tt, decode (12-symbol pattern at 20 mV peak) | decode | 12 | 12 | 12 | 12 |
| decode_mismatch (10 samples at tt) | decode | 12 | 12 in every sample | | |
| noinput (zeros with no input) | noinput | 12 | 12 | 12 | 12 |
| noinput_mismatch (20 samples at tt) | noinput | 12 | 12 in every sample | | |
| ripple (50 mV, 40 MHz on vdd, two ripple phases) | ripple | 12 | 12 | 12 | 12 |
| wake_burst (four-symbol burst, fewest of five cases) | wake | 4 | 4 | 4 | 4 |
| wake_time (release to first correct symbol, longest) | wake | 200 ns | 176.6 ns | 176.7 ns | 176.6 ns |
| lna_gain (lowest, 3.2 to 4.6 GHz) | lna | 10 dB | 13.2 dB | 12.7 dB | 13.4 dB |
| lna_s11 (highest, 3.3 to 4.5 GHz) | lna | -8 dB | -20.5 dB | -20.7 dB | -15.2 dB |
| noise_figure at 4 GHz, estimated from .noise (stretch) | nf | 5 dB | 3.9 dB | 4.2 dB | 3.9 dB |
| powerdown_current (clk running, gate-level sequencer in reset) | pdown | 1 uA | | | 0.95 uA |
| active_power | decode | 15 mW | 10.3 mW | | |
| bias_startup (lowest reference after start) | startup | 90 % | 100 % | 100 % | 100 % |
| bias_stability (settling after a 1 ns kick) | kick | 50 ns | 10.5 ns | 14.0 ns | 7.8 ns |
| loop_stability (least phase margin of the local loops) | loops | 45 deg | 47.8 deg | 49.0 deg | 48.0 deg |
| model_agreement (held 1 at 20 mV, model against transistors) | model | 15 % | 8.8 % | | |
| sensitivity (bit error rate of 1e-3, 3-sigma die; stretch) | model | 10 mV | 9.6 mV | 12.1 mV | 9.3 mV |
| sequencer_bench, sequencer_bench_checked | seq_bench | 0, 1000 | 0 of 74746 | | |
| sequencer_reset | seq_reset | 0 | 0 | | |
| sequencer_routed | seq_flow | 0 | 0 | | |
| sequencer_slack_slow, sequencer_slack_fast | seq_flow | 0 ns | 0.312 ns, 0.126 ns | | |

The wake figures are the worst of five cases: bursts opening on a 1 and on a 0 at the earliest and the latest release phase after a cold power-on, and the burst 1 0 1 1 in the earliest window after a settled power-down (datasheet section 3). The loops row is the least margin over every local loop, the squarer's common-mode loop taken with the clamp closed and open; the preamp's common-mode loop is the least at every corner, and the squarer's with the clamp open has 53.4, 55.5 and 52.8 degrees (datasheet section 5.2). The specification holds power-down current at the fast corner and active power and the model's agreement at the typical corner. The sequencer's rows have no process corner: its bench and reset test are RTL simulations, and the flow times the kit's slow and fast Liberty corners itself.

## 3 Core layout

`layout/core.py` draws `dewrx_squarer` (99.4 x 75.1 um) and `dewrx_integrator` (210.3 x 106.0 um), 29750 um2 in all against 30000 um2. The Gm pair is ABBA with tied-off dummies, and each integrating capacitor is two units placed ABBA about the degeneration resistor. `make extract` extracts both through signoff and merges Magic's fingers with `layout/reduce.py` (367 transistors into 64). DRC, LVS and the core rows come from the two core configurations in CI (section 1). Datasheet section 9 has the pictures.

## 4 Records outside CI

### 4.1 Mismatch

`make mismatch` runs decode with 10 and noinput with 20 fixed-seed samples at slow and at fast. The table below gives its run on revision dccdb02 (21 minutes of wall time and 150 minutes of CPU time), and the tt samples of the CI run of section 1. Sigma is the samples' population standard deviation. It was not rerun on the current revision. On the withdrawn redesign (`signoff sim` of decode and noinput at slow on revision cff2f40, schematic), one of 20 noinput samples read a false 1 and the held 0 spread with a sigma of 18 mV.

| Run | Corner | Correct (fewest) | Weakest 1 | Weakest 0 | S | V_TH (sigma) |
|---|---|---|---|---|---|---|
| decode, 10 samples, `make mismatch` | slow | 12 | 96.9 mV | 36.4 mV | 145.9 to 204.2 mV | 36.4 to 44.0 mV (2.16 mV) |
| decode, 10 samples, `make mismatch` | fast | 12 | 270.0 mV | 34.5 mV | 307.1 to 352.6 mV | 34.5 to 40.6 mV (1.76 mV) |
| noinput, 20 samples, `make mismatch` | slow | 12 | | 36.4 mV | | (2.07 mV) |
| noinput, 20 samples, `make mismatch` | fast | 12 | | 32.6 mV | | (1.96 mV) |
| decode, 10 samples, CI | tt | 12 | 179.7 mV | 44.3 mV | 227.4 to 313.0 mV | 44.3 to 48.6 mV (1.48 mV) |
| noinput, 20 samples, CI | tt | 12 | | 43.9 mV | | (1.66 mV) |

Every sample of every run decoded all 12 symbols. S spreads over the samples mostly through the squarer's gain, while the held 0, which carries the offsets, spreads by 1.5 to 2.2 mV. The first 1 after release held at least 93.9% of the settled 1 (one sample at slow), below the 95% that this figure aims at, and at least 99.6% at fast. The earlier run on revision e181d74 gave the same picture (weakest 1 at slow 90.3 mV, V_TH sigma at most 2.63 mV).

Every decode and noinput run, in CI and in `make mismatch`, starts from a cold power-on: both supplies ramp up with pd high and pd falls a few nanoseconds later. The wake from a settled power-down, where the bias nodes start at their power-down levels, is covered in CI by the wake bench at every corner and by the row wake_settled_mismatch with ten fixed-seed samples at slow. In the run on revision b08780e every one of those samples decoded the burst 1 0 1 1 in the earliest window, and its first 1 held 74.2 to 102.7% of the burst's last 1. That revision's extraction holds two more devices, so the same seeds draw other dies than before.

### 4.2 Crossings

`make crossings` runs lna, kick, sq_gain, int_charge, pre_gain, cmp_delay, loops, headroom and decode at the four crossings of process, supply and temperature that the corners leave out, and at slow and fast with the resistors and capacitors taken to the opposite extreme. It ran once, on revision 1296f09. Every bench ran and every row was met except one: the threshold loop's gain was 0.80 at slow with bcs passives, so it was no loop (failure 31). Revision 0b64c3c changed the threshold's reference device for it, and the loops bench at that crossing then gave 61.8 degrees at the least loop and 92.8 degrees for the threshold loop. The rest of the crossings were not run again on that revision. Neither `make crossings` nor `make mismatch` was run on the current revision, whose reference, LNA, squarer, integrator bias, preamp and comparator have changed since. On revision b08780e only the loops bench ran at two crossings: at ff, 1.32 V, 0 C the squarer's common-mode loop had 50.3 degrees with the clamp open and 80.7 with it closed, and at ff with wcs passives 54.6 and 82.8, and the least loop was the preamp's at 47.1 and 48.0 degrees. The table below gives the main figures of the run on 1296f09.

| Crossing | Decode | S / V_TH | Weakest 1 / 0 | Least loop margin | sq_equiv | Power |
|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C | 12 | 320.4 / 45.0 mV | 273.9 / 44.9 mV | 77.3 deg | 356.0 mV | 9.4 mW |
| ss, 1.08 V, 70 C | 12 | 188.4 / 43.3 mV | 143.7 / 43.3 mV | 71.9 deg | 215.2 mV | 7.8 mW |
| ff, 1.08 V, 70 C | 12 | 223.5 / 41.2 mV | 182.0 / 41.2 mV | 75.0 deg | 227.1 mV | 11.8 mW |
| ff, 1.32 V, 0 C | 12 | 428.9 / 47.0 mV | 381.2 / 46.9 mV | 76.4 deg | 370.1 mV | 13.9 mW |
| ss with bcs passives | 12 | 177.8 / 41.4 mV | 136.3 / 41.4 mV | no loop (failure 31) | 250.5 mV | 7.4 mW |
| ff with wcs passives | 12 | 345.2 / 35.1 mV | 307.5 / 35.1 mV | 75.2 deg | 321.1 mV | 14.0 mW |

At every crossing the LNA's gain stayed at 12.4 dB or more and its S11 at -16.6 dB or less, the kick settled within 12.2 ns, the preamp's gain was 7.7 or more at the ends of the reset range, and the decision delay at most 2.0 ns.

### 4.3 64-symbol decode

`make decode64` sends the first 64 bits of PRBS7 (`tests/cases/pattern64.spice`) at 20 mV peak after power-down release, with the extracted core, at tt, slow and fast. The pattern word is split in two parameters, because an ngspice parameter is a double. The table below gives its run on revision 0382e67, which took 14 minutes of wall time and 41 minutes of CPU time.

| Corner | Correct | Errors | Valid symbols | Weakest 1 | Weakest 0 | S | V_TH | First 1 against the settled 1 |
|---|---|---|---|---|---|---|---|---|
| tt | 64 | 0 | 64 | 258.8 mV | 45.1 mV | 303.9 mV | 45.1 mV | 100.0 % |
| slow | 64 | 0 | 64 | 126.7 mV | 41.5 mV | 168.3 mV | 41.5 mV | 100.1 % |
| fast | 64 | 0 | 64 | 284.7 mV | 36.8 mV | 321.6 mV | 36.9 mV | 100.0 % |

### 4.4 Bit error rate

`make ber` runs the model bench at tt, slow and fast and draws `doc/ber.png` with `model/ber.py`. The table below gives its run on revision 0382e67 (4 minutes of wall time and 11.5 minutes of CPU time). The sensitivity is quoted for a die whose decision offset sits at 3 sigma, with the sign that hurts, sigma coming from twelve fixed-seed draws of the kit's mismatch models in the bench. Every noise figure is an estimate from .noise and kT/C.

| Corner | Noise at 20 mV (mV rms) | Offset sigma (mV) | Sensitivity, centred die (mV) | Sensitivity, 3-sigma die (mV) | BER at 6 mV | BER at 8 mV | BER at 10 mV | BER at 12 mV | BER at 15 mV | BER at 20 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.71 | 2.04 | 8.73 | 9.14 | 5.0e-01 | 2.5e-01 | 3.2e-08 | 8.0e-12 | 8.0e-12 | 8.0e-12 |
| slow | 4.38 | 2.41 | 10.75 | 11.44 | 5.0e-01 | 5.0e-01 | 3.5e-01 | 4.2e-06 | < 1e-12 | < 1e-12 |
| fast | 7.25 | 1.95 | 8.30 | 8.70 | 4.9e-01 | 3.5e-02 | 8.4e-06 | 8.4e-06 | 8.4e-06 | 8.4e-06 |

The model's held 1 at 20 mV agreed with the transistors within 6.45, 8.47 and 4.98% (tt, slow, fast) in that run, against 15% at tt. The datasheet, section 7, gives the parameters and the noise terms.

### 4.5 Datasheet plots

`make plots` runs the lna and waves benches at every corner and draws `doc/lna_gain_s11.png` and `doc/one_zero.png` with `doc/plots.py`. Its run on revision 0382e67 took 2.5 minutes of wall time. The waves bench held 1 and 0 at 20 mV were 258.3 and -45.1 mV at tt, 125.5 and -41.6 mV at slow, and 284.4 and -36.9 mV at fast.

## 5 Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, Yosys with its built-in slang front end, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pytest, matplotlib and KLayout's Python module, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the benches at the corners and with mismatch, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## 6 Use

The commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make decode` | builds the sequencer for d_cosim and the core's extraction, and runs the 12-symbol decode at the typical corner, printing the sent and decoded patterns and the figures |
| `make flow` | runs the sequencer through the stock OpenROAD flow (`flow/seq_flow.sh`) into `build/flow/` and prints its violations and slacks |
| `make seq-netlist` | converts the flow's netlist into `build/flow/dewrx_seq_gl.spice`; copied to `ip/dewrx_seq_gl.spice`, it must equal the committed view, which signoff checks |
| `make layout` | draws the squarer and integrator into `build/layout/` |
| `make extract` | draws the core, extracts it through signoff and merges its fingers into `build/reduced/` |
| `make layout-png` | redraws `doc/layout_squarer.png` and `doc/layout_integrator.png` from the GDS |
| `make mismatch` | decode and noinput with fixed-seed mismatch samples at slow and fast (section 4.1) |
| `make crossings` | the crossings of section 4.2 |
| `make decode64` | the 64-symbol decode at every corner (section 4.3) |
| `make ber` | the model bench at every corner, `doc/ber.png` and the table of section 4.4 |
| `make plots` | the lna and waves benches at every corner, and `doc/lna_gain_s11.png` and `doc/one_zero.png` |
| `make test` | runs the project's own tests (`tests/`), then `signoff run` on each configuration in `signoff/` side by side, prints their logs and the pending list |

`.ci/run` calls `make test`.

## 7 Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit for each block, the top level `dewrx_rx.spice`, and the sequencer's two views (`dewrx_seq_cosim.spice` for d_cosim, and the generated gate-level `dewrx_seq_gl.spice`) |
| `rtl/` | the sequencer |
| `verif/` | the sequencer's self-checking bench, its reference model, its reset test and the wrapper that d_cosim runs |
| `flow/` | the sequencer's flow script, settings, constraints and netlist converter |
| `benches/` | ngspice benches, the receiver bench harness, the model bench and the measurement scripts |
| `model/` | the receiver model and its error-rate curves |
| `layout/` | the core's layout script, its picture script and the finger merge of its extraction |
| `signoff/` | the receiver's and the two core blocks' sign-off configurations, the copies of the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, design-review findings and design failures |
