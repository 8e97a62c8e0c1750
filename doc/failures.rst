Design failures
===============

Each failure met while building the converter, with its cause and fix.

Sampling switch
---------------

* **Bottom plate undershoot at turn-on.** The bootstrap capacitor's bottom plate floated while
  the capacitor charged the gate, and went to -0.6 V, putting 2.39 V on a gate. The device that
  turns on the gate pull-up is now gated from the protected cascode node, so the gate is first
  precharged from VDD through the cascode.
* **Cascode drain-source at 2.13 V.** The protected node floated at VDD - Vt in track and was
  pulled down fast at turn-off. A PMOS now holds it at VDD in track, the cascode is wide and
  its pull-down narrow.
* **HOLD rose before the gate was below 0.4 V**, and later dipped to -0.34 V from coupling. HOLD
  now has a weak pull-up, a strong pull-down from the protected node and a small MIM load.
* **Gate-source peak of 1.91 V at ff_hot.** The bootstrap capacitor was too large; 12 x 12 um
  became 7 x 7 um and the switch was widened to 12 um.
* **X 2.035 V above the bottom plate at ff.** In hold X sits at the boosted node, exactly VDD
  above the grounded bottom plate, and MX1 and MX2 spanned the two. When tracking starts, the
  gate's precharge lifts X about 50 mV above BST through MX's channel, the overlaps of MX1 and
  MX2 and a 1 fF wire, before MX1 and MX2 conduct. Slowing the precharge, a wider MX and
  reordering the pull-down only reduced it, since the static margin was 0.3 mV. MX1 now returns
  X to the input, and MX2 reaches X through a cascode with its gate at VDD, so no device spans X
  and the bottom plate.
* **Gate and P 24 mV below ground on the TRACK edge at ff.** TRACKB's fall reaches P through MPD
  and MPP and through wires while MPD weakens, and the gate follows through MCAS, which puts more
  than VDD across MCHG, MCAS and MX1. A dummy nfet on P, gated by TRACK with a 3 um channel, lifts
  P first. The X change let HOLD rise 0.2 ns sooner at ss_hot, so MHP became 0.36 um long.

DAC
---

* **Driver step measured on the wrong edge.** The bit-8 A half's bottom plate is kicked when
  the B half steps 10 ns later, and a ``fall=last`` measure found that kick. The measure is now
  windowed to the A step.

Comparator and ready detector
-----------------------------

* **Delay spread of 3.2 from ss_cold to ff_hot.** A long-channel starved PMOS set TD, 17.2 ns
  at ss_cold against 5.3 ns at ff_hot. An RC delay of res_high_po and a MIM capacitor replaced
  it and spreads 2.0 times, close to the DAC drivers.
* **Input pair in triode at the balanced point.** A strong tail and regular-Vt latch gave about
  60 ps of integration and a meaningless noise estimate. The tail is now weak and long and the
  latch wide and low-Vt.
* **READY and reset at 1.64 ns at ss_cold.** Wider NOR pull-ups, READY inverter and latch reset
  devices brought it to 1.43 ns.

Logic
-----

* **Result strobe too narrow.** RUN fell on DONE, which ended SETTLED and the strobe one gate
  chain later; in a converter trial the CODE register's clock peaked at 1.1 V. RUN now stays
  high until START rises and FIRE alone stops the loop.
* **DONE ahead of CODE.** CODE[0] settled 0.93 ns after DONE at ss_cold. DONE is clocked one OR
  gate after the CODE register; the OR sits in a module of its own so synthesis does not fold
  it into the strobe.
* **Flip-flops unknown in Icarus.** With RST_N low from time zero, clear_n never had a falling
  edge. The bench starts its inputs unknown and then drives them.

Converter simulation
--------------------

* **First conversion after power-up off by 94 LSB at ss_cold.** The benches started in track
  with START high at time zero. The bootstrap capacitors charge only while START is low, so in
  the first track phase the switches barely conducted and the top plates kept their
  operating-point values (1.17 V for a 1.35 V input). Every bench now opens with a 20 ns hold
  phase under reset, and the README asks for START low for at least that long before the first
  track phase after power-up.

* **Wrong decision on a 6 mV residue.** With a 2 ns largest step and the default trtol of 7,
  ngspice took one time point across the latch's regeneration and resolved a -6 mV residue as
  positive, so +0.9 V converted to 984. With trtol = 1 the same conversion gives 981, as the
  1.7 % attenuation of the DAC predicts. Every converter run now sets trtol = 1.
* **Runs too slow for CI.** A 20 ps largest step cost about 90 s of CPU for 210 ns. KLU, device
  bypass and a 2 ns largest step bring a conversion to about 40 s, and the time steps follow
  the circuit through trtol.

Layout
------

* **Ready detector TD at 6.74 ns at ss_cold on the first extraction**, over the 6.6 ns budget.
  R1 was ten separate 20 um segments, each joint adding head capacitance and about 0.96 kOhm
  of head resistance, and the ramp node carried 4.8 fF of wiring. R1 is now one snake with two
  heads and the ramp feed sits over them, with C1 beside; TD extracted is 6.10 ns.
* **R1 extracted short.** Magic counts the snake's bends as shorter than drawn, so 12.5 um rows
  gave 197.8 um, outside LVS's 1 %. Rows of 12.64 um give 200.0 um.
* **MIM spacing in the ready detector** (KLayout capm.2b_a, Magic capm.11). The ramp's metal3
  ran 0.55 um under C1. The top plate is now reached through a metal4 arm with its via3 1.3 um
  clear of the plate.
* **Devices placed on top of one another.** A `box x y` with two coordinates before each
  generator call left every device at the origin. Each placement now gives all four.
* **Sample switch on-resistance 214 ohm at ss_hot on the first extraction** (row 200 ohm,
  schematic 154 ohm). About 8 fF of wiring on the boosted gate and 4 fF from BST to VSS
  shared the bootstrap charge; each fF on the gate cost about 6 ohm. The switch gate is now
  contacted at its middle on the gate track, neighbouring tracks keep away from it, and the
  bootstrap capacitor sits off that track. Extracted on-resistance is 174 ohm at ss_hot.
* **Hold droop of 0.21 LSB at ss_hot and 0.31 LSB at ff_hot** (row 0.1 LSB). The interleaved
  four-finger switch, with metal1 on every contact row, coupled VIN to TOP by 2.37 fF, so the
  input steps in hold leaked into the sample. The switch is now one 12 um finger in two 6 um
  halves with its contact rows on local interconnect, fanned out to separate straps under a
  VSS screen. Coupling is 0.49 fF and droop 0.065 LSB.
* **Boosted well's junction left out of the simulated switch.** Magic extracts the n-well on
  BST as an area capacitance only, so about 8 fF of the well's sidewall junction shared the
  bootstrap charge unseen; with it the on-resistance at ss_hot rose from 174 to 198 ohm. The
  cell now has a BST pin, every user instantiates a small wrapper with the kit's n-well
  junction on the drawn well (16.16 um2, 18.22 um), and the bootstrap capacitor grew from
  7 x 7 to 7 x 11 um, which gives 154 ohm at ss_hot and 127 ohm at ss_cold.
* **Two generated devices with one cell name.** Magic named two differently-ringed pfets
  alike, so one was drawn as the other. Shared ring lines now take their contacts from one
  side only, which gives distinct names and also cleared licon.2 spacing on those lines.

Planted faults
--------------

* **Bootstrap capacitor fault no longer reached the simulation.** The first planted circuit
  fault shrank the bootstrap capacitor in the switch's schematic, but the converter now
  simulates the switch from its layout. The circuit fault now narrows a DAC pull-up in the
  cdac schematic and is caught by ``dac_step``, whose run was lengthened to 50 ns so that a
  slow half is still measured (19.97 ns at ss_cold against the 3 ns row).

Comparator layout
-----------------

* **Clock coupled to one latch node only.** The first extraction gave CLK to latch_n 1.12 fF
  against 0.45 fF to latch_p, since the clock line ran beside latch_n alone. A second clock line
  below the latch lines evens it to 1.05 and 1.07 fF.
* **Drain to tail coupling of 5.3 fF a side.** Each drain strip faced the tail strips of its
  neighbours. Fingers now face like strips (drain to drain of the same input, source to source),
  with a centre dummy, and the tail switch moved out of the row, which gives 3.6 fF.
* **Drain_p and drain_n unequal to VSS** (2.6 fF against 1.4 fF) with the finger orientation of
  the left half repeated on the right. The rule is mirrored on the right half.
* **Decision 0.6 ns slower extracted.** About 7 fF on each latch node and 10 fF on each drain
  node, part of it inside the generated devices, put the decision at 1 mV at 3.69 ns at ss_hot
  in the converter, inside the 4 ns budget with 0.3 ns to spare.
* **Metal notches and via spacing** (met2.2, met3.2, via2). Pads stuck out of 0.3 um tracks;
  the tracks are now 0.4 um and only via1 sits on the latch strips.

Block runs for the model
------------------------

* **Timing window too short at ss_cold.** A 26 ns run of the comparator with its ready detector
  missed the third CLKC rise, which comes after 26 ns at ss_cold, and the deck stopped on an
  incomplete clock sequence. The run is 40 ns, as in ``comparator_timing``.
* **Mismatch seed ignored.** A ``.option seed`` placed after the corner's header did nothing:
  ngspice keeps the first seed option and only warns. The seed option now comes before the
  header's include and the mismatch switch after it; seeds 1, 2 and 3 then give different
  draws.
* **.noise on a transient operating point at ff_hot.** The operating point that .noise solves
  for itself failed Newton, gmin stepping and source stepping at the balanced latch, while the
  same circuit's op and .ac converged directly, and ngspice fell back to a transient. Nodesets
  at the balanced latch's voltages, even the exact ones, did not help, and the failure follows
  the noise input (with vinp as the input it converges). A junction gmin of 1e-10 S during the
  .noise alone converges directly and moves the density by 0.03%.

Real-number model
-----------------

* **Unknown codes in the model's first conversion.** With RST_N low from time zero the logic's
  asynchronous resets, which act on an edge, never fired, so the decisions and the mode
  register stayed unknown. The model's driver starts RST_N unknown and drives it low at 1 ps;
  the logic bench drives it low at time zero from unknown, and its reset test counts every
  unknown output.
* **Slow tracking.** The first sine run took 32 s with a plain 0.25 ns step, and a 1 ns step
  alone was 89 uV off a side. The exact response to a ramp at a 1 ns step is within a few uV
  and runs in 11 to 17 s.
* **Noise test read comparator noise as input noise.** With comparator noise above half an LSB
  the sine's SNDR came out 1.1 dB above the input-noise formula, since the comparator's noise
  in a SAR acts only near each decision. The test sets kT/C noise for the formula and checks
  the comparator's noise as the share of decisions at one level.
* **Agreement set by one noise draw.** The model drew kT/C and comparator noise while the
  transistor runs have none, so the conversion that sits within 0.1 LSB of mid-scale gave 511
  or 512 with the seed. The accuracy bench now runs the model noiseless and compares its
  mid-scale transition, found by the same bisection of first decisions, with the transistors'.
* **Decision-time fit missed its middle point.** A least-squares line in ln(overdrive) through
  the 1, 10 and 100 mV times missed the 10 mV time by 0.13 ns and made a 10 uV decision about
  0.47 ns slow. The fit is now a line through the 1 and 10 mV times below 10 mV and through the
  10 and 100 mV times above, so it meets all three.
* **Stale defaults.** The figures used without plusargs kept a switch offset of -0.474 mV from
  before the 20 ps step, against -0.217 mV from the tt run. A script now writes the defaults
  from the model bench's log at tt, and a test compares them with that record.
* **The seed-1 blocks are not the seed-1 converter.** ngspice draws every device's mismatch from
  one stream in the order in which it expands the instances, so a block in its own deck gets
  another draw than in the converter with the same seed (the seed-1 switch offset went from
  -0.217 to -0.019 mV with one idle switch expanded ahead of the pair). The seed-1 model put
  the mid-scale transition at -1501 uV, the seed-1 converter at +1550 uV. For the offset path
  the offset and weights decks run after idle copies of what the converter expands ahead of
  their blocks, and the model then lands at +1428 uV, 0.06 LSB from the converter.

Logic flow
----------

* **Congestion at 35 % utilisation.** Global routing failed (GRT-0116) after timing repair.
  The floorplan is at 25 %.
* **Timing report hung.** A generated clock whose source was a register's clock pin made
  ``report_worst_slack`` hang. The SETTLED port is the source, and the bench has a time-out.
* **Test-mode DAC code late after the sample edge.** The test code's OR chain sat after the
  mode register: 3.26 ns at the slow corner against the budget. The mode register now takes
  the DAC-hold controls already decoded at the sample edge, so HOLD reaches the DAC through
  one AND and the OR, at the cost of 8 more flip-flops (144 cells, 2065 transistors).
* **Clock trees on the comparator outputs and the result strobe.** The flow's tree added about
  0.8 ns of latency to the decision flip-flops, out of the DAC's budget, and the tree on the
  CODE strobe put DONE 0.42 ns ahead of CODE at the slow corner. The flow builds no tree
  (``CTS_ARGS = -clk_nets RUN``, a net with no register), as the converter benches simulate
  the logic, and the strobes' drivers are taken to their largest drive before the repair.
* **DONE ahead of CODE in the layout.** With no tree, DONE, then a flip-flop one OR after the
  strobe, answered 1.12 ns before CODE at the slow corner, partly through the test strobe
  standing in for DONE's clock in normal mode. DONE now comes from two flags clocked with CODE
  and with TEST_OUT, each mode is timed on its own, and DONE is two gates after the flags;
  with one gate it still fell 0.06 ns short at the slow corner.
* **Larger result registers made it worse.** dfrtp_4 for CODE put DONE 0.24 ns ahead, from its
  longer internal delay; the registers stay dfrtp_1.
* **Budgets at the row bounds.** With TD taken at the 3.5 ns of the ``settling_cover_slow``
  row, the decision to DN[8] and FIRE in test mode missed by 0.04 to 0.06 ns at the slow
  corner. TD is 6.16 ns at ss_cold and 6.17 ns at ss_hot, so the flow's slow figures take
  5.0 ns with a row of their own (``flow_td_slow``), as every figure of its constraints has.
* **CODE[9] and CODE[0] unloaded at ff_hot in the gate-level bench.** With the new logic the
  bench read 855 for 342 and 683 for 682, the two bits left from the conversion before. A run
  at a 0.1 ns step, with the decisions, the clear and the strobe probed, cleared and loaded
  every bit as designed (on a netlist whose FIRE had one more gate), and the bench itself at
  0.1 ns on the logic as committed read 513, 342 and 682 at ff_hot; the 0.5 ns step was too
  coarse for the 1.7 ns result strobe there. The bench now steps at 0.1 ns.

Switch offset
-------------

* **Switch offset seven times too large.** With the drawn switches 4 of 30 mismatch samples
  held more than 1 mV (worst 1.66 mV), against 0.24 mV with the schematic switch. The bench's
  1 ns largest step left the switches' turn-off unresolved, so the charge left on the plates
  depended on where the steps fell; one sample went from 1.66 mV at 1 ns to 0.39 mV at 0.1 ns
  and 0.25 mV at 0.02 ns. Splitting the switch into two fingers, the coupling into TOP and
  the comparator were each ruled out in runs of their own. The held offset is now taken from a
  100 ns run at a 20 ps step: worst 0.355 mV of 30 with the drawn switches. The rest of the
  excess over the schematic comes from the switch's inner wiring (about 6 fF on its gate and
  11 fF on the bootstrap capacitor's bottom plate).

CI
--

* **Out of memory.** Each converter run holds about 1.4 GB, mostly the kit's model cards for
  each device with its own mismatch terms. With the block runs for the model beside the
  accuracy bench's three converter runs at four corners and dac_hold's four searches, the
  machine's 23 GB ran out and the kernel stopped several runs four minutes into a CI run. The
  accuracy bench now runs the two halves of its sequence side by side and then its mid-scale
  search beside the block runs, and dac_hold searches two transitions at a time.

Logic as routed
---------------

* **Slow CODE strobe in the synthesised netlist.** Yosys's nor3_1 on eleven flip-flop clocks
  gave a 10 to 90% edge of 2.93 ns at ss_cold, and DONE rose about 0.15 ns before the strobe
  reached 90% of VDD (``odd_code`` at tt). This is also why the first conversion after reset
  loaded no CODE once the kit's flip-flops were drawn. The converter now simulates the flow's
  final netlist, whose strobe driver is a nor4_4: 1.24 ns at ss_cold.
* **The gate-level bench cut the strobe short.** ``logic_gates`` dropped SETTLED 2 ns after the
  tenth decision, where the converter holds it until START rises, so a slow strobe was cut off
  at 64% of VDD. SETTLED now stays high until START rises.
* **A comparison in a deck wrote a file.** ``let code = level > half`` made ngspice redirect its
  output to a file named ``half``, and TEST_OUT read as 1.6037. The deck compares with ``gt``.
* **A test-mode window after the run's end.** The window started at 900 ns in an 860 ns run, and
  signoff flagged the exactly-zero figure. The window starts at 800 ns.
* **DONE too close to CODE.** One flip-flop after the result flags left 0.19 ns at ff_hot and
  0.52 ns at ss_cold (``logic_gates``), since a dfrtp_1 answers in about 0.15 ns at ff_hot.
  DONE now follows a chain of three flip-flops: 0.49 ns at ff_hot and 1.08 ns at ss_cold in
  the accuracy bench.
* **Pulse-width checks silently dropped.** A hold exception that names a clock, or its source
  port, after ``-from`` made OpenSTA skip every minimum-pulse-width check of that clock, so a
  0.05 ns decision high time showed no violation. The exceptions between the comparator clocks
  now start from their registers. START keeps its port there, because the removal checks from
  START through the clear came back without it (-0.65 ns), so START's own pulse widths stay
  unchecked.
* **Data check on the wrong edge.** ``set_data_check`` paired SETTLED's rise with the next
  period's decision (-5.18 ns). A ``set_multicycle_path -setup 1`` to each checked pin pairs the
  right edges. OpenSTA warns that the pin is not a valid endpoint (STA-1551) and applies it.

CPU time
--------

* **A profiling run without one thread.** A deck run outside signoff had no start-up file with
  ``num_threads=1`` and took 301 CPU seconds against 131 s. Every timed run now sets it, as
  signoff's own start-up file does.
* **A conversion costs more than the earlier figure.** The 26 CPU seconds a conversion taken
  earlier from four conversions outside CI could not be repeated. The accuracy sequence cost
  66.7 s a conversion at tt with five to nine runs on the machine, and the kit cells drawn add
  about 20% (``odd_code`` at tt on 2df568a, 100 s of analysis against 84 s with the kit's SPICE
  cells, the two run side by side). The cut therefore does not reach 40 s a conversion.

64-channel range
----------------

* **A copied top level lost its include.** The switch's well junction came in as a wrapper that
  ``spice/bukrin_adc.spice`` includes by a relative name. ngspice finds it beside the top level,
  but the power breakdown writes a copy of the top level with its supplies split into the run
  folder, where the include was not found and ngspice stopped. The copy now takes each relative
  include from the top level's own folder, and so do the idle copies of the offset path's
  converter order.
* **Power at 2.0 MS/s.** The range's power at tt is 52.4 uW against its 45 uW row, with 26.2 pJ
  a conversion at both rates. Nothing draws current between conversions, so only less energy a
  conversion will meet the row. It stays in ``signoff/pending`` for the energy step.
* **Energy attempts, in scratch copies.** A clock gate on START for the test-mode registers
  delayed their DAC controls by about 0.5 ns at the slow library, against HOLD's 1.8 ns, and
  the flow's setup slack went to -0.035 ns, since the kit has rising-edge clock gates only.
  Clock gates on the decision flip-flops saved 1.53 pJ. The flow's constraints stopped the
  comparator clocks at the first gate, so they now pass over clock-gate cells and fail unless
  each comparator output clocks exactly ten flip-flops. yosys-slang defines ``SYNTHESIS``, so
  an instantiated kit gate needs ``read_liberty -lib`` before ``read_slang``. In the ready
  detector a keeper on the ramp reader saved nothing, since the crowbar moved into the SETTLED
  inverter, while an hvt reader saved 0.20 pJ. Magic's MIM generator draws at least 2 x 2 um.

Open
----

* **Boosted devices at 1.984 V at ff.** When the input falls 1 V in 1 ns during the hold phase,
  the switch's gate overlap drives the gate 3.9 mV below ground through MCAS and MPD (about
  1 kOhm), which puts VDD plus that across MCHG and MCAS. MPD four times and MCAS three times
  wider still leave 1.1 mV; ``switch_stress_crossing`` stays in ``signoff/pending``.
* **CI time.** The whole check still takes longer than 30 minutes on 8 cores (README, CPU
  time); ``ci_time`` stays in ``signoff/pending``.
