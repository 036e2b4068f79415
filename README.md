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

The whole receiver exists on transistors: the six blocks in `ip/`, the top level `ip/dewrx_rx.spice` and the sequencer `rtl/dewrx_seq.sv`, which runs in every receiver bench through d_cosim on Icarus. The squarer and the integrator are drawn by `layout/core.py` from the kit's device cells, and every receiver bench simulates them from their C-only extraction. The model, the sequencer's own bench, reset test and flow, the 64-symbol decode, the datasheet, the model's fault and the logic fault are not built yet. `signoff/pending` lists them with every row that is open, and CI prints that list.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The two core configurations end SIGNOFF PASS. The receiver's configuration ends SIGNOFF OPEN, which means that everything that failed is on the pending list.

The whole of CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) ran twice. On revision 6cc5cc3, alone on the machine, it took 17 minutes 59 seconds of wall time and 119 minutes of CPU time and passed: the receiver's configuration met 15 of its 22 rows, with the other 7 on the pending list, and both core configurations ended SIGNOFF PASS with their two planted faults caught, one half of the Gm pair drawn onto the other half's drain (caught by LVS) and the threshold switch steered into the wrong output (caught by the threshold row at every corner). On revision e181d74, which raised the threshold, it took 33 minutes 8 seconds beside the mismatch runs of section 4.1. The receiver met the same 15 rows and the squarer passed, but one fault build of the integrator failed on a race in the kit's PCell import (failure 33). With the fix in the Makefile, `.ci/run` on a fresh clone of revision 396773e beside the shared folder, so that signoff also compared the locked limits, passed in 17 minutes 5 seconds of wall time and 115 minutes of CPU time: the receiver met the same 15 rows, and both core configurations ended SIGNOFF PASS with both faults caught. The later revisions change only documents, the pending list and one comment, after which the unit tests and `signoff run signoff/dewrx_integrator.toml` were run again and passed.

## 2 Results

Every figure in this section comes from the extracted core, with the LNA, reference, preamp, comparator and gates from their schematics. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 70 C, bcs resistors and capacitors). The rows of the table below come from CI's `signoff run signoff/dewrx.toml` on a clean clone of revision e181d74.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| decode_tt, decode (12-symbol pattern at 20 mV peak) | decode | 12 | 12 | 12 | 12 |
| noinput (zeros with no input) | noinput | 12 | 12 | 12 | 12 |
| ripple (50 mV, 40 MHz on vdd, two ripple phases) | ripple | 12 | 12 | 12 | 12 |
| wake_burst (four-symbol burst, fewest of four cases) | wake | 4 | 4 | 4 | 4 |
| wake_time (release to first correct symbol, longest) | wake | 200 ns | 176.6 ns | 176.7 ns | 176.6 ns |
| lna_gain (lowest, 3.2 to 4.6 GHz) | lna | 10 dB | 13.6 dB | 13.0 dB | 13.8 dB |
| lna_s11 (highest, 3.3 to 4.5 GHz) | lna | -8 dB | -21.3 dB | -19.5 dB | -15.8 dB |
| noise_figure at 4 GHz, estimated from .noise (stretch) | nf | 5 dB | 3.9 dB | 4.2 dB | 3.9 dB |
| powerdown_current (clk running, 2.3 to 3.3 us after pd) | pdown | 1 uA | | | 0.66 uA |
| active_power | decode | 15 mW | 10.4 mW | 5.9 mW | 17.7 mW |
| bias_startup (lowest reference after start) | startup | 90 % | 100 % | 100 % | 100 % |
| bias_stability (settling after a 1 ns kick) | kick | 50 ns | 10.7 ns | 14.3 ns | 8.0 ns |
| loop_stability (least phase margin of the local loops) | loops | 45 deg | 75.8 deg | 68.3 deg | 76.7 deg |
| decode_mismatch, 10 samples at tt | decode | 12 | 12 in every sample | | |
| noinput_mismatch, 20 samples at tt | noinput | 12 | 12 in every sample | | |

The specification holds power-down current at the fast corner and active power at the typical corner only, so the other figures of those rows are for information. The power-down current was 0.07 uA at tt and 0.05 uA at slow in `signoff sim signoff/dewrx.toml pdown` on revision 1296f09, whose circuit differs from e181d74 only in the threshold's reference device and rppd.

### 2.1 Decision margins

The decode bench prints S (the settled held 1 plus V_TH), V_TH (minus the settled held 0), the first 1 after release as a share of the settled 1, and the weakest held 1 and 0. The table below gives them from the same CI run. The wake bench's share compares each burst's first 1 with its last.

| Figure | Bench | Target | tt | slow | fast |
|---|---|---|---|---|---|
| S, 20 mV pulse | decode | 120 mV or more | 312.2 mV | 174.7 mV | 328.2 mV |
| V_TH | decode | 27 to 65 mV | 45.4 mV | 42.0 mV | 37.3 mV |
| First 1 against the settled 1 | decode | 95 % or more | 99.8 % | 99.2 % | 99.8 % |
| First 1 against the burst's last 1, least of four cases | wake | 95 % or more | 99.4 % | 96.7 % | 99.4 % |
| Weakest 1 / weakest 0 | decode | | 266.4 / 45.4 mV | 131.6 / 42.0 mV | 290.5 / 37.3 mV |
| Weakest 0 | noinput | | 45.4 mV | 42.0 mV | 37.3 mV |
| Weakest 1 / weakest 0 over both ripple phases | ripple | | 236.1 / 42.9 mV | 96.1 / 32.2 mV | 202.3 / 24.0 mV |

The offset's sigma is taken as the spread of the held 0 over the mismatch samples, because the held 0 carries every offset of the decision path and no signal. Over the samples of section 4.1 it is at most 2.63 mV (fast), so 3 sigma is at most 7.9 mV. With that, S - V_TH - 3 sigma is at least 124 mV and V_TH - 3 sigma at least 29.4 mV at every corner, against 40 and 15 mV. Under ripple the weakest 1 less 3 sigma is at least 88 mV and the weakest 0 less 3 sigma at least 16.1 mV (fast), against the same 40 and 15 mV. The ripple bench's first-1 share swings from 83 to 122% because the ripple phase differs from one 1 to the next.

### 2.2 Block benches

The block benches print the figures that carry no locked row. Each takes its bias from `dewrx_bias` and loads its block as in the receiver. The figures below come from `signoff sim signoff/dewrx.toml BENCH --corner tt,slow,fast --samples 0` with the squarer and integrator extracted, for int_charge and int_gm on revision e181d74 and for the others on 6cc5cc3, which differs from it only in the length of the threshold's rppd.

| Figure | Bench | Target | tt | slow | fast |
|---|---|---|---|---|---|
| Reference current into bn_int | sq_gain | 20 uA | 20.5 uA | 13.7 uA | 30.9 uA |
| Squarer equivalent peak for 100 mV RF peak (area / 0.753 ns) | sq_gain | 175 mV or more | 297.5 mV | 246.4 mV | 298.5 mV |
| Squarer supply current | sq_gain | | 1.05 mA | 0.67 mA | 1.62 mA |
| Integrator S, 20 mV pulse through the extracted squarer | int_charge | | 261.4 mV | 162.9 mV | 269.8 mV |
| Integrator V_TH | int_charge | 27 to 65 mV | 45.8 mV | 42.8 mV | 37.5 mV |
| Last 1 of a run against an isolated 1 | int_charge | within 3 % | 0.01 % | 0.04 % | 0.0001 % |
| Output leak time constant in the window | int_charge | | 15.0 ns | 22.4 ns | 10.0 ns |
| Reset level (integrator output common mode) | int_charge | | 421 mV | 441 mV | 408 mV |
| Gm, small signal, (i_p - i_n) / v_in | int_gm | | 515 uS | 434 uS | 612 uS |
| Gm at +/-250 mV against small signal | int_gm | within 5 % | -0.27 % | -2.43 % | -0.20 % |
| Preamp gain at the reset level | pre_gain | 8 or more | 9.2 | 8.8 | 9.0 |
| Decision delay at 10 mV held overdrive | cmp_delay | 4 ns | 1.4 ns | 2.0 ns | 1.2 ns |
| Comparator trip points, referred to the preamp input | cmp_delay | | +/-1.9 mV | +/-2.0 mV | +/-1.5 mV |

The leak is measured on the difference of a 1 and a 0 whose windows stay open for 30 ns, which removes the threshold's own ramp. The two drawn blocks' rows, from CI's runs of their own configurations on e181d74, are 301.6, 251.7 and 301.5 mV for the squarer's equivalent peak (at least 175 mV) and 45.7, 42.8 and 37.5 mV for the integrator's V_TH (27 to 65 mV), at tt, slow and fast.

### 2.3 Local loops

The loops bench builds the receiver's analog chain from the top level's own lines, with win low and dump high, opens each loop at the gates that it drives, and injects a voltage and then a current there (double injection). The table below gives each loop's phase margin from the CI run.

| Loop | Opened at | tt | slow | fast |
|---|---|---|---|---|
| Squarer output common mode | XMTC gate (cm) | 85.7 deg | 100.0 deg | 76.7 deg |
| Preamp common mode | sink gates (cm) | 78.6 deg | 77.3 deg | 79.7 deg |
| Integrator auto-zero, dump high | XMS1 gate (sg1) | 75.8 deg | 68.3 deg | 77.5 deg |
| Threshold Vgs over rppd | XMG2 gate (tx) | 91.7 deg | 92.2 deg | 91.8 deg |
| LNA bias replica | XM5 gate (ib) | 146.7 deg | 149.1 deg | 142.3 deg |

The squarer's loop with the couplings floating (dump low) is not in the bench. One run of a copy of `benches/loops.py` with dump low and the other loops removed, on the schematic squarer of revision 26b58fc (the same loop, with 9.9 kohm load resistors instead of 12.5 kohm), gave 63.5, 66.5 and 61.7 degrees at tt, slow and fast.

## 3 Core layout

`layout/core.py` places the kit's PCells (SG13_dev) for `dewrx_squarer` and `dewrx_integrator` in rows, reads every size and net from the two schematics, wires each net on its own Metal2 track with Metal3 drops, and labels every port in the top cell. The integrator's Gm pair is drawn ABBA with a tied-off dummy at each end, its held nets have vss shields, and the risers of held nets keep 1.5 um from every other net's drop. The squarer's quad, pair, sinks and cascodes are mirror-symmetric. The integrating and auto-zero capacitors are drawn side by side in one orientation, not as interleaved unit arrays, which is on the pending list. The sizes below come from `make extract` on revision 396773e, and DRC and LVS from CI's runs of the two core configurations on e181d74, whose layout differs only in the threshold rppd's length.

| Cell | Size | Area | DRC | LVS |
|---|---|---|---|---|
| dewrx_squarer | 101.0 x 73.5 um | 7425 um2 | 0 errors | match |
| dewrx_integrator | 211.5 x 106.0 um | 22412 um2 | 0 errors | match |
| Core | | 29837 um2 (0.03 mm2 allowed) | | |

`make extract` takes Magic's extraction through `signoff extract` on a copy of each configuration without its `extracted` key, and `layout/reduce.py` merges the fingers that share model, length, gate, body and source and drain nets, and drops the pair's two shorted dummies. In that `make extract` run Magic wrote 354 transistors for the two cells against 63 in the schematics, and the merged netlist, which keeps every wiring capacitor, holds 63. Signoff checks it against the schematic and against Magic's capacitance. One decode run at tt with the extracted core took 156 s of CPU time (`/usr/bin/time signoff sim signoff/dewrx.toml decode --corner tt -j 1` on revision 9fd10f2, with the machine loaded by other runs), against 180 s allowed. `doc/layout_squarer.png` and `doc/layout_integrator.png` are made by `make layout-png`.

## 4 Records outside CI

### 4.1 Mismatch

`make mismatch` runs decode with 10 and noinput with 20 fixed-seed samples at slow and at fast. The table below gives its run on revision e181d74, and the CI run's tt samples on the same revision for comparison. Sigma is the samples' population standard deviation.

| Run | Corner | Correct (fewest) | Weakest 1 | Weakest 0 | S | V_TH (sigma) |
|---|---|---|---|---|---|---|
| decode, 10 samples, `make mismatch` | slow | 12 | 90.3 mV | 37.1 mV | 133.6 to 200.1 mV | 37.4 to 43.8 mV (2.18 mV) |
| decode, 10 samples, `make mismatch` | fast | 12 | 265.1 mV | 34.4 mV | 302.3 to 347.5 mV | 34.4 to 42.3 mV (2.63 mV) |
| noinput, 20 samples, `make mismatch` | slow | 12 | | 34.4 mV | | (2.17 mV) |
| noinput, 20 samples, `make mismatch` | fast | 12 | | 34.3 mV | | (1.99 mV) |
| decode, 10 samples, CI | tt | 12 | 216.8 mV | 41.6 mV | 260.5 to 344.1 mV | 41.6 to 50.8 mV (2.57 mV) |
| noinput, 20 samples, CI | tt | 12 | | 41.2 mV | | (1.82 mV) |

Every sample of every run decoded all 12 symbols. S spreads over the samples by about 19 mV at 1 sigma, mostly through the squarer's gain, while the held 0, which carries the offsets, spreads by 2 to 2.6 mV. The first 1 after release held at least 96.0% of the settled 1 in every sample. Two earlier runs of the decode half, on revisions 1296f09 and 6cc5cc3, gave the same picture (weakest 1 at slow 92.9 and 94.6 mV, V_TH sigma 1.4 to 2.5 mV).

### 4.2 Crossings

`make crossings` runs lna, kick, sq_gain, int_charge, pre_gain, cmp_delay, loops and decode at the four crossings of process, supply and temperature that the corners leave out, and at slow and fast with the resistors and capacitors taken to the opposite extreme. It ran once, on revision 1296f09. Every bench ran and every row was met except one: the threshold loop's gain was 0.80 at slow with bcs passives, so it was no loop (failure 31). Revision 0b64c3c changed the threshold's reference device for it, and the loops bench at that crossing then gave 61.8 degrees at the least loop and 92.8 degrees for the threshold loop. The rest of the crossings were not run again on that revision. The table below gives the main figures of the run on 1296f09.

| Crossing | Decode | S / V_TH | Weakest 1 / 0 | Least loop margin | sq_equiv | Power |
|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C | 12 | 320.4 / 45.0 mV | 273.9 / 44.9 mV | 77.3 deg | 356.0 mV | 9.4 mW |
| ss, 1.08 V, 70 C | 12 | 188.4 / 43.3 mV | 143.7 / 43.3 mV | 71.9 deg | 215.2 mV | 7.8 mW |
| ff, 1.08 V, 70 C | 12 | 223.5 / 41.2 mV | 182.0 / 41.2 mV | 75.0 deg | 227.1 mV | 11.8 mW |
| ff, 1.32 V, 0 C | 12 | 428.9 / 47.0 mV | 381.2 / 46.9 mV | 76.4 deg | 370.1 mV | 13.9 mW |
| ss with bcs passives | 12 | 177.8 / 41.4 mV | 136.3 / 41.4 mV | no loop (failure 31) | 250.5 mV | 7.4 mW |
| ff with wcs passives | 12 | 345.2 / 35.1 mV | 307.5 / 35.1 mV | 75.2 deg | 321.1 mV | 14.0 mW |

At every crossing the LNA's gain stayed at 12.4 dB or more and its S11 at -16.6 dB or less, the kick settled within 12.2 ns, the preamp's gain was 7.7 or more at the ends of the reset range, and the decision delay at most 2.0 ns.

## 5 Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, Python 3 with pytest and KLayout's Python module, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the benches at the corners and with mismatch, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## 6 Use

The commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make decode` | builds the sequencer for d_cosim and the core's extraction, and runs the 12-symbol decode at the typical corner, printing the sent and decoded patterns and the figures |
| `make layout` | draws the squarer and integrator into `build/layout/` |
| `make extract` | draws the core, extracts it through signoff and merges its fingers into `build/reduced/` |
| `make layout-png` | redraws `doc/layout_squarer.png` and `doc/layout_integrator.png` from the GDS |
| `make mismatch` | decode and noinput with fixed-seed mismatch samples at slow and fast (section 4.1) |
| `make crossings` | the crossings of section 4.2 |
| `make test` | runs the project's own tests (`tests/`), then `signoff run` on each configuration in `signoff/`, and prints the pending list |

`.ci/run` calls `make test`.

## 7 Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit for each block, and the top level `dewrx_rx.spice` |
| `rtl/` | the sequencer |
| `benches/` | ngspice benches, the receiver bench harness and the measurement scripts |
| `layout/` | the core's layout script, its picture script and the finger merge of its extraction |
| `signoff/` | the receiver's and the two core blocks' sign-off configurations, the copies of the locked limits and the pending list |
| `tests/` | tests of the measurement code, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design-review findings, design failures and the layout pictures |
