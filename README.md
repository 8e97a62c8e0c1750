# Bukrin

Bukrin is a 10-bit, 4.0 MS/s asynchronous SAR ADC in SKY130 (sky130A). It is the shared
converter behind the channel multiplexer of a head-mounted neural recording chip, where it
converts 128 channels at 30 kS/s each. Bootstrapped switches sample a differential input of
±1.0 V around 0.9 V onto the top plates of a binary-weighted MIM DAC, a StrongARM latch
decides, and a ready detector starts each next bit, so the converter times its own ten
decisions and needs no bit clock. A DAC-hold test mode lets a production tester measure the
DAC through the comparator, one comparison for each start pulse.

```
                VREFP VREFN                         DP[8:0] DN[8:0]
                   |   |                           +----------------+
 VINP --[sample_switch]--+-- TOPP --[cdac P]<------+                |
             HOLD_P      |                                          |
                    [comparator]-- OUTP, OUTN --[ready_detector]-- READY, SETTLED
                         |   ^ CLKC                  ^ RUN, FIRE        |
 VINN --[sample_switch]--+-- TOPN --[cdac N]<------+ |                  |
             HOLD_N                                | |                  v
 START -------+------------------------------------[sar_logic]<-- RST_N TEST_EN TEST_CODE[9:0]
                                                        --> CODE[9:0] DONE TEST_OUT
```

START high (60 ns) is the track phase and its falling edge samples. Once both switches report
HOLD, RUN rises and CLKC follows a delay TD later. Each decision raises OUTP or OUTN, which
stores the bit in the logic and switches the next DAC half at once. READY pulls CLKC low at
once, and CLKC rises again TD after READY falls, when the DAC has settled. CODE loads one TD
after the tenth decision and DONE three flip-flop delays later, so a chip may latch CODE on DONE's
rising edge. Both hold until the next conversion ends.

![One conversion at tt](doc/conversion_tt.png)

The figure is the third conversion of the accuracy bench at tt (+0.9 V, code 982) in the whole
`.ci/run` of commit 308eafe, with the comparator, ready detector, switches and kit cells
extracted and the logic as routed, drawn by `scripts/plot_conversion.py` from that run's waveform
table. DONE rises about 87 ns after the sample edge.

## Results

The comparator, the ready detector and the sampling switches are drawn in Magic (layout/) and
every converter bench simulates their extracted netlists, capacitance only, as it does every
kit cell of the logic, the fixtures and the block benches from the kit's own layout. The DAC is
simulated from its schematic, the logic from the OpenROAD flow's final netlist with each net's
extracted capacitance, and the top level carries estimated wire loads for the routes between
blocks. In the tables, `layout` marks a figure whose
run had every cell extracted, as in the drawn cells' own configurations. The converter's rows
read `schematic` because the DAC is simulated from its schematic, while the comparator, the
ready detector, the switches and the kit cells in the same runs, offset and last_bit among
them, are extracted. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C); a blank cell is a corner where the row is not bound.
Rows with samples give the worst of their 30 fixed-seed mismatch samples. The noise row is an
estimate from .noise, as ngspice has no periodic noise analysis.

<!-- results table: begin -->
Written by `scripts/results_table.py` from the values that signoff judged in the whole `.ci/run` of commit 308eafe on a clean clone with an empty HOME (45 minutes on 8 cores).

`signoff/bukrin.toml`

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| accuracy_spread | `accuracy.spread_lsb` | ≤ 1 LSB | 0 | 1 | 0 | 0 | schematic |
| gain_error | `accuracy.gain_error_pct` | ≤ 3 % | 2.105 | 1.834 | 1.671 | 2.539 | schematic |
| completed | `accuracy.completed` | ≥ 32 conversions | 32 | 32 | 32 | 32 | schematic |
| settling | `settling.error_mv` | ≤ 0.98 mV | 0.0035 | 0.0068 | 0.0068 | 0.007 | schematic |
| last_bit | `accuracy.last_bit_ns` | ≤ 170 ns |  | 125 | 117 |  | schematic |
| offset | `offset.offset_mv` | ≤ 12 mV | 3.875 |  |  |  | configured |
| dac_hold | `dac_hold.max_diff_lsb` | ≤ 1 LSB | 0 |  |  |  | schematic |
| power | `accuracy.power_uw` | ≤ 160 uW | 104.9 |  |  |  | schematic |
| transfer | `transfer.inl_lsb` | ≤ 2 LSB | 1.071 |  |  |  | schematic |
| comparator_noise | `noise.vn_mv` | ≤ 0.5 mV rms, stretch | 0.2561 | 0.2922 | 0.2746 | 0.3096 | configured |
| sndr | `model.sndr_db` | ≥ 56 dB | 60.09 | 59.65 | 59.97 | 59.72 | schematic |
| sndr_stretch | `model.sndr_db` | ≥ 58.5 dB, stretch | 60.09 | 59.65 | 59.97 | 59.72 | schematic |
| agreement | `accuracy.model_error_lsb` | ≤ 1 LSB | 1 | 1 | 1 | 1 | schematic |
| logic_bench | `logic.failures` | ≤ 0 | 0 |  |  |  | configured |
| logic_reset | `logic.unknown_outputs` | ≤ 0 | 0 |  |  |  | configured |
| flow_setup | `flow.setup_slack_ns` | ≥ 0 ns | 0.2998 |  |  |  | configured |
| flow_hold | `flow.hold_slack_ns` | ≥ 0 ns | 0.319 |  |  |  | configured |
| flow_route | `flow.route_violations` | ≤ 0 | 0 |  |  |  | configured |
| odd_code | `odd_code.code0` | ≥ 1 |  | 1 |  | 1 | schematic |
| mode_change_firings | `mode_change.ready_pulses` | ≥ 1 and ≤ 1 | 1 |  |  |  | schematic |
| mode_change_done | `mode_change.done_held` | ≥ 1 | 1 |  |  |  | schematic |
| dac_step | `dac_step.settle_ns` | ≤ 3 ns |  | 2.354 |  | 1.327 | schematic |
| dac_dnl | `dac_weights.dnl_lsb` | ≤ 0.5 LSB | 0.0955 | 0.1315 | 0.1012 | 0.1883 | schematic |
| dac_dnl_mismatch | `dac_weights.dnl_lsb` | ≤ 0.5 LSB | 0.219 |  |  |  | schematic |
| switch_offset | `dac_weights.switch_offset_mv` | ≤ 1 mV | 0.3496 |  |  |  | schematic |
| code_mismatches | `accuracy.code_mismatches` | ≤ 0 | 0 | 0 | 0 | 0 | schematic |
| mid_done | `accuracy.mid_done` | ≥ 1 | 1 | 1 | 1 | 1 | schematic |
| mid_code | `accuracy.mid_code` | ≥ 511 and ≤ 512 | 511 | 511 | 511 | 511 | schematic |
| mid_code_mismatches | `accuracy.mid_code_mismatches` | ≤ 0 | 0 | 0 | 0 | 0 | schematic |
| both_fired | `accuracy.both_fired` | ≤ 0 | 0 | 0 | 0 | 0 | schematic |
| done_setup_fast | `accuracy.done_after_result_ns` | ≥ 0.3 ns | 1.178 |  |  | 0.849 | schematic |
| done_setup_slow | `accuracy.done_after_result_ns` | ≥ 0.6 ns |  | 2.019 | 1.961 |  | schematic |
| done_setup_test | `dac_hold.done_after_result_ns` | ≥ 0.3 ns | 1.221 |  |  |  | schematic |
| dac_margin | `accuracy.dac_margin_ns` | ≥ 0.5 ns | 3.216 | 4.783 | 4.785 | 2.206 | schematic |
| logic_gates | `logic_gates.code_errors` | ≤ 0 | 0 | 0 |  | 0 | configured |
| strobe_level | `logic_gates.strobe_peak_share` | ≥ 0.9 |  | 1 |  |  | configured |
| strobe_edge | `logic_gates.strobe_edge_ns` | ≤ 1.5 ns |  | 1.238 |  |  | configured |
| test_strobe_level | `logic_gates.test_strobe_peak_share` | ≥ 0.9 |  | 1 |  |  | configured |
| test_strobe_edge | `logic_gates.test_strobe_edge_ns` | ≤ 1.5 ns |  | 0.5067 |  |  | configured |
| switch_ron | `switch.ron_ohm` | ≤ 200 ohm |  | 146.2 | 174.4 |  | configured |
| switch_vgs | `switch.vgs_max_v` | ≤ 1.98 V | 1.575 | 1.448 | 1.455 | 1.712 | configured |
| switch_droop | `switch.droop_lsb` | ≤ 0.1 LSB |  |  |  | 0.06502 | configured |
| decision_time | `comparator_timing.decision_1mv_ns` | ≤ 4 ns |  | 3.53 | 3.754 |  | configured |
| settling_delay | `comparator_timing.td_ns` | ≤ 6.6 ns |  | 6.152 |  |  | configured |
| settling_cover_fast | `comparator_timing.td_ns` | ≥ 2 ns |  |  |  | 3.137 | configured |
| settling_cover_slow | `comparator_timing.td_ns` | ≥ 3.5 ns |  | 6.152 |  |  | configured |
| flow_pulse_width | `flow.pulse_width_slack_ns` | ≥ 0 ns | 0.1495 |  |  |  | configured |
| flow_settled_fall_fast | `comparator_timing.settled_fall_ns` | ≤ 0.6 ns | 0.5695 |  |  | 0.4166 | configured |
| flow_settled_fall_slow | `comparator_timing.settled_fall_ns` | ≤ 0.9 ns |  | 0.8567 | 0.8748 |  | configured |
| flow_ready_high_fast | `accuracy.ready_high_min_ns` | ≥ 0.6 ns | 0.924 |  |  | 0.656 | schematic |
| flow_ready_high_slow | `accuracy.ready_high_min_ns` | ≥ 1.25 ns |  | 1.435 | 1.354 |  | schematic |
| flow_bit_fast | `accuracy.ready_period_min_ns` | ≥ 5 ns | 6.878 |  |  | 5.294 | schematic |
| flow_bit_slow | `accuracy.ready_period_min_ns` | ≥ 9.5 ns |  | 10.09 | 10.16 |  | schematic |
| flow_hold_delay_fast | `accuracy.hold_delay_ns` | ≥ 0.8 ns | 1.273 |  |  | 0.857 | schematic |
| flow_hold_delay_slow | `accuracy.hold_delay_ns` | ≥ 1.8 ns |  | 2.096 | 1.89 |  | schematic |
| flow_td_slow | `comparator_timing.td_ns` | ≥ 5 ns |  | 6.152 | 6.172 |  | configured |
| flow_dac_step_fast | `dac_step.settle_ns` | ≤ 1.5 ns |  |  |  | 1.327 | schematic |

`signoff/comparator.toml`

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| decision_time | `comparator_cell.decision_1mv_ns` | ≤ 4 ns | 2.662 | 3.406 | 3.629 | 2.513 | layout |

`signoff/ready_detector.toml`

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| settling_delay | `ready_cell.td_ns` | ≥ 2 and ≤ 6.6 ns | 4.162 | 6.098 |  | 3.148 | layout |

`signoff/sample_switch.toml`

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| cell_ron | `switch_cell.ron_ohm` | ≤ 200 ohm | 102.4 | 146.2 | 174.4 | 100.3 | layout |
<!-- results table: end -->

In that run every row of the four configurations is met. The `model` rows come from the
real-number model with its parameters from that corner's block runs (mismatch seed 1); the
agreement row compares it with the transistors on all 33 conversions of the accuracy bench. The
`flow_*` rows of the converter's configuration hold the figures that the OpenROAD constraints
take (READY's shortest high time and period, HOLD's delay, TD and the DAC's settling) at the
corners they stand for. The gain error is the attenuation of the DAC steps by the top-plate
parasitic, mostly the comparator's input pair and the wiring. What stays open is listed in
`signoff/pending`: the CI time and a stress crossing of the switch outside the sign-off corners.

## CPU time

The whole `.ci/run` of commit 308eafe on a clean clone, with an empty HOME, took 45.4 minutes on
8 cores against the 30 minutes we aim at, so `ci_time` stays in `signoff/pending`. The earlier run
of 71ea6b0 took 63 minutes. A conversion of the accuracy sequence cost 73.1 CPU seconds at tt in
that run (`cpu_sequence_s` 2411.8 for 33 conversions), 74.7 s at ss_cold, 70.4 s at ss_hot and
71.9 s at ff_hot, against the 40 s that the 64-channel range and the drawn DAC need. It is not
cheaper than before, because the same run now simulates the routed logic with the kit cells
drawn, which alone costs about 20% more (below).

### Where the time goes

A converter run holds about 1.4 GB. Each sky130 transistor is a kit subcircuit with its own copy
of the binned models, about 1 MB a device (201 nfet_01v8 take 220 MB, one takes 21 MB). Parsing
and subcircuit expansion take about 11 s a run. Of the transient, loading the devices takes 73%,
factoring 13% and solving 3%. A conversion takes about 930 accepted time points in the 120 ns
after its sample edge and about 150 in its track and idle time. In two conversions the truncation
error test rejected 912 time points against 2,155 accepted. With `itl4 = 30` the time points are
exactly the same, so none of the rejections is a failed Newton iteration. These figures are from
our own two-conversion deck at tt on the extracted core with the synthesised logic.

### How the check runs

`signoff run` runs eight jobs at once unless told otherwise, takes them in the order of the rows
with the corners of a bench together, and runs no bench that no row reads (so `levels` never runs
in CI). `make check` runs `signoff/bukrin.toml` with six jobs and the other configurations with
eight. The command benches (accuracy, dac_hold, transfer) run two converter runs each.

A sampler beside the run of 308eafe counted the ngspice processes and their memory every 10 s.
It is not part of the project. Over the 43 minutes from the first ngspice run to the last, 9.5
runs stood at once on average, at most 16 for about a minute while the model's block runs started,
and the machine used at most 19.2 GB of its 23 GB.

| Minutes into the run | ngspice runs at once | Benches |
|---|---|---|
| 0 to 2.2 | 0 | tools, unit tests, the OpenROAD flow (about 100 s on two cores) |
| 2.2 to 13 | 6 to 10 | accuracy at four corners, settling, offset (30 samples) |
| 13 to 30 | 12 | accuracy, dac_hold and transfer, two runs each |
| 30 to 39 | 7 to 12 | the end of accuracy and dac_hold, model, odd_code, dac_weights and the block benches |
| 39 to 43 | 3 | logic_gates at three corners |
| 43 to 45.4 | 0 to 4 | the planted faults (99 s), then the comparator, ready detector and switch configurations |

| Bench | Elapsed in CI | CPU | Measure |
|---|---|---|---|
| accuracy, four corners side by side | 36.6 min | 2325 to 2464 s of sequence, 342 to 450 s of search | `cpu_sequence_s`, `cpu_search_s` |
| dac_hold at tt, 58 runs | 26.9 min | 2246.8 s | `cpu_s` |
| transfer at tt, 16 conversions in two runs | 14.7 min | 1200.6 s | `cpu_s` |
| logic_gates, three corners | 4.1 min | 729 s of analysis | ngspice's analysis time |
| settling, four corners | 3.6 min | | elapsed |
| model, four corners and the planted SNDR fault | 14.8 min | | elapsed |

The accuracy bench is the longest path: its four corners ran from 2.2 to 38.8 minutes. Together
with the benches that ran beside it, the check used about 410 run-minutes of ngspice, so at a full
eight runs it needs about 51 minutes of cores however the jobs are ordered. Only a cheaper
conversion will bring it to 30 minutes.

### Measured changes

Figures are CPU times of our own runs on the extracted core, with five to nine ngspice runs on
the machine. The two sides of a row ran at the same time unless noted.

| Change | Before | After | Runs |
|---|---|---|---|
| `GLIBC_TUNABLES=glibc.malloc.hugetlb=1` (huge pages for the ngspice heap), set by `make` | 131.7 s tt, 165.8 s ss_cold, 145.3 s ff_hot, 130.9 s ss_hot | 121.1 s, 149.6 s, 135.1 s, 130.2 s | the accuracy deck with two conversions, the ss_hot pair one after the other; the waveforms are the same byte for byte at all four corners |
| transfer as two runs side by side, the second primed with the level before it | 1039 s CPU and 17.4 min for 15 conversions in one run | 964 s CPU and 8.1 min for 16 conversions | `signoff sim ... transfer --corner tt` on e7c2f92 and 247ef13; the same 15 codes and INL, conversion times within 0.08 ns |
| the accuracy bench's mid-scale search beside its longer half, the other half after it, the block runs last | the second slot idle through the search, about 6 CPU minutes a corner | both slots busy | 25.3 min for the bench at tt; every code of the sequence and the mid-scale conversion the same at tt |
| `make check` runs the converter configuration with six jobs | 12 converter runs at the start of the 71ea6b0 run, beside the block runs | at most 12 converter runs, 19.2 GB | the CI run of 308eafe |
| the logic's gate-level bench at a 50 ps step only where the strobes rise, 0.5 ns elsewhere | 551.7 s of analysis at a uniform 0.1 ns step | 309.7 s, every figure the same to four digits | `logic_gates` at ss_cold on 9526845 |
| the kit cells drawn from their layouts (a cost, not a saving) | 83.7 s of analysis with the kit's SPICE cells | 100.3 s | `odd_code` at tt on 2df568a, one conversion, the two run side by side |

We kept the time step, the options and the decks as they were, because nothing else that we
measured on the same two-conversion deck at tt saved time: a step limit of 1 ns, 0.5 ns or 5 ns
in place of 2 ns (125.0, 127.5 and 150.9 s against 120.1 s and 151.9 s in their batches),
`method = gear` (189.5 s, with 1,335 rejected points against 912), and only the 22 kit cells
that the converter uses in place of the whole cell file (the same waveform, 131.2 s against
130.8 s). The operating point takes 77 of 14,024 iterations, and the lead before the first
sample about 5% of the time points, which it needs to charge the bootstrap capacitors. No run of
dac_hold repeats another's stimulus, since its start conversion and bracket ends lie at
different levels. The codes of the accuracy sequence were compared at tt only in full runs; at
ss_cold, ss_hot and ff_hot the sequence decks written before and after the changes are the same
byte for byte, and ngspice gave the same waveform for the same deck under different loads.

## Real-number model

`model/bukrin_adc.sv` is a real-number SystemVerilog model for chip simulations in Icarus. It
has the converter's ports, with real VINP, VINN, VREFP, VREFN, VDD and VSS, and instantiates
`rtl/sar_logic.sv`, so the logic that a chip simulation sees is the logic that is built. The
model replaces the switches, the DAC, the comparator and the ready detector:

- tracking through 500 ohm and the switch's on-resistance against input into the held
  top-plate capacitance, the sample at START falling with kT/C noise a side, and HOLD a
  measured delay later;
- the DAC as the held difference minus the measured differential step of every switched half,
  so the attenuation by the top-plate parasitic and the capacitor mismatch come with them;
- the comparator's offset, its noise (the .noise estimate, so an estimate too) and its decision
  time against overdrive, a line in ln(1 mV / overdrive) through the times at 1, 10 and 100 mV;
- the ready detector's delays, so READY, each bit's period and DONE follow the transistors'
  timing.

Its block figures come as plusargs `+bukrin_NAME=VALUE` (the names are listed in
`measure/model.py`), with `+bukrin_seed=N` for its noise and `+bukrin_temp_c` for kT/C; without
them it uses the figures of the block runs at tt. `measure/characterise.py` makes those figures
at any corner from short block runs through the corner's models and the extracted cells: switch
resistance at six inputs and the hold delay, the held top-plate capacitance, every DAC step on
the real top-plate load, the switches' and the comparator's offsets, the comparator's .noise
estimate, its decision times and the ready detector's delays. Benches share no results, so
the `model` bench and the accuracy bench each run it themselves.

- The accuracy bench runs the characterisation beside its transistor runs, then the model on
  the same 32 levels and the near-mid-scale level, and prints `model_error_lsb`, the largest
  difference between the model's and the transistors' codes (row `agreement`).
- The `model` bench runs the characterisation with one fixed-seed mismatch draw (seed 1), then
  a 4096-point coherent sine at -1 dBFS (1947 cycles, 1.901 MHz at 4.0 MS/s), and prints
  `sndr_db` from numpy's FFT (rows `sndr` and `sndr_stretch`).
- The `logic` bench is a self-checking Icarus bench (`tests/logic/model_tb.sv`) around the
  model with ideal block figures: normal conversions, DAC-hold mode, the mode changes of the
  design review and a reset test (rows `logic_bench` and `logic_reset`).

`make model-noise` runs the model bench at ss_hot with the comparator noise set in place of its
.noise estimate (0.275 mV there). Run on commit 2cbd23c, with the extracted core and the DAC
schematic in the block runs, mismatch seed 1:

| Comparator noise | sndr_db | sndr (≥ 56 dB) | sndr_stretch (≥ 58.5 dB) |
|---|---|---|---|
| 0.35 mV | 59.389 | met | met |
| 0.44 mV | 58.730 | met | met |
| 0.5 mV | 58.283 | met | missed |

The stretch row is lost between 0.44 and 0.5 mV of comparator noise, against the .noise
estimate of 0.275 mV at ss_hot.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 to 85 C |
| VREFP, VREFN | reference | VREFP 1.000 V above VREFN, VREFN at 0 V, both from outside |
| VINP, VINN | analog input | ±1.0 V differential around 0.9 V |
| START | input | 4.0 MHz, high for 60 ns to track; the falling edge samples |
| RST_N | input | asynchronous reset, active low |
| TEST_EN | input | DAC-hold test mode, taken at START falling |
| TEST_CODE[9:0] | input | in test mode, the code whose lower transition the comparator is held against, taken at START falling |
| CODE[9:0] | output | offset binary, 512 at 0 V, held until the next conversion ends |
| DONE | output | rises when CODE is loaded, falls when START rises |
| TEST_OUT | output | in test mode, 1 when the held input lies above the transition of TEST_CODE |

TEST_EN and TEST_CODE are registered at the sample edge, so they may change at any other time
without disturbing the conversion under way. After RST_N is released the converter waits for a
START falling edge before it converts. In test mode each START pulse samples the input as usual. When both switches are off the DAC
is loaded as it would stand at the comparison that decides TEST_CODE against the code below
it, the comparator fires once a settling delay later, and that decision goes to TEST_OUT.

## Blocks

| Cell | Source | Layout | Function |
|---|---|---|---|
| sample_switch | cells/sample_switch.sch | layout/sample_switch.tcl | bootstrapped NMOS switch, one a side, with a HOLD output once it is off |
| cdac | cells/cdac.sch | | one side of the split DAC, 512 units of cap_mim_m3_1 with VREFP/VREFN drivers |
| comparator | cells/comparator.sch | layout/comparator.tcl | StrongARM latch, NMOS input pair in a common-centroid array, outputs low in reset |
| ready_detector | cells/ready_detector.sch | layout/ready_detector.tcl | READY, and CLKC with its delayed rising edge |
| sar_logic | rtl/sar_logic.sv | | decisions, mode register, result register and DAC-hold mode, 157 kit cells as routed by the flow |
| bukrin_adc | spice/bukrin_adc.spice | | top level with estimated wire loads between blocks |
| bukrin_adc (model) | model/bukrin_adc.sv | | real-number model around the built logic, for chip simulations |

Each drawn cell has a configuration of kind analog of its own (signoff/CELL.toml) with DRC in the
kit's KLayout deck and Magic's full rules, LVS, and one row on the cell alone.

![Drawn cells](doc/layout_comparator.png) ![](doc/layout_ready_detector.png) ![](doc/layout_sample_switch.png)

## Building and checking

The project needs ngspice, xschem, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus
Verilog, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, Tcl, Python 3 with pytest and
numpy, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command of this machine.
`signoff` runs the benches at the corners of the locked limits and judges every figure; its
last line is the verdict, and only `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, draws the layouts with Magic, runs the OpenROAD flow on the logic (about two minutes) and netlists its final netlist to kit-cell SPICE in `build/` |
| `make sim` | converts eight levels from -1.1 V to +1.1 V at tt, two at a time, and prints each code beside its ideal code |
| `make model-noise` | the model bench at ss_hot with the comparator noise at 0.35, 0.44 and 0.5 mV |
| `make completed-stall` | the accuracy bench at tt on a copy with CLKC held low through one counted conversion; it must count 31 (about 50 minutes) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make check` | the project's test command: unit tests, the Icarus logic bench, then `signoff run` on every configuration in `signoff/` |
| `make tables RUN='...'` | after `make check`, writes the results tables here and in the datasheet, and the datasheet's main characteristics, from each configuration's `build/signoff/NAME/spec/values.csv`; RUN names the run |

`.ci/run` installs what the check needs and runs `make check`.

## Power-up

The bootstrap capacitors charge only while START is low. After power-up, START must be low for
at least 20 ns before the first track phase, or the first conversion samples with the switches
barely on.

## Documents

| Document | Content |
|---|---|
| doc/datasheet.rst | the converter's datasheet: ports, operating conditions, characteristics over the corners, timing, the DAC-hold test procedure and plots |
| doc/design_review.rst | the faults found in the plan, their fixes and the runs that cover them |
| doc/failures.rst | design failures met while building, with cause and fix |
| doc/crossings.rst | the blocks' shortest benches at the crossings of the ranges |
| signoff/pending | every row and part not met or not built yet, with its reason |
