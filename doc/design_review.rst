Design review
=============

The plan went through a design review before design work, on the requirements, the locked
limits and the plan alone. Its cases were worked by hand, with no simulation. A second review
of the plan added two cases (S1 and S2 below). Each case that held is listed here with the
change it caused and the run that now covers it. Benches are
named as in ``signoff/bukrin.toml`` and figures as ``bench.figure``.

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
     - The agreement figure will come from the accuracy run itself, the planted circuit fault
       aims at the settling row, and every bench sets ``minutes``.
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
     - Project row ``mid_done`` at every corner. The make target that holds CLKC low for one
       conversion is not built yet and is listed in ``signoff/pending``.
   * - R9
     - The SNDR stretch row had no margin with 0.5 mV of comparator noise.
     - Moderate
     - Comparator noise budgeted at 0.35 mV at ss_hot.
     - ``noise.vn_mv`` at every corner. The model bench at ss_hot with 0.35, 0.44 and 0.5 mV
       comes with the model and is listed in ``signoff/pending``.
   * - S1
     - The tenth decision had only READY's pulse width to reach CODE, and a dead CODE[0] passed
       every row.
     - Serious
     - As R6: the decision is stored on its own comparator edge, CODE and DONE load one TD
       after the tenth READY falls, and RUN stays high until START rises so the result strobe
       is full width.
     - ``accuracy.code_mismatches``. Constraining READY by its shortest extracted high time
       belongs to the flow, which is listed in ``signoff/pending``.
   * - S2
     - DAC-hold mode fired the comparator twice, while the requirement is one firing per start
       pulse.
     - Serious
     - The comparator fires once: HOLD loads the DAC, RUN starts the TD delay, and that single
       decision goes to TEST_OUT.
     - ``dac_hold`` fails unless each test-mode step shows exactly one firing and one DONE;
       the Icarus bench counts firings in test mode.
