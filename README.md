# Bukrin

Bukrin is a 10-bit, 4.0 MS/s asynchronous SAR ADC in SKY130 (sky130A). It is the shared
converter behind the channel multiplexer of a head-mounted neural recording chip, where it
converts 128 channels at 30 kS/s each. Bootstrapped switches sample a differential input of
±1.0 V around 0.9 V onto the top plates of a binary-weighted MIM DAC, a StrongARM latch
decides, and a ready detector starts each next bit, so the converter times its own ten
decisions and needs no bit clock. A DAC-hold test mode lets a production tester measure the
DAC through the comparator, one comparison for each start pulse. A second range serves a
64-channel mode at 2.0 MS/s, with a track phase of 60 ns to 250 ns.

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
`.ci/run` of commit 0011d9d, with the comparator, ready detector, switches and kit cells
extracted and the logic as routed, drawn by `scripts/plot_conversion.py` from that run's waveform
table. DONE rises about 87 ns after the sample edge.

## Results

The comparator, the ready detector and the sampling switches are drawn in Magic (layout/) and
every converter bench simulates their extracted netlists, capacitance only, as it does every
kit cell of the logic, the fixtures and the block benches from the kit's own layout. Each
extracted switch carries the kit's junction of its boosted n-well beside it
(`spice/sample_switch_well.spice`), since Magic extracts that well by area alone. The DAC is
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
Written by `scripts/results_table.py` from the values that signoff judged in the whole `.ci/run` of commit 0011d9d on a clean clone with an empty HOME (35 minutes on 8 cores).

`signoff/bukrin.toml`

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| accuracy_spread | `accuracy.spread_lsb` | ≤ 1 LSB | 0 | 1 | 0 | 0 | schematic |
| gain_error | `accuracy.gain_error_pct` | ≤ 3 % | 2.105 | 1.671 | 1.671 | 2.539 | schematic |
| completed | `accuracy.completed` | ≥ 32 conversions | 32 | 32 | 32 | 32 | schematic |
| settling | `settling.error_mv` | ≤ 0.98 mV | 0.0085 | 0.0105 | 0.0086 | 0.0041 | schematic |
| last_bit | `accuracy.last_bit_ns` | ≤ 170 ns |  | 116.6 | 117.8 |  | schematic |
| offset | `offset.offset_mv` | ≤ 12 mV | 3.936 |  |  |  | configured |
| dac_hold | `dac_hold.max_diff_lsb` | ≤ 1 LSB | 0.25 |  |  |  | schematic |
| power | `accuracy.power_uw` | ≤ 160 uW | 104.8 |  |  |  | schematic |
| transfer | `transfer.inl_lsb` | ≤ 2 LSB | 0.5714 |  |  |  | schematic |
| comparator_noise | `noise.vn_mv` | ≤ 0.5 mV rms, stretch | 0.2561 | 0.2922 | 0.2746 | 0.3096 | configured |
| sndr | `model.sndr_db` | ≥ 56 dB | 60.14 | 59.82 | 60.04 | 59.9 | schematic |
| sndr_stretch | `model.sndr_db` | ≥ 58.5 dB, stretch | 60.14 | 59.82 | 60.04 | 59.9 | schematic |
| agreement | `accuracy.model_error_lsb` | ≤ 1 LSB | 0 | 1 | 1 | 0 | schematic |
| logic_bench | `logic.failures` | ≤ 0 | 0 |  |  |  | configured |
| logic_reset | `logic.unknown_outputs` | ≤ 0 | 0 |  |  |  | configured |
| flow_setup | `flow.setup_slack_ns` | ≥ 0 ns | 0.2998 |  |  |  | configured |
| flow_hold | `flow.hold_slack_ns` | ≥ 0 ns | 0.319 |  |  |  | configured |
| flow_route | `flow.route_violations` | ≤ 0 | 0 |  |  |  | configured |
| odd_code | `odd_code.code0` | ≥ 1 |  | 1 |  | 1 | schematic |
| mode_change_firings | `mode_change.ready_pulses` | ≥ 1 and ≤ 1 | 1 |  |  |  | schematic |
| mode_change_done | `mode_change.done_held` | ≥ 1 | 1 |  |  |  | schematic |
| dac_step | `dac_step.settle_ns` | ≤ 3 ns |  | 2.354 |  | 1.327 | schematic |
| dac_dnl | `dac_weights.dnl_lsb` | ≤ 0.5 LSB | 0.0961 | 0.1321 | 0.1005 | 0.1883 | schematic |
| dac_dnl_mismatch | `dac_weights.dnl_lsb` | ≤ 0.5 LSB | 0.2918 |  |  |  | schematic |
| switch_offset | `dac_weights.switch_offset_mv` | ≤ 1 mV | 0.5175 |  |  |  | schematic |
| code_mismatches | `accuracy.code_mismatches` | ≤ 0 | 0 | 0 | 0 | 0 | schematic |
| mid_done | `accuracy.mid_done` | ≥ 1 | 1 | 1 | 1 | 1 | schematic |
| mid_code | `accuracy.mid_code` | ≥ 511 and ≤ 512 | 511 | 511 | 512 | 511 | schematic |
| mid_code_mismatches | `accuracy.mid_code_mismatches` | ≤ 0 | 0 | 0 | 0 | 0 | schematic |
| both_fired | `accuracy.both_fired` | ≤ 0 | 0 | 0 | 0 | 0 | schematic |
| done_setup_fast | `accuracy.done_after_result_ns` | ≥ 0.3 ns | 1.184 |  |  | 0.846 | schematic |
| done_setup_slow | `accuracy.done_after_result_ns` | ≥ 0.6 ns |  | 2.018 | 1.962 |  | schematic |
| done_setup_test | `dac_hold.done_after_result_ns` | ≥ 0.3 ns | 1.221 |  |  |  | schematic |
| model_transition | `accuracy.model_transition_lsb` | ≤ 0.25 LSB | 0 | 0.063 | 0.063 | 0.063 | schematic |
| dac_margin | `accuracy.dac_margin_ns` | ≥ 0.5 ns | 3.219 | 4.794 | 4.788 | 2.156 | schematic |
| range_spread | `range.spread_lsb` | ≤ 1 LSB |  | 0 |  | 0 | schematic |
| range_gain_error | `range.gain_error_pct` | ≤ 3 % |  | 1.671 |  | 2.539 | schematic |
| range_completed | `range.completed` | ≥ 8 conversions |  | 8 |  | 8 | schematic |
| range_power | `range.power_uw` | ≤ 45 uW | 52.4 |  |  |  | schematic |
| settling_long_track | `settling_long_track.error_mv` | ≤ 0.98 mV |  |  |  | 0.0099 | schematic |
| settling_range | `settling_range.error_mv` | ≤ 0.98 mV |  |  | 0.0086 |  | schematic |
| logic_gates | `logic_gates.code_errors` | ≤ 0 | 0 | 0 |  | 0 | configured |
| strobe_level | `logic_gates.strobe_peak_share` | ≥ 0.9 |  | 1 |  |  | configured |
| strobe_edge | `logic_gates.strobe_edge_ns` | ≤ 1.5 ns |  | 1.238 |  |  | configured |
| test_strobe_level | `logic_gates.test_strobe_peak_share` | ≥ 0.9 |  | 1 |  |  | configured |
| test_strobe_edge | `logic_gates.test_strobe_edge_ns` | ≤ 1.5 ns |  | 0.5067 |  |  | configured |
| switch_ron | `switch.ron_ohm` | ≤ 200 ohm |  | 128.5 | 155.8 |  | configured |
| switch_ron_range | `switch.ron_long_track_ohm` | ≤ 200 ohm |  |  | 156 |  | configured |
| switch_vgs | `switch.vgs_max_v` | ≤ 1.98 V | 1.654 | 1.512 | 1.515 | 1.805 | configured |
| switch_droop | `switch.droop_lsb` | ≤ 0.1 LSB |  |  |  | 0.06502 | configured |
| decision_time | `comparator_timing.decision_1mv_ns` | ≤ 4 ns |  | 3.53 | 3.754 |  | configured |
| settling_delay | `comparator_timing.td_ns` | ≤ 6.6 ns |  | 6.152 |  |  | configured |
| settling_cover_fast | `comparator_timing.td_ns` | ≥ 2 ns |  |  |  | 3.137 | configured |
| settling_cover_slow | `comparator_timing.td_ns` | ≥ 3.5 ns |  | 6.152 |  |  | configured |
| sndr_range | `model.sndr_range_db` | ≥ 56 dB | 60.24 | 59.82 | 59.96 | 59.94 | schematic |
| flow_pulse_width | `flow.pulse_width_slack_ns` | ≥ 0 ns | 0.1495 |  |  |  | configured |
| flow_settled_fall_fast | `comparator_timing.settled_fall_ns` | ≤ 0.6 ns | 0.5695 |  |  | 0.4166 | configured |
| flow_settled_fall_slow | `comparator_timing.settled_fall_ns` | ≤ 0.9 ns |  | 0.8567 | 0.8748 |  | configured |
| flow_ready_high_fast | `accuracy.ready_high_min_ns` | ≥ 0.6 ns | 0.923 |  |  | 0.654 | schematic |
| flow_ready_high_slow | `accuracy.ready_high_min_ns` | ≥ 1.25 ns |  | 1.434 | 1.363 |  | schematic |
| flow_bit_fast | `accuracy.ready_period_min_ns` | ≥ 5 ns | 6.879 |  |  | 5.294 | schematic |
| flow_bit_slow | `accuracy.ready_period_min_ns` | ≥ 9.5 ns |  | 10.09 | 10.22 |  | schematic |
| flow_hold_delay_fast | `accuracy.hold_delay_ns` | ≥ 0.8 ns | 1.349 |  |  | 0.925 | schematic |
| flow_hold_delay_slow | `accuracy.hold_delay_ns` | ≥ 1.8 ns |  | 2.199 | 1.934 |  | schematic |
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
| cell_ron | `switch_cell.ron_ohm` | ≤ 200 ohm | 93.52 | 128.5 | 155.9 | 93.94 | layout |
<!-- results table: end -->

In that run every row of the four configurations is met but `range_power`, which stands in
`signoff/pending`. The `model` rows come from the
real-number model with its parameters from that corner's block runs (mismatch seed 1); the
agreement row compares the noiseless model with the transistors on all 33 conversions of the
accuracy bench, and `model_transition` their mid-scale transitions. The
`flow_*` rows of the converter's configuration hold the figures that the OpenROAD constraints
take (READY's shortest high time and period, HOLD's delay, TD and the DAC's settling) at the
corners they stand for. The gain error is the attenuation of the DAC steps by the top-plate
parasitic, mostly the comparator's input pair and the wiring. What stays open is listed in
`signoff/pending`: the CI time, the 2.0 MS/s range's power at tt, and 4 mV of stress over
1.98 V on the switch's boosted devices at ff.

## 64-channel range

In the 64-channel mode START runs at 2.0 MHz (64 channels at 30 kS/s need 1.92 MS/s), and the
multiplexer may hold each channel for a track phase of up to 250 ns. The asynchronous loop
converts exactly as at 4.0 MS/s and then waits for START. The longer period exposes two
things, which the range's rows check:

- The bootstrap capacitors recharge only while START is low, so through a 250 ns track phase
  the boosted gate floats four times longer. At ff_hot it droops by 12.4 mV over that phase
  (``switch`` bench), and the on-resistance at the end of it at ss_hot is held by the row
  ``switch_ron_range``.
- Power falls with the rate only as far as nothing draws current between conversions.

The converter benches take the START period and the track time as parameters
(``measure/bench.py``). The ``range`` bench converts eight levels alternating between +0.9 V and
-0.9 V at 2.0 MS/s with a 250 ns track phase, in two primed runs side by side, at ss_cold and
ff_hot for the spread and the gain error and at tt for power. Two plain decks settle the 1.96 V
step at 2.0 MS/s, one with the 250 ns track phase at ff_hot and one with the 60 ns track phase
at ss_hot. The model bench also converts a -1 dBFS sine of 1949 cycles in 4096 points
(951.7 kHz) at 2.0 MS/s, with the same block figures (row ``sndr_range``). Their figures are in
the results table above.

### Energy a conversion

``make power-breakdown`` converts five levels at tt at each rate with every block on its own
supply and takes power over whole periods. Run on commit be07284 (extracted core and kit cells,
logic as routed, DAC schematic):

| Block | 4.0 MS/s, 60 ns track | 2.0 MS/s, 250 ns track | Energy a conversion |
|---|---|---|---|
| logic | 46.83 uW | 23.42 uW | 11.71 pJ |
| comparator | 19.66 uW | 9.84 uW | 4.91 pJ |
| ready detector | 15.10 uW | 7.55 uW | 3.77 pJ |
| reference (VREFP) | 14.89 uW | 7.45 uW | 3.72 pJ |
| DAC drivers (VDD) | 5.48 uW | 2.74 uW | 1.37 pJ |
| switches | 2.81 uW | 1.41 uW | 0.70 pJ |
| total | 104.77 uW | 52.40 uW | 26.19 pJ |

The energy a conversion is the same at both rates to within 0.1%, so nothing draws current
between conversions and power scales with the rate. At 2.0 MS/s the converter draws 52.4 uW
against the range's 45 uW row (``range_power``), which leaves 22.5 pJ a conversion, 14% less
than today. That row is not met and stands in ``signoff/pending``. Attempts measured in scratch copies of
0011d9d (records in `signoff/pending`): clock gates on the decision flip-flops in three groups a
side save 1.53 pJ, the ready detector's ramp reader and capacitor 0.34 pJ and the comparator's
latch 0.21 pJ, with their rows met, which comes to about 24.1 pJ together, still short. The saving is the work of the
energy step, which starts from a per-cell account of the logic's clocking (its twenty decision
flip-flops are clocked ten times a conversion) and of the comparator's output branch.

## CPU time

The whole `.ci/run` of commit 0011d9d on a clean clone, with an empty HOME, took 34.5 minutes on
8 cores against the 30 minutes we aim at, so `ci_time` stays in `signoff/pending`; the run of
72b660b before it, with the same figures, took 36.2 minutes on the same machine. The run of
308eafe (45.4 minutes) ran on another machine, and machines here differ up to threefold, so
the two compare only through CPU seconds taken in one run. A conversion of the accuracy
sequence cost 39.3 CPU seconds at tt in the run of 0011d9d (`cpu_sequence_s` 1337.0 for 34
simulated conversions), 40.7 s at ss_cold, 37.5 s at ss_hot and 37.9 s at ff_hot, with about
ten runs on the machine.

The 64-channel range adds the `range` bench at tt, ss_cold and ff_hot (eight conversions and
one priming conversion each, 384.1 to 409.5 CPU s a corner) and two settling decks, about 1,300
CPU s in all, a tenth of the check's ngspice time (about 220 CPU minutes with eight cores busy
from 3.8 to 31.4 minutes). A 500 ns period costs 6.4% more CPU than a 250 ns one, since the
idle part of a period runs at the largest step (`power_breakdown`, side by side).

A sampler beside the run of 0011d9d counted the ngspice processes every 10 s; it is not part of
the project. From 3.8 to 31.4 minutes 9.6 runs stood at once on average and at most 17, more than
the eight cores, and the machine used at most 2.7 GB of memory, so memory does not bind. The
cores were busy all through, so no order of the jobs brings the check to 30 minutes, and only a
cheaper conversion will.

| Minutes into the run | ngspice runs at once | Benches |
|---|---|---|
| 0 to 3.8 | 0 | tools, unit tests, the Icarus logic bench, the OpenROAD flow |
| 3.8 to 15 | 10 | accuracy at four corners, settling, offset (30 samples, two at a time) |
| 15 to 23 | 10 to 17 | accuracy, dac_hold and transfer, then noise and model |
| 23 to 31.4 | 6 to 10 | dac_hold, odd_code, dac_weights, range at three corners, the range's settling, logic_gates, switch and comparator_timing |
| 31.4 to 34.5 | 0 to 2 | the planted faults (156 s), then the comparator, ready detector and switch configurations |

| Bench | Minutes into the run | CPU |
|---|---|---|
| accuracy, four corners side by side | 3.8 to 23.7 | 1275 to 1383 s of sequence, 224 to 277 s of search, a corner |
| dac_hold at tt, 58 runs | 14.8 to 31.0 | 1440.2 s |
| transfer at tt, 16 conversions in two runs | 15.4 to 22.7 | 656.2 s |
| range, three corners side by side | 26.0 to 30.4 | 384.1 to 409.5 s a corner |
| logic_gates, three corners | 27.2 to 31.4 | |
| model, four corners | 22.7 to 25.1 | |

The rest of this section is the profile of the run of 308eafe, on the other machine.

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
Over the 43 minutes from the first ngspice run to the last, 9.5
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
  time against overdrive, a line in ln(1 mV / overdrive) through the 1 and 10 mV times below
  10 mV and through the 10 and 100 mV times above;
- the ready detector's delays, so READY, each bit's period and DONE follow the transistors'
  timing.

Its block figures come as plusargs `+bukrin_NAME=VALUE` (the names are listed in
`measure/model.py`), with `+bukrin_seed=N` for its noise, `+bukrin_temp_c` for kT/C and
`+bukrin_noise=0` to leave out kT/C and comparator noise. Without them it uses the figures that
`scripts/model_defaults.py` wrote from the model bench at tt (mismatch seed 1), which
`tests/test_model_defaults.py` compares with that run's record. The driver
(`model/drive_tb.sv`) takes the START period and track time as `+drive_period_ns` and
`+drive_track_ns`. `measure/characterise.py` makes those figures
at any corner from short block runs through the corner's models and the extracted cells: switch
resistance at six inputs and the hold delay, the held top-plate capacitance, every DAC step on
the real top-plate load, the switches' and the comparator's offsets, the comparator's .noise
estimate, its decision times and the ready detector's delays. The switch, offset and noise
block runs use the decks of their own sign-off benches. Benches share no results, so
the `model` bench and the accuracy bench each run it themselves.

- The accuracy bench runs the characterisation beside its transistor runs, then the model,
  noiseless, on the same 32 levels and the near-mid-scale level, and prints `model_error_lsb`,
  the largest difference between the model's and the transistors' codes (row `agreement`). It
  also finds the model's mid-scale transition by the same bisection of first decisions as the
  transistors' and prints `model_transition_lsb`, the distance between the two (row
  `model_transition`, at most 0.25 LSB).
- The `model` bench runs the characterisation with one fixed-seed mismatch draw (seed 1), then
  a 4096-point coherent sine at -1 dBFS (1947 cycles, 1.901 MHz at 4.0 MS/s), and prints
  `sndr_db` from numpy's FFT (rows `sndr` and `sndr_stretch`). Beside it the model converts
  1949 cycles at 2.0 MS/s (951.7 kHz, 500 ns period, 250 ns track phase) with the same block
  figures and prints `sndr_range_db` (row `sndr_range`). Its seed-1 block runs draw their own
  mismatch, which is not the converter's draw of seed 1 (below).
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

### Offset path

ngspice draws each device's mismatch from one stream in the order in which it expands the
netlist, so a block deck of seed 1 and the converter of seed 1 are two different draws. On an
earlier switch the seed-1 model's mid-scale transition lay 1.56 LSB from the seed-1
converter's for that reason alone. `make model-offset` therefore runs the offset and weights
decks behind idle copies of every device that the converter expands ahead of each block, which
gives the converter's own draw, and compares the mid-scale transition of the seed-1 converter
at tt with that of the seed-1 model. Run on commit be07284:

| Figure | Value |
|---|---|
| seed-1 comparator offset, converter's draw | -1.124 mV |
| seed-1 switch offset (held difference of the switch block run) | +0.223 mV |
| held difference of the seed-1 converter with both inputs at the common mode | +0.129 mV |
| mid-scale transition of the seed-1 converter, transistors | -1257.3 uV |
| mid-scale transition of the seed-1 model, converter's draw | -1379.4 uV |
| model minus transistors | -0.062 LSB |
| mid-scale transition of the seed-1 model, block decks' own draw | -1623.5 uV |

The sign and scale of the offset path hold, since the model lands 0.06 LSB from the
transistors with an offset of about 0.64 LSB. The `sndr` rows' seed-1 figures come from the
block decks' own draw, one mismatch draw of the blocks and not that of the seed-1 converter.

### Linearity over every code

`make linearity` runs the `dac_weights` bench at tt with 30 fixed-seed mismatch samples and
computes the DNL and INL over every code from each sample's measured weights, at the
transitions that the noiseless model turns at. Run on commit be07284:

| Weights | DNL | INL |
|---|---|---|
| nominal (no mismatch) | 0.096 LSB | 0.141 LSB |
| worst of 30 samples | 0.292 LSB (sample 18) | 0.300 LSB (sample 8) |

The transfer row reads a different thing. It takes the end-point deviation of 15 DC codes,
and each code carries its own quantization of up to half an LSB, at both end points as well.
Through the measured weights at tt the 15 levels alone read 0.571 LSB, and 0.43 to 0.93 LSB
for a 914- or 915-code span over 14 steps. The transfer bench read exactly 0.571 LSB in the CI
of 0011d9d (1.071 LSB on the earlier switch in the CI of 308eafe), so its figure is that
quantization, not the DAC's INL. The INL and DNL above are the converter's linearity.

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
| sample_switch | cells/sample_switch.sch | layout/sample_switch.tcl | bootstrapped NMOS switch, one a side, with a HOLD output once it is off; its BST pin takes the boosted well's junction in `spice/sample_switch_well.spice` |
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
| `make power-breakdown` | five conversions at tt at 4.0 and at 2.0 MS/s with every block on its own supply, and each block's power and energy a conversion |
| `make model-offset` | the model bench at tt with the offset path: the seed-1 converter's mid-scale transition against the seed-1 model's |
| `make linearity` | DNL and INL over every code from the DAC weights of 30 mismatch samples at tt, and `doc/linearity_tt.png` |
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
