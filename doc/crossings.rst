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
the sampling switches were still schematic. The ``switch`` rows were rerun alone at commit
21e06b6, with the switch extracted from its layout and its boosted well's junction beside it
(``signoff sim crossings/bukrin.toml switch --corner CORNER``, one corner a run).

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
     - 128.5
     - 134.7
     - 148.1
     - 89.7
   * - ``switch.ron_long_track_ohm``, end of a 250 ns track phase
     - 200
     - 128.5
     - 137.5
     - 148.2
     - 90.4
   * - ``switch.vgs_max_v``
     - 1.98
     - 1.512
     - 1.472
     - 1.479
     - 1.845
   * - ``switch.stress_boosted_v``, largest voltage across any device on the boosted nodes
     - 1.98
     - 1.858
     - 1.708
     - 1.796
     - **1.984**
   * - ``switch.stress_max_v``, largest voltage across any device
     - 1.98
     - 1.858
     - 1.708
     - 1.796
     - **2.048**
   * - ``switch.droop_lsb``
     - 0.1
     - 0.044
     - 0.065
     - 0.065
     - 0.044
   * - ``switch.hold_margin_ns`` (the bench reports at most 1)
     -
     - 1
     - 0.97
     - 1
     - 0.72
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
* The sampling switch put 2.035 V between its X node and the bootstrap capacitor's bottom plate
  at ff_passives_high (1.98 V, 85 C, capacitors high), and 2.036 V at ff_hot, above the 1.98 V
  that the switch's rows hold any thin-oxide device to. In hold X sits at the boosted node,
  exactly VDD above the grounded bottom plate, and when tracking starts the gate's precharge lifted
  X about 50 mV above it before MX1 and MX2 conducted. The same edge drove the gate and P about
  24 mV below ground, as TRACKB's fall reached P while MPD weakened. Since commit 21e06b6 MX1
  returns X to the input and MX2 reaches X through a cascode with its gate at VDD, so no device
  spans X and the bottom plate, and a dummy nfet on P, gated by TRACK, lifts P ahead of TRACKB.
  The largest voltage on a boosted device is now 1.984 V at ff_passives_high and at ff_hot. It
  comes from the hold phase, where the bench's input falls 1 V in 1 ns and the switch's gate
  overlap drives the gate 3.9 mV below ground, which puts VDD plus that across MCHG and MCAS. The
  case stands in ``signoff/pending`` as ``switch_stress_crossing``.
* Every node that swings rail to rail also overshoots the supply on its edges by up to 70 mV
  (TRACKB reaches 2.05 V when TRACK rises), which sets ``stress_max_v``.
* Earlier attempts, in edited copies of the extracted netlist, are kept for reference. A wider
  MX (1 um) brought X to the bottom plate down to 2.014 V at ff_hot but cut the HOLD delay at
  ss_hot from 1.91 to 1.80 ns, and a narrower precharge pull-up (MPP at 0.42 um) gave 2.021 V at
  ff_passives_high. At ff_hot, a 1 um long MIN2 (slower TRACKB) gave 2.027 V, and gating MX2
  from TRACK gave 1.985 V from X but lost 0.2 V of boost and left the gate 15 mV below ground.
