# dewrx impulse-radio UWB receiver macro

## 1 Description

dewrx is an energy-detection receiver for on-off-keyed impulse radio in the 3.1 to 4.7 GHz band, built as a hard macro on IHP SG13G2 for a body-area-network chip. It decodes one symbol every 40 ns from a 1 ns FWHM Gaussian pulse on a 3.9 GHz carrier at 20 mV peak, powers down between bursts and wakes within 200 ns. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) that it shares with digital logic.

A differential common-gate cascode LNA drives a folded Gilbert squarer through cap_cmim couplings. The squarer's baseband output reaches a windowed Gm-C integrator through a DC restorer, which clamps each coupling to the integrator's input level while dump is high and lets it float for 15 ns. The integrator integrates the squared pulse for 5 ns against a threshold charge, holds the result for one clock period, and is reset during dump. A PMOS-input preamplifier and a comparator with positive-feedback hysteresis decide the sign of the held output. A constant-gm reference biases every block and turns it off in power-down. A SystemVerilog sequencer at 200 MHz runs the window and dump, samples the comparator and holds the outputs invalid through wake-up.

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

The threshold is a charge. I_TH is an NMOS Vgs over rppd, flows only while win is high, and lands on one output, so a symbol with no pulse ends the window near minus V_TH and a pulse moves it positive. The comparator needs no reference voltage.

## 2 Ports

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | differential RF input, 100 ohm, DC path to vss through the input coils. RF figures are taken with 100 fF of pad capacitance from each pin to vss. |
| clk | input | 200 MHz clock, may run in power-down |
| sym | input | symbol strobe, high for one clock period at the start of each 40 ns symbol |
| pd | input | power-down, active high, asserted asynchronously, changes while clk is low |
| data | output | decided symbol, registered at the end of the hold that follows the window |
| valid | output | high for one clock period when data holds a symbol decided after wake-up |
| ready | output | high once the wake-up count has elapsed after pd falls |
| vdd, vss | supply | 1.2 V supply and ground |

## 3 Timing

Cycles of a symbol count from the clk edge at which sym is sampled high. The table below gives the sequence, with the pulse's envelope peak 16.5 ns after that edge.

| Cycle | Time (ns) | win | dump | Event |
|---|---|---|---|---|
| 0 to 1 | 0 to 10 | 0 | 1 | integrator held at its reset level, couplings clamped, sinks auto-zeroed |
| 2 | 10 to 15 | 0 | 0 | clamp and reset released |
| 3 | 15 to 20 | 1 | 0 | integration against I_TH |
| 4 | 20 to 25 | 0 | 0 | hold, the comparator settles |
| 5 to 7 | 25 to 40 | 0 | 1 | cmp registered into data at 25 ns, valid pulses, dump |

After pd falls, pd is synchronised in two flip-flops and ready rises 24 clocks later. valid is raised only for windows that open after ready, so the first valid symbol is sampled 140 to 180 ns after release. A missing strobe leaves the sequencer in dump until the next one, and a strobe that arrives early restarts the symbol.

The wake figures start from two states. After a cold power-on, both supplies ramp up in 2 ns with pd high and pd falls 4 to 9 ns later, before any node has reached its power-down level. After a settled power-down, the run starts from the operating point with pd high, where the squarer's quad-gate bias sits near vss and the integrator's bp at vdd. From either state the first valid window opens about 131 ns after release at the earliest.

## 4 Operating modes

The macro has the three modes below.

| Mode | Entered by | Behaviour |
|---|---|---|
| Power-down | pd high | clk and sym blocked at the first kit gate, sequencer in reset with dump high, every bias current off |
| Wake-up | pd falling | reference and LNA gate filter settle, couplings and integrator clamped, valid low until ready |
| Receive | ready high | one decision per symbol strobe, data and valid every 40 ns |

## 5 Electrical characteristics

Every row of the specification is listed below with its worst figure at each corner and where that figure comes from. The squarer and integrator are simulated from their C-only extraction in every receiver bench, and the LNA, reference, preamp, comparator and kit gates from their schematics. In the source column, "extracted" means a receiver bench with the drawn core, "schematic" a bench on blocks that are not drawn (the LNA with the extracted squarer as load, or the reference with the LNA for start-up and the kick), "model" the model bench, and "RTL" and "layout" the sequencer's benches and flow. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs passives) and fast (ff, 1.32 V, 70 C, bcs passives).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| decode_tt, decode: 12-symbol pattern at 20 mV peak | 12 | 12 | 12 | 12 | extracted |
| decode_mismatch: the same, 10 fixed-seed samples at tt | 12 | 12 in every sample | | | extracted |
| noinput: no symbol detected with no input | 12 | 12 | 12 | 12 | extracted |
| noinput_mismatch: the same, 20 samples at tt | 12 | 12 in every sample | | | extracted |
| ripple: the pattern with 50 mV, 40 MHz ripple on vdd | 12 | 12 | 12 | 12 | extracted |
| lna_gain: lowest LNA gain, 3.2 to 4.6 GHz | 10 dB | 13.24 dB | 12.71 dB | 13.43 dB | schematic |
| lna_s11: highest differential S11, 3.3 to 4.5 GHz | -8 dB | -20.46 dB | -20.70 dB | -15.22 dB | schematic |
| noise_figure at 4 GHz, estimated from .noise (stretch) | 5 dB | 3.92 dB | 4.22 dB | 3.92 dB | schematic |
| wake_burst: four-symbol burst after release, fewest of five cases | 4 | 4 | 4 | 4 | extracted |
| wake_time: release to the first correct symbol, longest | 200 ns | 176.6 ns | 176.7 ns | 176.6 ns | extracted |
| powerdown_current: clk running, sequencer at gate level in reset | 1 uA | | | 0.954 uA | extracted |
| active_power while decoding | 15 mW | 10.34 mW | | | extracted |
| bias_startup: lowest reference current after a supply ramp or release | 90 % | 100.0 % | 100.0 % | 100.0 % | schematic |
| bias_stability: settling within 1% after a 1 ns kick | 50 ns | 10.5 ns | 14.0 ns | 7.8 ns | schematic |
| loop_stability: least phase margin of the local loops | 45 deg | 47.8 deg | 49.0 deg | 48.0 deg | extracted |
| model_agreement: model against transistors, held 1 at 20 mV | 15 % | 8.75 % | | | model |
| sensitivity at a bit error rate of 1e-3, 3-sigma die (stretch) | 10 mV | 9.58 mV | 12.12 mV (missed) | 9.26 mV | model |
| sequencer_bench: mismatches against the reference model | 0 | 0 | | | RTL |
| sequencer_bench_checked: checks made | 1000 | 74746 | | | RTL |
| sequencer_reset: outputs unknown after reset | 0 | 0 | | | RTL |
| sequencer_routed: violations after the stock flow | 0 | 0 | | | layout |
| sequencer_slack_slow, sequencer_slack_fast: worst slack at 200 MHz, 5% derate | 0 ns | 0.312 ns (slow Liberty), 0.126 ns (fast Liberty) | | | layout |

The figures come from CI's `signoff run signoff/dewrx.toml` on a clean clone of revision b08780e, which ended SIGNOFF OPEN with every locked row met and the project's margin rows pending, with the planted model fault (the squarer's outputs crossed into the integrator) caught by the model_agreement row at 176.7% and the planted logic fault (cmp sampled on the edge that closes the window) caught by the sequencer bench with 5671 mismatches. The wake rows take the worst of five cases: bursts opening on a 1 and on a 0 at the earliest and the latest release phase after a cold power-on, and the burst 1 0 1 1 in the earliest window after a settled power-down (section 3). The sequencer's rows have no process corner and are printed at tt. The two core configurations of the same run ended SIGNOFF PASS: the squarer's equivalent peak for 100 mV RF peak was 284.2, 233.3 and 283.1 mV (at least 175 mV), the integrator's V_TH 48.0, 44.9 and 40.0 mV (27 to 65 mV), and their planted faults were caught by LVS and by the threshold row.

The specification holds power-down current at the fast corner and active power at the typical corner only. Noise figures are estimates from .noise, because ngspice's devices are silent in transient.

### 5.1 Decision margins

The decode bench prints S (the settled held 1 plus V_TH) and V_TH (minus the settled held 0). The table below compares them, from the CI run above, with the budget.

| Figure | Bench | Budget | tt | slow | fast |
|---|---|---|---|---|---|
| S, 20 mV pulse | decode | 120 mV or more | 267.8 mV | 153.0 mV | 291.0 mV |
| V_TH | decode | 27 to 65 mV | 47.7 mV | 44.1 mV | 39.7 mV |
| First 1 after a cold power-on against the settled 1 | decode | 95 % or more | 100.0 % | 100.1 % | 100.0 % |
| First 1 against the burst's last 1, least of five cases | wake | 95 % or more | 99.9 % | 98.1 % | 100.0 % |
| The same after a settled power-down, 10 samples | wake_settled | 95 % or more | | 74.2 to 102.7 % | |
| Weakest 1 and weakest 0 | decode | | 220.1 / 47.6 mV | 108.9 / 43.9 mV | 251.3 / 39.7 mV |
| Weakest 0 | noinput | | 47.6 mV | 43.8 mV | 39.7 mV |
| Weakest 1 and weakest 0 over both ripple phases | ripple | | 196.0 / 45.5 mV | 82.6 / 32.0 mV | 171.8 / 26.5 mV |

The offset's sigma is taken as the spread of the held 0, which carries every offset of the decision path and no signal. Over the tt samples of the same CI run it is 1.5 mV (decode) and 1.7 mV (noinput), and over the samples of section 6 at slow and fast at most 2.2 mV. With 3 sigma of 6.5 mV, S - V_TH - 3 sigma is at least 102 mV and V_TH - 3 sigma at least 33 mV at every corner, against 40 and 15 mV. Under ripple the weakest 0 less 3 sigma is 20.0 mV at fast.

After a settled power-down the first 1 of the earliest valid window held 100.0, 98.1 and 100.0% of the burst's last 1 on the nominal die. Over the ten samples at slow it held 74.2% at the least, below the 95% that this figure aims at, and every sample decoded the burst.

### 5.2 Local loops

The loops bench builds the receiver's analog chain from the top level's own lines, with win low, opens each loop at the gates that it drives, and injects a voltage and then a current there. Every loop is measured with dump high, where the auto-zero loop is closed. The squarer's common-mode loop is also measured with dump low, where the clamp is open and the integrator's couplings reach only the pair gates, so its outputs carry far less capacitance. Its pair gates, sink gates and outputs float in that state and are held at their clamped levels through 1e9 H. The table below gives each loop's phase margin and unity-gain frequency from the CI run of revision b08780e. The preamp's common-mode loop has the least margin, 2.8 to 4.0 degrees above the 45 degree limit. The squarer's loop with the clamp open comes next, with 52.8 degrees at fast.

| Loop | Opened at | tt | slow | fast |
|---|---|---|---|---|
| Squarer output common mode, clamp closed (dump high) | XMTC gate (cm) | 85.3 deg, 395 MHz | 92.3 deg, 285 MHz | 80.6 deg, 505 MHz |
| Squarer output common mode, clamp open (dump low) | XMTC gate (cm) | 53.4 deg, 463 MHz | 55.5 deg, 350 MHz | 52.8 deg, 577 MHz |
| Preamp common mode | sink gates (cm) | 47.8 deg, 207 MHz | 49.0 deg, 178 MHz | 48.0 deg, 225 MHz |
| Integrator auto-zero, dump high | XMS1 gate (sg1) | 75.7 deg, 133 MHz | 68.2 deg, 85 MHz | 77.3 deg, 156 MHz |
| Threshold Vgs over rppd | XMG2 gate (tx) | 91.7 deg, 41 MHz | 92.4 deg, 33 MHz | 91.8 deg, 49 MHz |
| LNA bias replica | XM5 gate (ib) | 145.4 deg, 342 MHz | 151.3 deg, 120 MHz | 140.5 deg, 503 MHz |

XCB1 and XCB2, 22 fF across the squarer's sense resistors, carry the outputs' common mode to XMTC's gate above the pole that the gate makes behind the 6.25 kohm midpoint. The loops bench on revision b08780e gave the squarer's loop 50.3 degrees with the clamp open and 80.7 with it closed at ff, 1.32 V, 0 C, and 54.6 and 82.8 at ff with wcs passives, where the preamp's loop, at 47.1 and 48.0 degrees, was again the least.

### 5.3 Block benches

The block benches print the figures that carry no locked row. Each takes its bias from `dewrx_bias` and feeds its block as the receiver does, with the next stage as load. The squarer is driven through 100 ohm at the LNA's output level, the integrator through the extracted squarer (int_charge) or the squarer's 12.5 kohm output resistance (int_gm), and the preamp and comparator by the integrator itself. The table below gives them from `signoff sim signoff/dewrx.toml sq_gain int_charge int_gm pre_gain cmp_delay lna_q --corner tt,slow,fast` on revision 0382e67, with the squarer and integrator extracted.

| Figure | Bench | Target | tt | slow | fast |
|---|---|---|---|---|---|
| Reference current into bn_int | sq_gain | 20 uA | 20.5 uA | 13.7 uA | 30.9 uA |
| Squarer equivalent peak for 100 mV RF peak (area over 0.753 ns) | sq_gain | 175 mV or more | 296.4 mV | 244.3 mV | 298.4 mV |
| Squarer supply current | sq_gain | | 1.04 mA | 0.66 mA | 1.61 mA |
| Integrator S, 20 mV pulse through the extracted squarer | int_charge | | 254.3 mV | 156.7 mV | 263.7 mV |
| Integrator V_TH | int_charge | 27 to 65 mV | 45.5 mV | 42.3 mV | 37.1 mV |
| Last 1 of a run against an isolated 1 | int_charge | within 3 % | 0.013 % | 0.034 % | 0.003 % |
| Output leak time constant in the window | int_charge | | 14.7 ns | 26.9 ns | 10.1 ns |
| Reset level | int_charge | | 419 mV | 439 mV | 406 mV |
| Gm, small signal, at the pins | int_gm | | 510 uS | 428 uS | 606 uS |
| Gm at +/-250 mV against small signal | int_gm | within 5 % | -0.26 % | -2.32 % | -0.19 % |
| Preamp gain at the reset level | pre_gain | 8 or more | 9.14 | 8.64 | 8.97 |
| Preamp gain at 0.36 and 0.48 V input level | pre_gain | | 8.94, 9.23 | 8.84, 8.28 | 8.72, 9.28 |
| Comparator trip points at the preamp input | cmp_delay | | +/-1.93 mV | +/-2.17 mV | +/-1.51 mV |
| cmp after the window's end, 10 mV held overdrive, later of the two | cmp_delay | 4 ns | -1.87 ns | -1.45 ns | -2.13 ns |

The integrator's output leak is measured on the difference of a 1 and a 0 whose windows stay open for 30 ns, which removes the threshold's own ramp. The model's leak comes from the same difference at other times after the pulse, so the two differ. A negative delay means that cmp has decided before the window closes. Fed by the real integrator, the comparator follows the held output through the window, and cmp is settled 6 to 9 ns before the sample at 25 ns (design-review finding M3).

## 6 Mismatch and crossings

The locked mismatch rows run at tt in CI with fixed seeds (decode with 10 samples, noinput with 20), and the project's row wake_settled_mismatch runs the wake from a settled power-down with 10 samples at slow. `make mismatch` runs decode and noinput at slow and fast. The table below gives its run on revision dccdb02 and the tt samples of the CI run of section 5.

| Run | Corner | Correct, fewest | Weakest 1 | Weakest 0 | V_TH sigma |
|---|---|---|---|---|---|
| decode, 10 samples, `make mismatch` | slow | 12 | 96.9 mV | 36.4 mV | 2.16 mV |
| decode, 10 samples, `make mismatch` | fast | 12 | 270.0 mV | 34.5 mV | 1.76 mV |
| noinput, 20 samples, `make mismatch` | slow | 12 | | 36.4 mV | 2.07 mV |
| noinput, 20 samples, `make mismatch` | fast | 12 | | 32.6 mV | 1.96 mV |
| decode, 10 samples, CI | tt | 12 | 179.7 mV | 44.3 mV | 1.48 mV |
| noinput, 20 samples, CI | tt | 12 | | 43.9 mV | 1.66 mV |
| wake after a settled power-down, 10 samples, CI | slow | 4 of 4 | | | |

Every decode and noinput run starts from a cold power-on. In one sample of `make mismatch` at slow the first 1 after release held 93.9% of the settled 1, below the 95% that the decode bench's first-1 figure aims at, and every sample still held its weakest 1 at 96.9 mV or more. After a settled power-down the first 1 of the earliest valid window held 74.2 to 102.7% of the burst's last 1 over the ten samples at slow. The squarer's extraction holds two more devices since revision b08780e, so the same fixed seeds now draw other dies than in earlier runs.

The crossings that the corners leave out (ss at 1.32 V and 0 C, ss at 1.08 V and 70 C, ff at 1.08 V and 70 C, ff at 1.32 V and 0 C, and each extreme with the passives at the other extreme) ran once through `make crossings`, on revision 1296f09. Every bench ran and every row was met at every crossing except the threshold loop at ss with bcs passives, which had no gain. The threshold's reference device was changed for it (failures 31 and 32), and the loops bench at that crossing then gave 61.8 degrees at the least loop. The crossings were not repeated on later revisions, except the loops bench at ff, 1.32 V, 0 C and at ff with wcs passives on revision b08780e (section 5.2), whose least loop was the preamp's at 47.1 and 48.0 degrees. The table below gives the main figures of the run on 1296f09.

| Crossing | Decode | S / V_TH | Weakest 1 / 0 | Least loop margin | Squarer equivalent peak | Power |
|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C | 12 | 320.4 / 45.0 mV | 273.9 / 44.9 mV | 77.3 deg | 356.0 mV | 9.4 mW |
| ss, 1.08 V, 70 C | 12 | 188.4 / 43.3 mV | 143.7 / 43.3 mV | 71.9 deg | 215.2 mV | 7.8 mW |
| ff, 1.08 V, 70 C | 12 | 223.5 / 41.2 mV | 182.0 / 41.2 mV | 75.0 deg | 227.1 mV | 11.8 mW |
| ff, 1.32 V, 0 C | 12 | 428.9 / 47.0 mV | 381.2 / 46.9 mV | 76.4 deg | 370.1 mV | 13.9 mW |
| ss with bcs passives | 12 | 177.8 / 41.4 mV | 136.3 / 41.4 mV | no loop, mended since | 250.5 mV | 7.4 mW |
| ff with wcs passives | 12 | 345.2 / 35.1 mV | 307.5 / 35.1 mV | 75.2 deg | 321.1 mV | 14.0 mW |

## 7 Model

### 7.1 Equations

`model/dewrx_model.py` predicts the held integrator output at the end of the window for an input of peak v_in (the incident wave, differential):

```
a     = A_lna v_in                                  RF peak at the squarer
x     = K_0 (1 + kappa a^2) a^2 E_pulse             squared-pulse area at the integrator's pins
S     = G_int x (1 - beta x) exp(-3.5 ns / tau)     signal at the end of the window
v_out = S - V_TH + v_os
```

E_pulse = 0.753 ns is the area of the squared envelope of unit peak, G_int the integrator's Gm/C referred to its pins, beta its compression over the pulse sweep, tau its output leak, 3.5 ns the time from the pulse peak to the window's end, and v_os the offset of the decision path. A symbol is read as 1 when v_out exceeds the comparator's hysteresis h, and as 0 when it lies below minus h, which counts h against every symbol as after a symbol of the other value.

### 7.2 Parameters

The model bench (`benches/model.py`, bench `model`) simulates short block benches at the corner that signoff gives, on the same netlists as every other bench, and fits the parameters from them. The LNA's gain comes from an AC run into the squarer, the squarer's constant from its squared-pulse area at the RF levels of a 20 mV and a 10 mV input with the integrator as load, and the integrator's gain, compression, leak and V_TH from five squared pulses at its pins behind the squarer's 12.5 kohm output resistance, with the preamp and comparator as load. The preamp's gain comes from an AC run, and the comparator's trip points from a slow triangle through the preamp. The table below gives them from `make ber` on revision 0382e67.

| Parameter | tt | slow | fast |
|---|---|---|---|
| LNA gain at 3.9 GHz, A_lna (dB) | 14.40 | 13.86 | 14.55 |
| Squarer constant K_0 (1/V) | 38.6 | 33.5 | 37.1 |
| Squarer curvature kappa (1/V2) | -12.4 | -17.5 | -7.7 |
| Integrator Gm/C at the pins, G_int (1/ns) | 1.144 | 0.981 | 1.353 |
| Integrator compression beta (1/(V ns)) | -0.413 | -0.305 | -0.248 |
| Output leak tau (ns) | 34.2 | 20.3 | 15.0 |
| V_TH (mV) | 44.8 | 42.3 | 36.7 |
| Offset sigma, decision path at the output (mV) | 2.04 | 2.41 | 1.95 |
| Comparator hysteresis at the output, half width (mV) | 1.86 | 2.00 | 1.49 |
| Preamp gain | 9.14 | 8.64 | 8.97 |
| Output capacitance, Gm over G_int (fF) | 446 | 437 | 449 |

### 7.3 Agreement

The same bench then runs the receiver on transistors, from power-down release to a 0 and a 1 at 20 mV, and compares the model's held 1 with the transistors' at the end of the window. The table below gives both.

| Figure | tt | slow | fast |
|---|---|---|---|
| Held 0, transistors (mV) | -45.1 | -41.9 | -36.8 |
| Held 0, model (mV) | -44.8 | -42.3 | -36.7 |
| Held 1 at 20 mV, transistors (mV) | 256.5 | 125.5 | 282.7 |
| Held 1 at 20 mV, model (mV) | 273.1 | 136.2 | 296.8 |
| Agreement (at most 15% at tt) | 6.45 % | 8.47 % | 4.98 % |

### 7.4 Noise estimate

Each noise term below is an estimate. .noise gives the LNA's output noise density at the carrier and its integral over 1 to 12 GHz, and the squarer's and integrator's baseband noise in the window state, with the floating nodes held at their sampled levels. The LNA noise enters through the squarer as a signal-by-noise and a noise-by-noise term. The squarer's noise at the integrator's pins is integrated over the window less the value that the clamp stored 5 ns before it opens, through the clamp's own low-pass taken from an AC run in the dump state. kT/C of the sink gates (the auto-zero holds), of the pair gates (the clamp) and of the outputs (the reset) is added, because .noise cannot see a sampled node. The table below gives each term as rms at the integrator output.

| Term, at 20 mV input, estimated | tt | slow | fast |
|---|---|---|---|
| LNA noise by signal (mV rms) | 1.33 | 0.89 | 1.61 |
| LNA noise by itself (mV rms) | 0.012 | 0.008 | 0.015 |
| Squarer and integrator baseband, from .noise (mV rms) | 5.32 | 4.12 | 6.76 |
| Sampled nodes, kT/C (mV rms) | 1.60 | 1.17 | 2.09 |
| Total (mV rms) | 5.71 | 4.38 | 7.25 |

The squarer's baseband noise dominates. It is larger than the noise budget of 1.5 mV typical and 3 mV at any corner, because the clamp's sample adds a second copy of the squarer's noise below about 130 MHz. The decode and noinput rows are met with transistors that are silent in transient, so this estimate bears on the error rate alone.

### 7.5 Bit error rate

The error rate for equally likely symbols uses Gaussian statistics of the held output, with the signal-by-noise term in the 1s only. Mismatch enters through the offset of one die. Twelve fixed-seed draws of the kit's mismatch models give the spread of the held output of a 0 and of a second preamp's output with its inputs together, referred back through the preamp's gain, and the sensitivity is quoted for the die at 3 sigma of that offset, with the sign that gives the higher error rate at each input. The comparator's own offset, budgeted at 2 mV at 3 sigma referred back, is not drawn. The curve below comes from the same run of `make ber`.

![Bit error rate against input level](ber.png)

The table below gives the sensitivity at a bit error rate of 1e-3 and the rate of the 3-sigma die at a few input levels.

| Corner | Noise at 20 mV (mV rms) | Offset sigma (mV) | Sensitivity, centred die (mV) | Sensitivity, 3-sigma die (mV) | BER at 6 mV | BER at 8 mV | BER at 10 mV | BER at 12 mV | BER at 15 mV | BER at 20 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.71 | 2.04 | 8.73 | 9.14 | 5.0e-01 | 2.5e-01 | 3.2e-08 | 8.0e-12 | 8.0e-12 | 8.0e-12 |
| slow | 4.38 | 2.41 | 10.75 | 11.44 | 5.0e-01 | 5.0e-01 | 3.5e-01 | 4.2e-06 | < 1e-12 | < 1e-12 |
| fast | 7.25 | 1.95 | 8.30 | 8.70 | 4.9e-01 | 3.5e-02 | 8.4e-06 | 8.4e-06 | 8.4e-06 | 8.4e-06 |

The floors at tt and fast come from 0s read as 1. There V_TH, less 3 sigma of offset and the hysteresis, is 6.6 and 4.2 times the estimated noise of a 0.

## 8 Sequencer

The sequencer (`rtl/dewrx_seq.sv`) is a synchronous machine with an asynchronous reset from pd. Its RTL runs in every receiver bench through d_cosim on Icarus, under `verif/dewrx_seq_cosim.sv`, which hands pd to the RTL 1 ps late so that a run starting in power-down resets the flip-flops as their level-sensitive reset would. The flow's gate-level netlist runs on the kit's cells in the pdown bench, held in reset. The table below gives its own benches and flow, from the CI run of section 5.

| Figure | Bench | Limit | Value |
|---|---|---|---|
| Mismatches against the reference model | seq_bench (Icarus) | 0 | 0 |
| Checks made | seq_bench | 1000 or more | 74746 |
| Outputs unknown after reset | seq_reset (Icarus) | 0 | 0 |
| Routing, DRC and antenna violations | seq_flow (stock OpenROAD flow) | 0 | 0 |
| Worst setup or hold slack, slow Liberty (1.08 V, 125 C), 5% derate | seq_flow | 0 ns or more | 0.312 ns |
| Worst setup or hold slack, fast Liberty (1.32 V, -40 C), 5% derate | seq_flow | 0 ns or more | 0.126 ns |

The self-checking bench compares win, dump, data, valid and ready with a cycle model written from the timing table, twice in every clock period, with seeded random strobes, power-down and comparator input. It asserts pd in every cycle of the symbol and while parked after a missing strobe, releases pd in each of the eight clock periods, sends early, back-to-back and missing strobes, and moves cmp 10 ps either side of the sample edge. It also checks that win and dump are never high together, that valid never precedes ready and that data changes only at a sample or through pd. The reset test starts with every input unknown and fails on any unknown output after pd is asserted, while pd is held and after its release.

The flow runs at 200 MHz with 0.1 ns of setup uncertainty and a 5% derate, and repairs both Liberty corners at once. It places 56 cells (16 flip-flops) in 1192 um2 on a 96.2 x 96.2 um die. Its ports are not buffered, because each meets a kit gate inside the macro and the port buffers leaked about 0.05 uA in power-down. The flow's own LVS target fails as installed and is not used. Two timing cases follow from the RTL and are checked by the bench: a strobe on the edge that ends the hold cancels that symbol's sample, and a window that opens on the edge at which ready rises gives no valid.

## 9 Layout

The squarer and integrator are drawn by `layout/core.py` from the kit's device cells as two leaf layouts, and every receiver bench simulates them from their C-only extraction, with Magic's fingers merged by `layout/reduce.py`. The table below gives their sizes, DRC and LVS from the CI run of section 5.

| Cell | Size | Area | DRC | LVS |
|---|---|---|---|---|
| dewrx_squarer | 99.4 x 75.1 um | 7466 um2 | 0 errors | match |
| dewrx_integrator | 210.3 x 106.0 um | 22284 um2 | 0 errors | match |
| Core | | 29750 um2, against 30000 um2 | | |

The integrator's Gm pair is drawn ABBA with a tied-off dummy at each end. Each integrating capacitor is two 4 x 8 um units, placed ABBA about the degeneration resistor, so the two sides share one centroid. The held nets (outputs, sink gates, pair gates and drains) run between vss shields, and their risers keep 1.5 um from every other net. The squarer's quad, pair, sinks and cascodes are mirror-symmetric, and its sense bypass MIMs XCB1 and XCB2 sit at either end of the load row. The auto-zero and coupling capacitors are single plates, because each auto-zero capacitor holds its own sink's sample and a 1% difference between the couplings moves the passed share by 0.05%.

![Squarer layout](layout_squarer.png)

![Integrator layout](layout_integrator.png)

## 10 Not covered

The items below are not covered by this datasheet's figures, or only in part.

- Noise is an estimate. ngspice's devices are silent in transient, so no transistor bench shows a noise-induced error, and the error rate comes from the model alone. The noise estimate uses .noise at one operating point per state and kT/C for the sampled nodes, not a periodic noise analysis.
- The model's offset leaves out the comparator's own offset, budgeted at 2 mV at 3 sigma referred back, and takes its sigma from twelve draws.
- The sensitivity stretch row is missed at slow (12.1 mV against 10 mV).
- No long spectrum or full linearity sweep was recorded. The integrator's linearity enters the model through its five-pulse sweep up to 350 mV of equivalent peak, and the LNA's through its small-signal gain alone.
- The crossings of section 6 ran on an earlier revision and were not repeated after the changes of this one, except the loops bench at two of them (section 5.2).
- The model bench's decision run drives the preamp through 50 ohm and 0.1 pF a side in place of the integrator's held output. Its gain and trip points are static figures that the source hardly sets, and cmp_delay, fed by the integrator, gives trip points within 4% of the model's at tt and within 10% at slow (+/-1.93 against +/-1.86 mV, +/-2.17 against +/-2.00 mV).
- The LNA's coils are lumped models with Q of 10, since the kit has no inductor model, and the LNA is not drawn. Only the squarer and integrator are drawn.
- A programmable window is not offered. The small-signal leak time constant of the held outputs in the window is 24.6, 27.0 and 13.9 ns at tt, slow and fast (CI on revision b08780e), which a longer window would need raised to 400 ns.
- The margins of a die are measured but not met: the headroom bench finds devices of the integrator's stack, the squarer's quad and the preamp's and comparator's decision stages below 50 mV of saturation margin at slow and fast, and the estimated noise of a held 0, its shift under ripple and the false-alarm figure exceed their budgets. The figures stand in `signoff/pending`.
