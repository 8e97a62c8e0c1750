Design review
=============

The plan went through a design review before design work, on the requirements, the locked
limits and the plan alone. Its cases were worked by hand, with no simulation. A second review
of the plan added two cases (S1 and S2 below), and a review of the first circuit, worked from
its netlists, logic and benches, added R10 to R15. A review of the whole converter, from its
netlists, layouts, logs and short runs, added R16 to R25, and a review of the plan beyond the
specification added R26 to R28. A review of the logic as routed added R29 to R37, and a review
of the plan for the drawn DAC and the energy work R38 to R47. Each case that held is listed
here with the change it caused and the run that now covers it. The serious cases of the last
two reviews whose work is not built yet are listed as open, with the run that will cover them. Benches are named as in
``signoff/bukrin.toml`` and figures as ``bench.figure``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - DAC-hold mode at TEST_CODE 768 loaded the DAC when RUN rose and fired the comparator
       about 0.3 ns later, on unswitched top plates, so bisection found the transition far off.
     - Serious
     - In test mode the DAC is loaded only when HOLD rises (both switches off) and the
       comparator fires once, TD later, so the DAC gets the settling time of a normal bit
       (see S2).
     - ``dac_hold`` prints ``edge_test_K_lsb`` and ``edge_normal_K_lsb``, the top-plate
       difference at the deciding CLKC edge against its settled value, for K = 128, 256, 512
       and 768, and the locked row ``dac_hold.max_diff_lsb``.
   * - R2
     - Pull-ups to VREFP have 1.0 V of gate drive, so a regular PMOS barely turns on at ss_cold.
     - Serious
     - Pull-ups are pfet_01v8_lvt with the n-well on VREFP, 60 um for the 128-unit half and
       scaled with the weight.
     - ``dac_step`` at ss_cold and ff_hot, bit-8 half from its control edge to 2 mV on the
       bottom plate, project row ``dac_step`` (at most 3 ns).
   * - R3
     - Delaying both CLKC edges cost each bit the delay twice and put the last decision near
       179 ns at ss_cold.
     - Serious
     - READY rising pulls CLKC low at once; only READY falling (and RUN rising) is delayed.
       TD comes from an RC delay of res_high_po and a MIM capacitor, which spreads 2.0 times
       from ss_cold to ff_hot.
     - ``accuracy`` prints ``clkc_period_N_ns`` for each bit, ``last_bit_ns`` and
       ``dac_margin_ns`` (project row, at least 0.5 ns at every corner);
       ``comparator_timing.td_ns`` has rows at ss_cold and ff_hot.
   * - R4
     - A separate agreement bench and fault reruns on long rows put CI far past 30 minutes.
     - Serious
     - The agreement figure comes from the accuracy run itself, which runs the block
       characterisation beside its transistor runs and then the model on the same inputs
       (``accuracy.model_error_lsb``). The planted circuit faults aim at short rows
       (``dac_step`` and the model's ``sndr``), and every bench sets ``minutes``.
     - One whole ``.ci/run`` on a clean clone, timed at 32 minutes on 8 cores; the CPU time of
       every bench is in the README. The 30-minute aim is not met yet.
   * - R5
     - Long runs sit at the 30-minute time-out; dac_hold needed about 50 full transients.
     - Serious
     - Each dac_hold step simulates only to its deciding comparison, and both searches start
       from a normal conversion's code, plus and minus 2 LSB with four halvings. Converter runs
       use KLU, device bypass and a 2 ns largest step with trtol = 1. The accuracy sequence runs
       as two halves side by side, the second primed with the level before it, beside the
       mid-scale search, and dac_hold searches two transitions at a time.
     - CPU time of ``accuracy``, ``dac_hold`` and ``transfer`` at tt and ss_cold in the README.
   * - R6
     - A capture strobe lagging the tenth READY could store a stale CODE[0].
     - Moderate
     - Each decision is clocked by the comparator's own output edge (OUTP or OUTN), and CODE
       and DONE follow SETTLED, one TD after the tenth READY falls.
     - ``accuracy.code_mismatches`` (project row, 0 at every corner) compares CODE with the
       ten decisions; the -0.9 V level converts to an odd code.
   * - R7
     - Transfer levels on multiples of 64 LSB sat on code transitions and could stall the loop.
     - Moderate
     - Every level is offset by half an LSB.
     - ``transfer`` at tt prints each level's code and ``conversion_N_ns``.
   * - R8
     - With 33 conversions counted against 32, one lost conversion still passed.
     - Moderate
     - ``completed`` counts the 32 alternating conversions only; the near-mid-scale
       conversion has its own row; ``last_bit`` has no value when a DONE is missing.
     - Project row ``mid_done`` at every corner. ``make completed-stall`` patches a copy so
       that CLKC is held low through one counted conversion and runs the accuracy bench at tt.
       On commit 2cbd23c the bench printed ``completed = 31`` and no ``last_bit_ns``, so both
       rows fail as they should. The target's own last check then read signoff's summary
       instead of the bench's log and failed; it now reads the log, and matches that run's.
   * - R9
     - The SNDR stretch row had no margin with 0.5 mV of comparator noise.
     - Moderate
     - Comparator noise budgeted at 0.35 mV at ss_hot.
     - ``noise.vn_mv`` at every corner. ``make model-noise`` runs the model bench at ss_hot
       with the comparator noise set to 0.35, 0.44 and 0.5 mV. On commit 2cbd23c it gave 59.39,
       58.73 and 58.28 dB (model, block runs on the extracted core), so the stretch row is lost
       between 0.44 and 0.5 mV, against the .noise estimate of 0.275 mV at ss_hot.
   * - S1
     - The tenth decision had only READY's pulse width to reach CODE, and a dead CODE[0] passed
       every row.
     - Serious
     - As R6: the decision is stored on its own comparator edge, CODE and DONE load one TD
       after the tenth READY falls, and RUN stays high until START rises so the result strobe
       is full width.
     - ``accuracy.code_mismatches``. The flow constrains the decision flip-flops' clocks at
       READY's shortest extracted high time and period at ff_hot, and the accuracy bench
       prints both at every corner (``ready_high_min_ns``, ``ready_period_min_ns``) with
       project rows that hold them above the constraint.
   * - S2
     - DAC-hold mode fired the comparator twice, while the requirement is one firing per start
       pulse.
     - Serious
     - The comparator fires once: HOLD loads the DAC, RUN starts the TD delay, and that single
       decision goes to TEST_OUT.
     - ``dac_hold`` fails unless each test-mode step shows exactly one firing and one DONE;
       the Icarus bench counts firings in test mode.
   * - R10
     - TEST_EN and TEST_CODE acted on a conversion under way. Dropping TEST_EN 20 ns after a
       test DONE restarted the loop, which fired nine more times and loaded a new CODE with
       DONE already high.
     - Serious
     - TEST_EN and TEST_CODE are registered at the sample edge (START falling), and the loop
       stop, the DAC load, the bit-8 multiplexer and the result strobes read the register.
     - The Icarus bench drops TEST_EN 20 ns after a test DONE and raises it 20 ns after a
       normal DONE, expecting one or ten firings and CODE, TEST_OUT and DONE unchanged; the
       earlier RTL fails all three. The ``logic`` bench repeats these around the real-number
       model, with TEST_CODE changed during a test conversion as well (row ``logic_bench``). ``mode_change`` converts one test period at tt with
       TEST_EN dropped after DONE, project rows ``mode_change_firings`` (exactly 1) and
       ``mode_change_done``; the earlier logic gave 10 firings there.
   * - R11
     - The near-mid-scale conversion's code was never checked, so both outputs of one
       decision firing would have passed every row.
     - Serious
     - No change to the comparator while no decision shows both outputs crossing VDD/2.
     - ``accuracy`` prints ``mid_code`` (project row, 511 or 512), ``mid_code_mismatches``
       (0), ``mid_losing_peak_v`` and ``both_fired``, the count of decisions of the whole
       bench in which the losing output crossed VDD/2 (project row, 0), at every corner.
   * - R12
     - Estimated wire capacitors inside the leaf schematics would fail LVS.
     - Serious
     - The drawn cells' schematics carry no wire capacitors; their extraction gives the
       wiring. The top level keeps its estimates for the routes between blocks.
     - LVS of each drawn cell in its own configuration of kind analog.
   * - R13
     - Releasing RST_N while START is low started a conversion of never-sampled top plates.
     - Moderate
     - RUN needs a START falling edge since the last reset.
     - The Icarus bench holds START low for 200 ns after the reset is released and expects no
       DONE, no RUN and no firing; the earlier RTL fails it. The ``logic`` bench repeats the
       case around the model.
   * - R14
     - The README's figures predated the last change to the cells.
     - Moderate
     - The README's results table is written by ``scripts/results_table.py`` from the values
       that signoff judged, and names the run.
     - The final ``.ci/run`` of the commit that carries the table; ``tests/test_results_table.py``.
   * - R15
     - Nothing checked that CODE had settled when DONE rises.
     - Moderate
     - The benches read CODE and TEST_OUT as DONE crosses VDD/2. DONE comes from two flags
       clocked with CODE and with TEST_OUT, two gates behind them.
     - ``accuracy.code_mismatches`` and ``mid_code_mismatches`` at every corner, and
       ``dac_hold`` through TEST_OUT. In the routed logic the ``flow`` bench times CODE and
       TEST_OUT against DONE at the slow and fast libraries, one mode at a time, within
       ``flow.setup_slack_ns``.
   * - R16
     - The CODE strobe was one nor3_1 on eleven flip-flop clocks. With the kit's flip-flops drawn
       it peaked at 64% of VDD at ss_cold, and the first conversion after reset loaded no CODE.
     - Serious
     - The converter simulates the flow's final netlist, whose strobe drivers are taken to their
       largest drive (``code_strobe`` a nor4_4 on 10 fF), and every kit cell of the logic, the
       fixtures and the block benches is simulated from the kit's own layout, extracted. The
       gate-level bench holds SETTLED high until START rises, as the converter does.
     - ``logic_gates`` prints ``strobe_level`` and ``strobe_edge_ns`` of both result strobes, with
       project rows at ss_cold (at least 90% of VDD, 10 to 90% edge under 1.5 ns): 100% and
       1.238 ns for CODE, 0.507 ns for TEST_OUT in the CI of 308eafe (the whole ``.ci/run`` on a
       clean clone), on the flow's netlist with the kit cells drawn. In the same run ``transfer``
       at tt gave 1.07 LSB, ``logic_gates`` no error at tt, ss_cold and ff_hot, and every
       accuracy corner 32 completed conversions, the first after reset among them.
   * - R17
     - The converter simulated Yosys's netlist, while the flow timed another netlist with other
       strobe drivers and another DONE path.
     - Serious
     - ``make`` runs the stock flow once, and ``scripts/logic_netlist.py`` writes its
       ``6_final.v`` as kit-cell SPICE with each net's capacitance from the flow's own SPEF. The
       ``flow`` bench reports on that same run.
     - ``tests/test_logic_netlist.py`` (SPEF units, names, missing and unknown nets). The
       ``accuracy`` bench at every corner and ``logic_gates`` at tt, ss_cold and ff_hot on that
       netlist, every row met in the CI of 308eafe; ``flow.setup_slack_ns`` 0.300 ns and
       ``flow.hold_slack_ns`` 0.319 ns on the same routed design.
   * - R18
     - CODE and TEST_OUT led DONE by 0.11 to 0.17 ns, less than a receiving register's setup
       time, and the flow allowed zero setup at the receiver.
     - Serious
     - DONE comes from a chain of three flip-flops clocked by the result flags, so three
       clock-to-output delays, which track the corner as the result registers do, follow CODE.
       One flip-flop left 0.19 ns at ff_hot. The flow's output delay is a receiver's setup plus
       skew (0.45 ns at the slow library, 0.2 ns at the fast one).
     - ``accuracy.done_after_result_ns`` with project rows ``done_setup_fast`` (at least 0.3 ns at
       tt and ff_hot) and ``done_setup_slow`` (at least 0.6 ns at ss_cold and ss_hot), and
       ``dac_hold.done_after_result_ns`` with ``done_setup_test`` at tt. In the CI of 308eafe:
       1.178 ns at tt, 2.019 ns at ss_cold, 1.961 ns at ss_hot, 0.849 ns at ff_hot, and 1.221 ns
       after TEST_OUT at tt.
   * - R19
     - The flow never checked READY's high time or the strobe's gating, and took SETTLED's fall at
       OUTP's edge.
     - Moderate
     - The flow prints the worst minimum-pulse-width slack. The hold exceptions between the
       comparator clocks start from their registers, because OpenSTA drops the pulse-width checks
       of a clock named after ``-from``. The strobe gates get a data check against SETTLED, and
       SETTLED falls at the ready detector's measured delay (0.6 ns fast, 0.9 ns slow).
     - ``flow.pulse_width_slack_ns`` with project row ``flow_pulse_width``; a scratch copy of the
       constraints with a 0.05 ns decision high time gave -0.97 ns (slow) and -0.38 ns (fast).
       ``comparator_timing.settled_fall_ns`` with rows ``flow_settled_fall_fast`` and
       ``flow_settled_fall_slow``. In the CI of 308eafe the pulse-width slack is 0.150 ns and
       SETTLED falls 0.417 to 0.570 ns after OUTP at tt and ff_hot and 0.857 to 0.875 ns at
       ss_cold and ss_hot.
   * - R20
     - Magic extracts the boosted n-well (BST) by area only, so about 7 fF of its sidewall
       junction shared the bootstrap charge unseen. With it the switch's on-resistance at ss_hot
       rose from 174 to 198 ohm against the 200 ohm row.
     - Moderate
     - The switch has a BST pin, and ``spice/sample_switch_well.spice`` puts the kit's n-well
       junction (area 16.16 um2, perimeter 18.22 um of the drawn well) beside every instance.
       The bootstrap capacitor grew from 7 x 7 to 7 x 11 um, which brings the margin back.
     - ``switch`` at ss_cold and ss_hot, and ``switch_cell`` in ``signoff/sample_switch.toml``:
       128.5 and 155.8 ohm at ss_cold and ss_hot (``switch``), 128.5 and 155.9 ohm (``switch_cell``), in the CI of 0011d9d. The 2.0 MS/s range's ``switch.ron_long_track_ohm`` at the end of a 250 ns
       track phase (row ``switch_ron_range``): 156.0 ohm at ss_hot in the same run.
   * - R21
     - The agreement row was set by the model's noise draw on the near-mid-scale conversion, so
       it read 1 LSB whether the model was exact or 0.9 LSB off.
     - Moderate
     - The accuracy bench runs the model noiseless for its comparison, and finds the model's
       mid-scale transition by the same bisection of first decisions in Icarus as the
       transistors'.
     - ``accuracy.model_error_lsb`` (row ``agreement``) and ``accuracy.model_transition_lsb``
       (row ``model_transition``, at most 0.25 LSB) at every corner: 0, 1, 1 and 0 LSB for the codes and 0, 0.063, 0.063 and 0.063 LSB for the transitions at tt, ss_cold, ss_hot and ff_hot in the CI of 0011d9d.
   * - R22
     - No check exercised the model's offset and mismatch path, so a wrong sign or scale would
       pass every row.
     - Moderate
     - ``make model-offset`` compares the mid-scale transition of the seed-1 converter at tt
       with that of the seed-1 model. ngspice draws mismatch in the order in which it expands
       devices, so the target runs the block decks behind idle copies of what the converter
       expands ahead of each block, and gets the converter's own draw.
     - ``make model-offset``: on commit be07284 the seed-1 converter turns at -1257.3 uV and the seed-1 model, with the converter's draw, at -1379.4 uV (0.062 LSB apart). The README records the run.
   * - R23
     - The model's default switch offset was stale (-0.474 mV against -0.206 mV).
     - Moderate
     - ``scripts/model_defaults.py`` writes the defaults from the model bench's log at tt.
     - ``tests/test_model_defaults.py`` compares the defaults with ``tests/cases/model_defaults_tt.log``
       and runs the model on them.
   * - R24
     - The HOLD delay figure took the largest delay over the input levels, while its rows are
       lower bounds.
     - Moderate
     - ``hold_delay_s`` is the least over the six levels.
     - ``tests/test_characterise.py``; ``accuracy.hold_delay_ns`` against ``flow_hold_delay_fast``
       and ``flow_hold_delay_slow`` at every corner: 1.273, 2.096, 1.890 and 0.857 ns at tt,
       ss_cold, ss_hot and ff_hot in the CI of 308eafe.
   * - R25
     - The decision-time fit missed its 10 mV point by 0.13 ns. The ``.noise`` run's operating
       point converged only through ngspice's transient fallback.
     - Moderate
     - The decision time is a line in ln(1 mV / overdrive) through the 1 and 10 mV points below
       10 mV and through the 10 and 100 mV points above. The ``.noise`` analysis adds a
       junction gmin of 1e-10 S, which moves the density by 0.03% and converges at every corner.
     - ``tests/test_model.py`` (the three points within 0.05 ns, bends either way); ``noise`` at
       every corner with no fallback note: 0.256, 0.292, 0.275 and 0.310 mV at tt, ss_cold, ss_hot and ff_hot in the CI of 0011d9d.
   * - R26
     - CI could not reach 30 minutes if the cost cut covered only the landed rows.
     - Serious
     - Open. The check was profiled and the cost of a converter run cut where it could be
       measured: huge pages for the ngspice heap, transfer in two parts side by side, the
       accuracy bench's search beside its longer half, and six converter jobs at once. The step
       limit, the integration method and the included cells were measured and left, since none
       saved time. The 2.0 MS/s range runs eight conversions at three corners and two settling
       decks, about a tenth of the check's ngspice time.
     - The README's CPU section, with the CI of 0011d9d: 34.5 minutes on 8 cores, 37.5 to 40.7
       CPU seconds a conversion on that machine, and the cores busy from 3.8 to 31.4 minutes. The
       30-minute aim is not met, and ``ci_time`` stays in ``signoff/pending``.
   * - R27
     - A 0.3 ns DONE margin is below a receiver's setup time at the slow corners.
     - Moderate
     - As R18, with 0.6 ns at ss_cold and ss_hot.
     - ``done_setup_slow`` at ss_cold and ss_hot.
   * - R28
     - The flow's final netlist lists its ports alphabetically, while every instance of the
       logic is positional in the RTL's order.
     - Moderate
     - The netlister writes the ports in the RTL's declared order and checks each by name,
       direction and width.
     - ``tests/test_logic_netlist.py``: the alphabetical netlist comes out in RTL order, and a
       swapped port list, a renamed port and a width mismatch each fail. ``logic_gates`` at tt on
       the flow's netlist, no error in the CI of 308eafe.
   * - R29
     - The flow's one slow library is the 100 C one, while ss_cold is slower, and the cold
       library fails the decision flip-flops' minimum pulse width by 0.125 ns with the slow
       figures.
     - Serious
     - Open. The flow gets a slow-cold run on the kit's ss_n40C_1v60 library with ss_cold's own
       figures, each held by a row at ss_cold, and its setup, hold and pulse-width figures
       become the least over both slow runs and the fast one.
     - Not built yet. The ``flow`` bench will print the figures of the cold run.
   * - R30
     - clear_n breaks the library's slew and capacitance limits at 29 pins, and no figure reads
       them.
     - Serious
     - Open. clear_n is to be driven within the limits, sized or split before the clock tree
       step, and the flow bench is to print the counts of max-slew, max-capacitance and
       max-fanout violations with rows at zero.
     - Not built yet. The ``flow`` bench will carry the counts.
   * - R38
     - The drawn array's top plate can by itself fail the gain-error row at ff_hot, which leaves
       the array about 17 fF a side.
     - Serious
     - Open, with the drawn DAC. Its own row holds the extracted top-plate capacitance to nets
       that do not switch to 12 fF a side.
     - Not built yet. The drawn cell's own configuration will carry that row, and
       ``accuracy.gain_error_pct`` at ff_hot the converter's.
   * - R39
     - Magic reads metal4 over a unit as extra array capacitance, since its technology gives
       capm no part in the parasitics, which hides 5 to 10 fF of the real parasitic.
     - Serious
     - Open, with the drawn DAC. Identical metal4 over every unit, and one unit extracted with
       and without its strap to show the phantom apart.
     - Not built yet. The drawn cell's row.
   * - R40
     - Both circuit faults on the DAC go dead once the array is drawn, since they patch only the
       schematic.
     - Serious
     - Open, with the drawn DAC. Each fault patches the layout script and the schematic
       together, so LVS still matches and the named row catches it.
     - Not built yet. The faults check of ``signoff/bukrin.toml``.
   * - R41
     - Per-bit clock gates save little with the kit's cells, while the logic's 11.7 pJ a
       conversion is the largest share of the converter's 26.2 pJ.
     - Serious
     - Open, with the energy step. It starts from a per-cell account of the logic at tt, checked
       against a transient with the cell groups on their own supply branches. Until then the
       2.0 MS/s range's power row (``range_power``, 52.40 uW against 45 uW at tt in the CI of
       0011d9d) stays in ``signoff/pending``.
     - ``make power-breakdown`` on be07284 gives each block's energy a conversion at both rates
       (logic 11.7, comparator 4.9, ready detector 3.8, reference 3.7, DAC drivers 1.4, switches
       0.7 pJ at tt). Attempts in scratch copies, recorded in ``signoff/pending``: clock gates on
       the decision flip-flops in three groups a side saved 1.53 pJ with the flow's checks
       carried through the gates (R42), the ready detector 0.34 pJ and the comparator's latch
       0.21 pJ. None is merged yet, and the per-cell account is not built.
   * - R42
     - A clock gate on OUTP or OUTN would silently stop the flow's checks of the decision
       flip-flops.
     - Serious
     - Open, with the energy step. No clock gate is used today.
     - Not built yet. The ``flow`` bench, once gates are in.
