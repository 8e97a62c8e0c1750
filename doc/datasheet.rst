Bukrin datasheet
================

10-bit, 4.0 MS/s asynchronous SAR ADC in SKY130 (sky130A), the shared converter behind the
channel multiplexer of a neural recording chip, with a second range at 2.0 MS/s for its
64-channel mode.

Every figure on this sheet names the run that made it and says whether it comes from the
real-number model, from the schematic, or from an extracted layout. ``CI of 0011d9d``
means the whole ``.ci/run`` of that commit on a clean clone with an empty HOME. In that run the
comparator, the ready detector, the sampling switches and every kit cell are simulated from
their extracted layouts (capacitance only), the logic is the OpenROAD flow's final netlist with
each net's extracted capacitance, and the DAC is simulated from its schematic, so signoff labels
a converter figure ``schematic``. Noise figures of the comparator
are estimates from ``.noise``, since ngspice has no periodic noise analysis.

Features
--------

- 10 bits, 4.0 MS/s from one 4.0 MHz START clock; the converter times its own ten decisions.
- A 2.0 MS/s range from a 2.0 MHz START clock, with a track phase of 60 ns to 250 ns.
- ±1.0 V differential input around 0.9 V, sampled by bootstrapped NMOS switches on the top
  plates of a binary MIM DAC with split halves, so the comparator's common mode stays put.
- StrongARM comparator and a ready detector whose delay gives the DAC its settling time.
- DAC-hold test mode: one comparison of the held input against the transition of any code.
- 1.62 V to 1.98 V, 0 to 85 C; power 104.8 uW at 4.0 MS/s and 52.4 uW at 2.0 MS/s at
  tt (CI of 0011d9d, schematic), 26.2 pJ a conversion at either rate.
- A real-number SystemVerilog model (``model/bukrin_adc.sv``) that instantiates the logic as
  built and takes its parameters from block simulations at the corner.

Design
------

::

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

While START is high the switches track the input onto the top plates, and every DAC half
returns to its reset level. START falling opens the switches; each switch raises its HOLD
output once its gate is off, and RUN rises when both have. CLKC rises a delay TD after RUN, the
comparator decides, and OUTP or OUTN clocks the decision into its flip-flop, whose output
switches the next DAC half at once. READY (OUTP or OUTN) pulls CLKC low at once; only its
falling edge is delayed, so CLKC rises for the next bit TD after READY falls, once the DAC has
settled. CODE loads on SETTLED one TD after the tenth decision, and DONE rises three
flip-flop delays later, so a register clocked by DONE's rising edge has its setup time on CODE
(at least 0.3 ns at tt and ff_hot and 0.6 ns at ss_cold and ss_hot).

Each side's DAC holds 512 units of cap_mim_m3_1 (2 x 2 um). Bits 8 to 1 are split into an A
half, reset to VREFP, and a B half, reset to VREFN. A decision that VINP is above VINN drops the
P side's A half of the next bit and raises the N side's B half, so the differential moves by the
bit's weight and the common mode stays put. The top-plate parasitic attenuates every step,
which is the converter's gain error.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VREFP, VREFN
     - reference
     - VREFP 1.000 V above VREFN, VREFN at 0 V, both from outside
   * - VINP, VINN
     - analog input
     - ±1.0 V differential around 0.9 V
   * - START
     - input
     - 4.0 MHz, high for 60 ns to track; the falling edge samples
   * - RST_N
     - input
     - asynchronous reset, active low; after its release the converter waits for a START
       falling edge
   * - TEST_EN
     - input
     - DAC-hold test mode, taken at START falling
   * - TEST_CODE[9:0]
     - input
     - in test mode, the code whose lower transition the comparator is held against, taken at
       START falling
   * - CODE[9:0]
     - output
     - offset binary, 512 at 0 V, held until the next conversion ends
   * - DONE
     - output
     - rises when CODE (or TEST_OUT) is loaded, falls when START rises
   * - TEST_OUT
     - output
     - in test mode, 1 when the held input lies above the transition of TEST_CODE

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Range
     - Corners of the sign-off runs
   * - Supply VDD
     - 1.62 V to 1.98 V
     - tt 1.8 V, ss_cold and ss_hot 1.62 V, ff_hot 1.98 V
   * - Temperature
     - 0 to 85 C
     - tt 27 C, ss_cold 0 C, ss_hot and ff_hot 85 C
   * - Process, resistors and capacitors
     - tt, ss, ff
     - ss corners with resistors and capacitors high, ff_hot with both low
   * - Reference VREFP - VREFN
     - 1.000 V
     - driven through 10 ohm in every bench
   * - Input common mode
     - 0.9 V
     - each input through 500 ohm with 1 ns edges
   * - START
     - 4.0 MHz, 60 ns high; or 2.0 MHz, 60 ns to 250 ns high
     - the digital inputs through sky130_fd_sc_hd__buf_2 cells
   * - Output load
     - 10 fF
     -

After power-up, START must be low for at least 20 ns before the first track phase, since the
bootstrap capacitors charge only while START is low.

Electrical characteristics
--------------------------

The main characteristics give the least, typical (tt) and largest value of each figure over the
corners where its rows are judged, for each range. The 2.0 MS/s settling error comes from two
rows, after a 250 ns track phase at ff_hot and after a 60 ns one at ss_hot. A dash marks a
figure that the range has no row for, and a blank typical value a row that is not judged at tt.

.. main characteristics: begin

Written by ``scripts/results_table.py`` from the values that signoff judged in the whole ``.ci/run`` of commit 0011d9d on a clean clone with an empty HOME (35 minutes on 8 cores).

+----------------------------------------+--------+---------------------------------------+---------------------------------------+
| Characteristic                         | Unit   | 4.0 MS/s                              | 2.0 MS/s                              |
|                                        |        +--------+--------+--------+------------+--------+--------+--------+------------+
|                                        |        | Min    | Typ    | Max    | Netlist    | Min    | Typ    | Max    | Netlist    |
+========================================+========+========+========+========+============+========+========+========+============+
| Accuracy spread                        | LSB    | 0      | 0      | 1      | schematic  | 0      |        | 0      | schematic  |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Gain error                             | %      | 1.671  | 2.105  | 2.539  | schematic  | 1.671  |        | 2.539  | schematic  |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Settling error, 1.96 V step            | mV     | 0.0041 | 0.0085 | 0.0105 | schematic  | 0.0086 |        | 0.0099 | schematic  |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Last decision after the sample edge    | ns     | 116.6  |        | 117.8  | schematic  | –      | –      | –      | –          |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Power at tt                            | uW     | 104.8  | 104.8  | 104.8  | schematic  | 52.4   | 52.4   | 52.4   | schematic  |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Comparator offset, worst of 30         | mV     | 3.936  | 3.936  | 3.936  | configured | 3.936  | 3.936  | 3.936  | configured |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Comparator noise, estimate from .noise | mV rms | 0.2561 | 0.2561 | 0.3096 | configured | 0.2561 | 0.2561 | 0.3096 | configured |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| SNDR, real-number model                | dB     | 59.82  | 60.14  | 60.14  | schematic  | 59.82  | 60.24  | 60.24  | schematic  |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Switch on-resistance                   | ohm    | 128.5  |        | 155.8  | configured | 156    |        | 156    | configured |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Transfer, end-point deviation          | LSB    | 0.5714 | 0.5714 | 0.5714 | schematic  | –      | –      | –      | –          |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Model agreement, codes                 | LSB    | 0      | 0      | 1      | schematic  | –      | –      | –      | –          |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+
| Model agreement, transitions           | LSB    | 0      | 0      | 0.063  | schematic  | –      | –      | –      | –          |
+----------------------------------------+--------+--------+--------+--------+------------+--------+--------+--------+------------+

.. main characteristics: end

The full table below holds every row of the converter's configuration, judged by signoff at
each corner in the run named above it. A blank cell is a corner where the row is not bound;
rows with samples give the worst of 30 fixed-seed mismatch samples. The ``model`` rows come
from the real-number model with its parameters from that corner's block runs, and
``comparator_noise`` is an estimate from ``.noise``.

.. results table: begin

Written by ``scripts/results_table.py`` from the values that signoff judged in the whole ``.ci/run`` of commit 0011d9d on a clean clone with an empty HOME (35 minutes on 8 cores).

``signoff/bukrin.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Netlist
   * - accuracy_spread
     - ``accuracy.spread_lsb``
     - ≤ 1 LSB
     - 0
     - 1
     - 0
     - 0
     - schematic
   * - gain_error
     - ``accuracy.gain_error_pct``
     - ≤ 3 %
     - 2.105
     - 1.671
     - 1.671
     - 2.539
     - schematic
   * - completed
     - ``accuracy.completed``
     - ≥ 32 conversions
     - 32
     - 32
     - 32
     - 32
     - schematic
   * - settling
     - ``settling.error_mv``
     - ≤ 0.98 mV
     - 0.0085
     - 0.0105
     - 0.0086
     - 0.0041
     - schematic
   * - last_bit
     - ``accuracy.last_bit_ns``
     - ≤ 170 ns
     -
     - 116.6
     - 117.8
     -
     - schematic
   * - offset
     - ``offset.offset_mv``
     - ≤ 12 mV
     - 3.936
     -
     -
     -
     - configured
   * - dac_hold
     - ``dac_hold.max_diff_lsb``
     - ≤ 1 LSB
     - 0.25
     -
     -
     -
     - schematic
   * - power
     - ``accuracy.power_uw``
     - ≤ 160 uW
     - 104.8
     -
     -
     -
     - schematic
   * - transfer
     - ``transfer.inl_lsb``
     - ≤ 2 LSB
     - 0.5714
     -
     -
     -
     - schematic
   * - comparator_noise
     - ``noise.vn_mv``
     - ≤ 0.5 mV rms, stretch
     - 0.2561
     - 0.2922
     - 0.2746
     - 0.3096
     - configured
   * - sndr
     - ``model.sndr_db``
     - ≥ 56 dB
     - 60.14
     - 59.82
     - 60.04
     - 59.9
     - schematic
   * - sndr_stretch
     - ``model.sndr_db``
     - ≥ 58.5 dB, stretch
     - 60.14
     - 59.82
     - 60.04
     - 59.9
     - schematic
   * - agreement
     - ``accuracy.model_error_lsb``
     - ≤ 1 LSB
     - 0
     - 1
     - 1
     - 0
     - schematic
   * - logic_bench
     - ``logic.failures``
     - ≤ 0
     - 0
     -
     -
     -
     - configured
   * - logic_reset
     - ``logic.unknown_outputs``
     - ≤ 0
     - 0
     -
     -
     -
     - configured
   * - flow_setup
     - ``flow.setup_slack_ns``
     - ≥ 0 ns
     - 0.2998
     -
     -
     -
     - configured
   * - flow_hold
     - ``flow.hold_slack_ns``
     - ≥ 0 ns
     - 0.319
     -
     -
     -
     - configured
   * - flow_route
     - ``flow.route_violations``
     - ≤ 0
     - 0
     -
     -
     -
     - configured
   * - odd_code
     - ``odd_code.code0``
     - ≥ 1
     -
     - 1
     -
     - 1
     - schematic
   * - mode_change_firings
     - ``mode_change.ready_pulses``
     - ≥ 1 and ≤ 1
     - 1
     -
     -
     -
     - schematic
   * - mode_change_done
     - ``mode_change.done_held``
     - ≥ 1
     - 1
     -
     -
     -
     - schematic
   * - dac_step
     - ``dac_step.settle_ns``
     - ≤ 3 ns
     -
     - 2.354
     -
     - 1.327
     - schematic
   * - dac_dnl
     - ``dac_weights.dnl_lsb``
     - ≤ 0.5 LSB
     - 0.0961
     - 0.1321
     - 0.1005
     - 0.1883
     - schematic
   * - dac_dnl_mismatch
     - ``dac_weights.dnl_lsb``
     - ≤ 0.5 LSB
     - 0.2918
     -
     -
     -
     - schematic
   * - switch_offset
     - ``dac_weights.switch_offset_mv``
     - ≤ 1 mV
     - 0.5175
     -
     -
     -
     - schematic
   * - code_mismatches
     - ``accuracy.code_mismatches``
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - mid_done
     - ``accuracy.mid_done``
     - ≥ 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - mid_code
     - ``accuracy.mid_code``
     - ≥ 511 and ≤ 512
     - 511
     - 511
     - 512
     - 511
     - schematic
   * - mid_code_mismatches
     - ``accuracy.mid_code_mismatches``
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - both_fired
     - ``accuracy.both_fired``
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - done_setup_fast
     - ``accuracy.done_after_result_ns``
     - ≥ 0.3 ns
     - 1.184
     -
     -
     - 0.846
     - schematic
   * - done_setup_slow
     - ``accuracy.done_after_result_ns``
     - ≥ 0.6 ns
     -
     - 2.018
     - 1.962
     -
     - schematic
   * - done_setup_test
     - ``dac_hold.done_after_result_ns``
     - ≥ 0.3 ns
     - 1.221
     -
     -
     -
     - schematic
   * - model_transition
     - ``accuracy.model_transition_lsb``
     - ≤ 0.25 LSB
     - 0
     - 0.063
     - 0.063
     - 0.063
     - schematic
   * - dac_margin
     - ``accuracy.dac_margin_ns``
     - ≥ 0.5 ns
     - 3.219
     - 4.794
     - 4.788
     - 2.156
     - schematic
   * - range_spread
     - ``range.spread_lsb``
     - ≤ 1 LSB
     -
     - 0
     -
     - 0
     - schematic
   * - range_gain_error
     - ``range.gain_error_pct``
     - ≤ 3 %
     -
     - 1.671
     -
     - 2.539
     - schematic
   * - range_completed
     - ``range.completed``
     - ≥ 8 conversions
     -
     - 8
     -
     - 8
     - schematic
   * - range_power
     - ``range.power_uw``
     - ≤ 45 uW
     - 52.4
     -
     -
     -
     - schematic
   * - settling_long_track
     - ``settling_long_track.error_mv``
     - ≤ 0.98 mV
     -
     -
     -
     - 0.0099
     - schematic
   * - settling_range
     - ``settling_range.error_mv``
     - ≤ 0.98 mV
     -
     -
     - 0.0086
     -
     - schematic
   * - logic_gates
     - ``logic_gates.code_errors``
     - ≤ 0
     - 0
     - 0
     -
     - 0
     - configured
   * - strobe_level
     - ``logic_gates.strobe_peak_share``
     - ≥ 0.9
     -
     - 1
     -
     -
     - configured
   * - strobe_edge
     - ``logic_gates.strobe_edge_ns``
     - ≤ 1.5 ns
     -
     - 1.238
     -
     -
     - configured
   * - test_strobe_level
     - ``logic_gates.test_strobe_peak_share``
     - ≥ 0.9
     -
     - 1
     -
     -
     - configured
   * - test_strobe_edge
     - ``logic_gates.test_strobe_edge_ns``
     - ≤ 1.5 ns
     -
     - 0.5067
     -
     -
     - configured
   * - switch_ron
     - ``switch.ron_ohm``
     - ≤ 200 ohm
     -
     - 128.5
     - 155.8
     -
     - configured
   * - switch_ron_range
     - ``switch.ron_long_track_ohm``
     - ≤ 200 ohm
     -
     -
     - 156
     -
     - configured
   * - switch_vgs
     - ``switch.vgs_max_v``
     - ≤ 1.98 V
     - 1.654
     - 1.512
     - 1.515
     - 1.805
     - configured
   * - switch_droop
     - ``switch.droop_lsb``
     - ≤ 0.1 LSB
     -
     -
     -
     - 0.06502
     - configured
   * - decision_time
     - ``comparator_timing.decision_1mv_ns``
     - ≤ 4 ns
     -
     - 3.53
     - 3.754
     -
     - configured
   * - settling_delay
     - ``comparator_timing.td_ns``
     - ≤ 6.6 ns
     -
     - 6.152
     -
     -
     - configured
   * - settling_cover_fast
     - ``comparator_timing.td_ns``
     - ≥ 2 ns
     -
     -
     -
     - 3.137
     - configured
   * - settling_cover_slow
     - ``comparator_timing.td_ns``
     - ≥ 3.5 ns
     -
     - 6.152
     -
     -
     - configured
   * - sndr_range
     - ``model.sndr_range_db``
     - ≥ 56 dB
     - 60.24
     - 59.82
     - 59.96
     - 59.94
     - schematic
   * - flow_pulse_width
     - ``flow.pulse_width_slack_ns``
     - ≥ 0 ns
     - 0.1495
     -
     -
     -
     - configured
   * - flow_settled_fall_fast
     - ``comparator_timing.settled_fall_ns``
     - ≤ 0.6 ns
     - 0.5695
     -
     -
     - 0.4166
     - configured
   * - flow_settled_fall_slow
     - ``comparator_timing.settled_fall_ns``
     - ≤ 0.9 ns
     -
     - 0.8567
     - 0.8748
     -
     - configured
   * - flow_ready_high_fast
     - ``accuracy.ready_high_min_ns``
     - ≥ 0.6 ns
     - 0.923
     -
     -
     - 0.654
     - schematic
   * - flow_ready_high_slow
     - ``accuracy.ready_high_min_ns``
     - ≥ 1.25 ns
     -
     - 1.434
     - 1.363
     -
     - schematic
   * - flow_bit_fast
     - ``accuracy.ready_period_min_ns``
     - ≥ 5 ns
     - 6.879
     -
     -
     - 5.294
     - schematic
   * - flow_bit_slow
     - ``accuracy.ready_period_min_ns``
     - ≥ 9.5 ns
     -
     - 10.09
     - 10.22
     -
     - schematic
   * - flow_hold_delay_fast
     - ``accuracy.hold_delay_ns``
     - ≥ 0.8 ns
     - 1.349
     -
     -
     - 0.925
     - schematic
   * - flow_hold_delay_slow
     - ``accuracy.hold_delay_ns``
     - ≥ 1.8 ns
     -
     - 2.199
     - 1.934
     -
     - schematic
   * - flow_td_slow
     - ``comparator_timing.td_ns``
     - ≥ 5 ns
     -
     - 6.152
     - 6.172
     -
     - configured
   * - flow_dac_step_fast
     - ``dac_step.settle_ns``
     - ≤ 1.5 ns
     -
     -
     -
     - 1.327
     - schematic

``signoff/comparator.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Netlist
   * - decision_time
     - ``comparator_cell.decision_1mv_ns``
     - ≤ 4 ns
     - 2.662
     - 3.406
     - 3.629
     - 2.513
     - layout

``signoff/ready_detector.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Netlist
   * - settling_delay
     - ``ready_cell.td_ns``
     - ≥ 2 and ≤ 6.6 ns
     - 4.162
     - 6.098
     -
     - 3.148
     - layout

``signoff/sample_switch.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Netlist
   * - cell_ron
     - ``switch_cell.ron_ohm``
     - ≤ 200 ohm
     - 93.52
     - 128.5
     - 155.9
     - 93.94
     - layout

.. results table: end

Unmet rows and open items are listed under Limitations below.

Power
-----

Nothing draws current between conversions, so the energy a conversion sets the power at every
rate. ``make power-breakdown`` converts five levels at tt at each rate with every block on its
own supply and takes power over whole periods (commit be07284, extracted core and kit cells,
logic as routed, DAC schematic):

.. list-table::
   :header-rows: 1

   * - Block
     - 4.0 MS/s, 60 ns track
     - 2.0 MS/s, 250 ns track
     - Energy a conversion
   * - Logic
     - 46.83 uW
     - 23.42 uW
     - 11.71 pJ
   * - Comparator
     - 19.66 uW
     - 9.84 uW
     - 4.91 pJ
   * - Ready detector
     - 15.10 uW
     - 7.55 uW
     - 3.77 pJ
   * - Reference (VREFP)
     - 14.89 uW
     - 7.45 uW
     - 3.72 pJ
   * - DAC drivers (VDD)
     - 5.48 uW
     - 2.74 uW
     - 1.37 pJ
   * - Sampling switches
     - 2.81 uW
     - 1.41 uW
     - 0.70 pJ
   * - Total
     - 104.77 uW
     - 52.40 uW
     - 26.19 pJ

The 2.0 MS/s range misses its 45 uW row (``range_power``), which leaves 22.5 pJ a conversion, and the energy step that will meet it is not built yet.

Linearity
---------

The DNL and INL over every code come from the measured DAC weights (``dac_weights`` bench at tt,
30 fixed-seed mismatch samples) at the transitions that the noiseless model turns at
(``make linearity`` on commit be07284):

.. list-table::
   :header-rows: 1

   * - Weights
     - DNL
     - INL
   * - Nominal (no mismatch)
     - 0.096 LSB
     - 0.141 LSB
   * - Worst of 30 samples
     - 0.292 LSB (sample 18)
     - 0.300 LSB (sample 8)

.. figure:: linearity_tt.png

   DNL and INL against code at tt, for the nominal weights and the sample of the largest INL.
   ``make linearity`` on commit be07284, DAC schematic with the extracted switches and
   comparator as its load.

The ``transfer`` row is not the converter's INL. It reads the end-point deviation of 15 DC
codes, and each code carries its own quantization of up to half an LSB, end points included.
Through the tt weights the 15 levels alone read 0.571 LSB, exactly the figure of the
``transfer`` bench in the CI of 0011d9d, so that row shows the quantization of its 15 codes and
not the DAC's INL.

Timing
------

::

   START   ‾‾‾‾‾‾‾‾‾‾‾‾\________________________________________________/‾‾‾‾‾‾
                 track |<- sample edge
   HOLD              __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   CLKC    ____________|<-TD->|‾‾‾\_|<-TD->|‾‾‾\_ ... _|<-TD->|‾‾‾\________________
   READY   ______________________/‾\_________/‾\_ ... ___________/‾\________________
   SETTLED __________________________________________________________|<-TD->/‾‾‾\_
   CODE    ===== previous code ================================================X== new
   DONE    ‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________________________/‾‾‾‾\__

In the accuracy run at tt (CI of 0011d9d, extracted core and kit cells, logic as routed) each bit's CLKC period is 7.02 ns for the first and 8.56 ns for the ninth, and the near-mid-scale conversion makes its last decision 79.5 ns after the sample edge. The last decision of any conversion comes 116.6 ns after the sample edge at ss_cold and 117.8 ns at ss_hot (row ``last_bit``, at most 170 ns). READY stays high at least 0.654 ns and its rising edges come at least 5.29 ns apart at ff_hot. DONE rises at least 1.18 ns after the last CODE bit at tt, 0.85 ns at ff_hot, 2.02 ns at ss_cold and 1.96 ns at ss_hot, and 1.22 ns after TEST_OUT in DAC-hold mode at tt. At 2.0 MS/s the conversion is the same, and the converter waits for START after DONE: the last decision comes 116.3 ns after the sample edge at ss_cold and 63.1 ns at ff_hot (``range`` bench).

.. figure:: conversion_tt.png

   One conversion: the top-plate difference halving bit by bit, CLKC, READY and DONE.
   Accuracy run at tt in the CI of 0011d9d, extracted comparator, ready detector, switches and kit cells, logic as routed, drawn by ``scripts/plot_conversion.py``.

DAC-hold test procedure
-----------------------

The test mode measures the DAC through the comparator on a production tester, one comparison
for each START pulse.

1. Hold TEST_EN high and TEST_CODE at k while START falls. Both are taken at that edge, so they
   may change at any other time.
2. The input is sampled as usual. Once both switches are off, the DAC is loaded as it would
   stand at the comparison that decides code k against k - 1: the bits above the lowest set bit
   of k are taken from k. For k = 512 no half is switched, and k = 0 compares like 512.
3. The comparator fires once, a settling delay TD later, and its decision goes to TEST_OUT as
   DONE rises. TEST_OUT is 1 when the held input lies above the transition of k.
4. Step the input (a DC source through the usual 500 ohm) and bisect on TEST_OUT to find the
   transition of k. The DAC's own transitions need no full conversion, and the comparator's
   offset enters every transition alike.

The ``dac_hold`` bench runs this procedure on the transistors for transitions 128, 256, 512 and
768 against normal conversions, bisecting to 0.25 LSB; the row ``dac_hold`` compares the two.

Real-number model
-----------------

``model/bukrin_adc.sv`` has the converter's ports, with real analog inputs, and instantiates
``rtl/sar_logic.sv``, so a chip simulation sees the logic that is built. It runs in Icarus
Verilog (``iverilog -g2012``) and models:

- tracking through 500 ohm plus the switch's on-resistance against input, into the held
  top-plate capacitance, with an exact first-order update every nanosecond;
- the sample at START falling, kT/C noise drawn a side, the switches' offset, and HOLD a
  measured delay later;
- the DAC as the held difference minus the measured differential step of each switched half,
  so the attenuation by the top-plate parasitic and the capacitor mismatch are in it;
- the comparator's offset, its noise (the ``.noise`` estimate, drawn at every decision) and its
  decision time, a line in ln(1 mV / overdrive) through the 1 and 10 mV times below 10 mV
  and through the 10 and 100 mV times above;
- the ready detector: CLKC falls a measured delay after READY rises, the comparator output
  stays high for READY's measured high time, and CLKC and SETTLED rise TD after READY falls;
- DAC-hold mode, which comes from the logic itself.

Its figures are plusargs, ``+bukrin_NAME=VALUE``; without them the model uses those of the
model bench's block runs at tt, written into it by ``scripts/model_defaults.py``.
``+bukrin_seed=N`` seeds its noise, ``+bukrin_temp_c`` sets the temperature of kT/C, and
``+bukrin_noise=0`` leaves out kT/C and comparator noise. The driver takes the START period and
track time as ``+drive_period_ns`` and ``+drive_track_ns``, for the 2.0 MS/s range. A chip simulation at another corner takes the figures that
``measure/characterise.py`` prints for it (``benches/blocks/run.py`` under ``signoff sim``).

.. list-table:: Figures from the block runs of the accuracy bench (nominal, no mismatch; CI of 0011d9d)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Netlist
   * - Switch on-resistance, 0.4 V to 1.4 V (ohm)
     - 75.1 to 93.4
     - 90.5 to 128.5
     - 112.5 to 155.8
     - 81.0 to 93.7
     - extracted switch
   * - Hold delay, START falling to HOLD, least over six levels (ns)
     - 1.35
     - 2.20
     - 1.93
     - 0.92
     - extracted switch
   * - Held top-plate capacitance (pF)
     - 4.83
     - 5.85
     - 5.85
     - 3.95
     - DAC schematic, extracted loads
   * - Bit-8 step, P side (LSB)
     - 250.74
     - 251.60
     - 251.63
     - 249.65
     - DAC schematic, extracted loads
   * - Comparator noise (mV rms, estimate from .noise)
     - 0.256
     - 0.292
     - 0.275
     - 0.310
     - extracted comparator
   * - Decision at 1 / 10 / 100 mV (ns)
     - 2.73 / 2.51 / 1.88
     - 3.53 / 3.30 / 2.44
     - 3.76 / 3.46 / 2.63
     - 2.55 / 2.23 / 1.68
     - extracted comparator and ready detector
   * - READY high time (ns)
     - 0.89
     - 1.39
     - 1.30
     - 0.62
     - extracted
   * - TD, READY falling to CLKC rising (ns)
     - 4.17
     - 6.15
     - 6.17
     - 3.14
     - extracted ready detector


Plots
-----

.. figure:: transfer_tt.png

   Transfer at tt: 15 DC levels from -0.875 V + 0.5 LSB in steps of 0.125 V, and each code's
   distance from the end-point line, which is the quantization of the 15 codes. Transfer bench at tt in the CI of 0011d9d, extracted core and kit cells, logic as routed, drawn by ``scripts/plot_transfer.py``.

.. figure:: model_spectrum_tt.png

   Spectrum of the real-number model at tt, 4096 points, -1 dBFS at 1.901 MHz.
   Model bench at tt in the CI of 0011d9d: SNDR 60.14 dB, block figures from that corner's runs with mismatch seed 1. The largest spur, 81.8 dB below the fundamental at 1.507 MHz, is the fifth harmonic folded back. Drawn by ``scripts/plot_spectrum.py``.

.. figure:: layout_comparator.png

   Comparator, drawn in Magic (``layout/comparator.tcl``).

.. figure:: layout_ready_detector.png

   Ready detector (``layout/ready_detector.tcl``).

.. figure:: layout_sample_switch.png

   Sampling switch (``layout/sample_switch.tcl``).

Limitations
-----------

- Only the comparator, the ready detector and the sampling switches are drawn. The DAC is
  simulated from its schematic with estimated wiring. The logic is simulated from the OpenROAD
  flow's final netlist, its kit cells extracted from the kit's own layouts and each net with its
  extracted capacitance, but its routed layout is not yet assembled with the drawn cells.
- At ff, 1.98 V, 85 C (ff_hot, and with capacitors high at a crossing outside the sign-off
  corners) the largest voltage on a boosted device of the sampling switch is 1.984 V against
  1.98 V, when the input falls 1 V in 1 ns during the hold phase and the gate dips 3.9 mV below
  ground (``switch_stress_crossing``). The gate-source and gate-drain voltages stay at 1.805 V.
- The 2.0 MS/s range draws 52.4 uW at tt against its 45 uW row (``range_power``), since
  a conversion takes 26.2 pJ at either rate.
- Comparator noise is an estimate from ``.noise``; ngspice has no periodic noise analysis.
  The model draws it at every decision.
- The whole CI run takes 35 minutes on 8 cores against the 30 minutes aimed at
  (``ci_time``, CI of 0011d9d).
