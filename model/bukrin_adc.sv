// Real-number model of the converter around its own sequencer, rtl/sar_logic.sv.
`timescale 1ns / 1fs

module bukrin_adc (
    input  real        VINP,
    input  real        VINN,
    input  real        VREFP,
    input  real        VREFN,
    input  real        VDD,
    input  real        VSS,
    input  logic       START,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [9:0] TEST_CODE,
    output logic [9:0] CODE,
    output logic       DONE,
    output logic       TEST_OUT
);

    localparam real SOURCE_OHM = 500.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TRACK_STEP_NS = 1.0;
    localparam real SMALLEST_INPUT_V = 1.0e-9;

    // BLOCK FIGURES
    // The defaults between the markers are written by scripts/model_defaults.py from the model
    // bench at tt (mismatch seed 1); a runner passes every one.
    // DEFAULTS BEGIN
    real ron_ohm [0:5] = '{75.116, 78.596, 82.1, 85.7, 89.46, 93.4};
    real weight_p [0:8] = '{0.983757, 1.94934, 3.90323, 7.8462, 15.6819, 31.3806, 62.7498, 125.403, 250.801};
    real weight_n [0:8] = '{0.97449, 1.95395, 3.9081, 7.83247, 15.6826, 31.383, 62.7097, 125.366, 250.755};
    real hold_delay_s = 1.34857e-09;
    real top_cap_f = 4.82654e-12;
    real switch_offset_v = -8.6e-05;
    real comparator_offset_v = -0.00174875;
    real comparator_noise_v = 0.000256056;
    real decision_s_1mv = 2.73227e-09;
    real decision_s_10mv = 2.51014e-09;
    real decision_s_100mv = 1.87786e-09;
    real clkc_fall_s = 2.5104e-10;
    real ready_high_s = 8.8839e-10;
    real settle_delay_s = 4.16882e-09;
    // DEFAULTS END
    real temp_c = 27.0;
    integer seed = 1;
    integer noise = 1;                     // 0 leaves out kT/C and comparator noise

    // DERIVED
    real hold_delay_ns, clkc_fall_ns, ready_high_ns, settle_delay_ns;
    real latch_t0_ns, latch_tau_small_ns, latch_tau_large_ns;
    real ktc_sigma_v;

    // INNER NETS
    logic       HOLD_P = 1'b0;
    logic       HOLD_N = 1'b0;
    logic       OUTP = 1'b0;
    logic       OUTN = 1'b0;
    logic       CLKC;
    logic       READY;
    logic       SETTLED;
    logic       RUN, FIRE;
    logic [8:0] DP, DN;
    logic       settle_ramp;

    real top_p = 0.0;
    real top_n = 0.0;
    real held_v = 0.0;
    real last_update_ns = 0.0;
    real source_p_before, source_n_before;

    function automatic real read_figure(input string key, input real fallback);
        real value;
        if ($value$plusargs({"bukrin_", key, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    function automatic real normal_draw(input real sigma);
        if (noise == 0)
            return 0.0;
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // FIGURES FROM THE PLUSARGS
    initial begin
        for (int k = 0; k < 6; k++)
            ron_ohm[k] = read_figure($sformatf("ron_ohm_%0d", k), ron_ohm[k]);
        for (int k = 0; k < 9; k++) begin
            weight_p[k] = read_figure($sformatf("weight_p_%0d", k), weight_p[k]);
            weight_n[k] = read_figure($sformatf("weight_n_%0d", k), weight_n[k]);
        end
        hold_delay_s        = read_figure("hold_delay_s", hold_delay_s);
        top_cap_f           = read_figure("top_cap_f", top_cap_f);
        switch_offset_v     = read_figure("switch_offset_v", switch_offset_v);
        comparator_offset_v = read_figure("comparator_offset_v", comparator_offset_v);
        comparator_noise_v  = read_figure("comparator_noise_v", comparator_noise_v);
        decision_s_1mv      = read_figure("decision_s_1mv", decision_s_1mv);
        decision_s_10mv     = read_figure("decision_s_10mv", decision_s_10mv);
        decision_s_100mv    = read_figure("decision_s_100mv", decision_s_100mv);
        clkc_fall_s         = read_figure("clkc_fall_s", clkc_fall_s);
        ready_high_s        = read_figure("ready_high_s", ready_high_s);
        settle_delay_s      = read_figure("settle_delay_s", settle_delay_s);
        temp_c              = read_figure("temp_c", temp_c);
        void'($value$plusargs("bukrin_seed=%d", seed));
        void'($value$plusargs("bukrin_noise=%d", noise));

        hold_delay_ns   = hold_delay_s * 1.0e9;
        clkc_fall_ns    = clkc_fall_s * 1.0e9;
        ready_high_ns   = ready_high_s * 1.0e9;
        settle_delay_ns = settle_delay_s * 1.0e9;
        ktc_sigma_v     = temp_c > -273.15 ? $sqrt(BOLTZMANN * (temp_c + 273.15) / top_cap_f) : 0.0;

        // Decision time against ln(1 mV / overdrive), a line through the 1 and 10 mV times below
        // 10 mV and one through the 10 and 100 mV times above, so it meets all three.
        latch_t0_ns        = decision_s_1mv * 1.0e9;
        latch_tau_small_ns = (decision_s_1mv - decision_s_10mv) * 1.0e9 / $ln(10.0);
        latch_tau_large_ns = (decision_s_10mv - decision_s_100mv) * 1.0e9 / $ln(10.0);

        if (top_cap_f <= 0.0 || temp_c < -273.15 || settle_delay_s <= 0.0 || ready_high_s <= clkc_fall_s
            || hold_delay_s < 0.0 || clkc_fall_s < 0.0 || latch_tau_small_ns <= 0.0 || latch_tau_large_ns <= 0.0)
            $fatal(1, "bukrin_adc: unusable figures (top_cap_f %g, temp_c %g, settle_delay_s %g, ready_high_s %g, clkc_fall_s %g, hold_delay_s %g, latch tau %g and %g ns)",
                   top_cap_f, temp_c, settle_delay_s, ready_high_s, clkc_fall_s, hold_delay_s, latch_tau_small_ns, latch_tau_large_ns);
        if (decision_ns(2.0) <= 0.0)
            $fatal(1, "bukrin_adc: the decision time at 2 V of overdrive is %g ns", decision_ns(2.0));
        for (int k = 0; k < 6; k++)
            if (ron_ohm[k] <= 0.0)
                $fatal(1, "bukrin_adc: ron_ohm_%0d is %g", k, ron_ohm[k]);
    end

    // SAMPLING SWITCHES
    function automatic real switch_ohm(input real side_v);
        real position;
        int below;
        position = (side_v - 0.4) / 0.2;
        if (position <= 0.0)
            return ron_ohm[0];
        if (position >= 5.0)
            return ron_ohm[5];
        below = $rtoi(position);
        return ron_ohm[below] + (position - below) * (ron_ohm[below + 1] - ron_ohm[below]);
    endfunction

    // Exact response of the plate to an input ramp through the source's reading at the middle
    // of the step, with the slope from the reading a step before.
    function automatic real follow(input real top_v, input real before_v, input real middle_v,
                                   input real elapsed_ns);
        real tau_ns, slope, start_v, end_v;
        tau_ns = (SOURCE_OHM + switch_ohm(middle_v)) * top_cap_f * 1.0e9;
        slope = (middle_v - before_v) / TRACK_STEP_NS;
        start_v = middle_v - slope * elapsed_ns / 2.0;
        end_v = middle_v + slope * elapsed_ns / 2.0;
        return end_v - slope * tau_ns + (top_v - start_v + slope * tau_ns) * $exp(-elapsed_ns / tau_ns);
    endfunction

    // The source changes once a step, half a step off this grid, so the value read at the end
    // of a step is the input at its middle.
    task automatic track_to_now();
        real elapsed_ns;
        elapsed_ns = $realtime - last_update_ns;
        if (elapsed_ns > 0.0) begin
            top_p = follow(top_p, source_p_before, VINP, elapsed_ns);
            top_n = follow(top_n, source_n_before, VINN, elapsed_ns);
        end
        source_p_before = VINP;
        source_n_before = VINN;
        last_update_ns = $realtime;
    endtask

    always @(posedge START) begin : tracking
        HOLD_P = 1'b0;
        HOLD_N = 1'b0;
        last_update_ns = $realtime;
        source_p_before = VINP;
        source_n_before = VINN;
        forever begin
            #(TRACK_STEP_NS);
            track_to_now();
        end
    end

    // The switches open at START falling and report HOLD a delay later.
    always @(negedge START) begin
        disable tracking;
        track_to_now();
        held_v = (top_p + normal_draw(ktc_sigma_v)) - (top_n + normal_draw(ktc_sigma_v))
                 + switch_offset_v;
        HOLD_P <= #(hold_delay_ns) 1'b1;
        HOLD_N <= #(hold_delay_ns) 1'b1;
    end

    // DAC
    // Weights are differential top-plate steps in LSB of 2 (VREFP - VREFN) / 1024, so the
    // array's attenuation and mismatch come in with them.
    function automatic real comparator_input();
        real switched_lsb;
        switched_lsb = 0.0;
        for (int k = 0; k < 9; k++) begin
            if (DP[k]) switched_lsb += weight_p[k];
            if (DN[k]) switched_lsb -= weight_n[k];
        end
        return held_v - switched_lsb * 2.0 * (VREFP - VREFN) / 1024.0;
    endfunction

    // COMPARATOR
    // A regenerative latch: the decision time grows with the log of the inverse overdrive.
    // A zero overdrive is clamped to a long but finite decision.
    function automatic real decision_ns(input real overdrive_v);
        real magnitude, x;
        magnitude = overdrive_v < 0.0 ? -overdrive_v : overdrive_v;
        if (magnitude < SMALLEST_INPUT_V)
            magnitude = SMALLEST_INPUT_V;
        x = $ln(1.0e-3 / magnitude);
        if (x >= $ln(0.1))
            return latch_t0_ns + latch_tau_small_ns * x;
        return latch_t0_ns + latch_tau_small_ns * $ln(0.1) + latch_tau_large_ns * (x - $ln(0.1));
    endfunction

    integer clock_resets = 0;

    always @(negedge CLKC) clock_resets++;

    always @(posedge CLKC) begin : decide
        real overdrive_v;
        integer resets_before;
        resets_before = clock_resets;

        // The offset is the input at which the decision turns, so it is subtracted.
        overdrive_v = comparator_input() - comparator_offset_v + normal_draw(comparator_noise_v);
        #(decision_ns(overdrive_v));

        // CLKC falling before the latch has decided resets it without an output.
        if (CLKC && clock_resets == resets_before) begin
            if (overdrive_v > 0.0) OUTP = 1'b1;
            else                   OUTN = 1'b1;
            #(ready_high_ns);
            OUTP = 1'b0;
            OUTN = 1'b0;
        end
    end

    // READY DETECTOR
    // The timing ramp charges while RUN is high and READY low, and SETTLED and CLKC rise when
    // it crosses, TD after READY fell. READY rising or RUN falling empties it within clkc_fall_s.
    // The inertial delay drops a charge shorter than TD, as the ramp does.
    assign READY = OUTP | OUTN;
    assign #(settle_delay_ns, clkc_fall_ns) settle_ramp = RUN & ~READY;
    assign SETTLED = settle_ramp;
    assign CLKC = settle_ramp & FIRE;

    // SEQUENCER
    sar_logic logic_core (
        .START(START), .RST_N(RST_N), .TEST_EN(TEST_EN), .TEST_CODE(TEST_CODE),
        .OUTP(OUTP), .OUTN(OUTN), .SETTLED(SETTLED), .HOLD_P(HOLD_P), .HOLD_N(HOLD_N),
        .RUN(RUN), .FIRE(FIRE), .DP(DP), .DN(DN), .CODE(CODE), .DONE(DONE), .TEST_OUT(TEST_OUT)
    );

endmodule
