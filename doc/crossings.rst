Crossings of the ranges
=======================

The sign-off corners pair slow transistors with a low supply and high resistors and capacitors,
and fast transistors with a high supply and low ones. We ran each block's shortest bench once,
outside CI, at the crossings that the specification's ranges also allow. ``make crossings`` runs
them through ``crossings/bukrin.toml``, which adds these corners to the converter's
configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - fast_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high

Every figure below is from that run of ``make crossings``, on the schematic netlists with the
ready detector extracted from its layout in the converter run (``odd_code``). The comparator and
the sampling switches were still schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - fast_hot_low
     - ss_passives_low
     - ff_passives_high
   * - ``switch.ron_ohm``
     - 200
     - 128.1
     - 133.4
     - 142.8
     - 96.8
   * - ``switch.vgs_max_v``
     - 1.98
     - 1.517
     - 1.475
     - 1.481
     - 1.813
   * - ``switch.stress_boosted_v``, largest voltage across any device on the boosted nodes
     - 1.98
     - 1.886
     - 1.739
     - 1.816
     - **2.018**
   * - ``switch.droop_lsb``
     - 0.1
     - 0.0005
     - 0.0005
     - 0.0005
     - 0.0005
   * - ``switch.hold_margin_ns``
     -
     - 0.83
     - 0.35
     - 0.64
     - 0.29
   * - ``dac_step.settle_ns``, bit-8 half to 2 mV
     - 3
     - 2.35
     - 1.56
     - 1.70
     - 1.83
   * - ``dac_weights.dnl_lsb``
     - 0.5
     - 0.086
     - 0.040
     - 0.082
     - 0.212
   * - ``comparator_timing.decision_1mv_ns``
     - 4
     - 2.87
     - 2.30
     - 2.85
     - 2.17
   * - ``comparator_timing.td_ns``
     - 3.5 to 6.6 at ss, 2 at ff
     - 5.11
     - 2.79
     - 3.13
     - 4.37
   * - TD less the bit-8 DAC settling
     - 0.5
     - 2.76
     - 1.23
     - 1.43
     - 2.55
   * - ``noise.vn_mv`` (estimate from .noise)
     - 0.5
     - 0.315
     - 0.335
     - 0.319
     - 0.340
   * - ``logic_gates.code_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``odd_code.code`` (+1.5 LSB)
     - 513
     - 513
     - 513
     - 513
     - 513

What the crossings show:

* The race between TD and the DAC drivers holds everywhere. Its tightest case is fast
  transistors at 1.62 V, where TD is 2.79 ns against 1.56 ns of DAC settling.
* The ``comparator_timing`` run ended with a missed row, because ``signoff sim`` judged the
  ss_cold window row (TD at least 3.5 ns) at the fast crossings too. That row covers the slow
  DAC only, and at ss_cold TD is 5.11 ns.
* The sampling switch puts 2.018 V between its X node and the bootstrap capacitor's bottom
  plate (drain to source of the device that discharges X) at ff_passives_high (1.98 V, 85 C,
  capacitors high), above the 1.98 V that the switch's rows hold any thin-oxide device to.
  The switch's own gate-source and gate-drain stay at 1.81 V, so the ``switch_vgs`` row is met.
  In the same run every node that swings rail to rail overshoots the 1.98 V supply on its
  edges (TRACKB reaches 2.06 V), so the bench's ``stress_max_v`` of 2.061 V is mostly edge
  overshoot. The boosted-node case is not mended yet and stands in ``signoff/pending`` as
  ``switch_stress_crossing``, with this figure.
