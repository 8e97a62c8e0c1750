`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD   = 250.0;
    localparam real TRACK    = 60.0;
    localparam real SWITCH   = 3.0;   // sample edge to HOLD rising
    localparam real DECIDE   = 2.0;   // CLKC rising to OUTP or OUTN
    localparam real RESET    = 1.0;   // CLKC falling to both outputs low
    localparam real FAST     = 0.3;   // READY rising to SETTLED falling
    localparam real TD       = 6.0;   // READY falling to SETTLED rising

    logic       START;
    logic       RST_N;
    logic       TEST_EN = 1'b0;
    logic [9:0] TEST_CODE = '0;
    logic       OUTP = 1'b0;
    logic       OUTN = 1'b0;
    logic       SETTLED;
    logic       HOLD_P = 1'b0;
    logic       HOLD_N = 1'b0;
    logic       RUN, FIRE, DONE, TEST_OUT;
    logic [8:0] DP, DN;
    logic [9:0] CODE;

    sar_logic dut (.*);

    int  failures = 0;
    int  unknown_outputs = 0;
    int  checks = 0;
    int  fired = 0;
    real level = 0.0;                 // input in LSB from mid-scale
    real sampled = 0.0;
    real last_ready_fall = 0.0;
    real done_rise = 0.0;

    // SAMPLE SWITCHES
    always @(posedge START) begin
        #0.2 HOLD_P = 1'b0;
        HOLD_N = 1'b0;
    end

    always @(negedge START) begin
        sampled = level;
        #SWITCH;
        if (!START) begin
            HOLD_P = 1'b1;
            HOLD_N = 1'b1;
        end
    end

    // READY DETECTOR
    // The continuous assignment is inertial, so a HOLDOFF low pulse shorter
    // than TD never reaches SETTLED.
    wire ready   = OUTP | OUTN;
    wire holdoff = ready | ~RUN;
    wire stretched;
    assign #(FAST, TD) stretched = holdoff;
    assign SETTLED = ~stretched;
    wire clkc = SETTLED & FIRE;

    always @(negedge ready) last_ready_fall = $realtime;
    always @(posedge DONE) done_rise = $realtime;

    // COMPARATOR
    function automatic real dac_offset();
        real total = 0.0;
        for (int m = 0; m < 9; m++)
            total += (real'(DP[m]) - real'(DN[m])) * (2.0 ** m);
        return total;
    endfunction

    always @(posedge clkc) begin
        fired++;
        #DECIDE;
        if (clkc) begin
            if (sampled - dac_offset() > 0.0) OUTP = 1'b1;
            else                              OUTN = 1'b1;
        end
    end

    always @(negedge clkc) begin
        #RESET;
        if (!clkc) begin
            OUTP = 1'b0;
            OUTN = 1'b0;
        end
    end

    // DAC GLITCH MONITOR
    // Each control rises at most once a period or reset and never while tracking.
    logic [17:0] dac_last = '0;
    logic [17:0] dac_risen = '0;
    int          dac_glitches = 0;

    always @(posedge START or negedge RST_N) dac_risen = '0;

    always @(DP, DN) begin
        logic [17:0] dac_now;
        dac_now = {DP, DN};
        for (int bit_index = 0; bit_index < 18; bit_index++)
            if (dac_now[bit_index] === 1'b1 && dac_last[bit_index] !== 1'b1) begin
                if (START || dac_risen[bit_index]) begin
                    dac_glitches++;
                    $display("FAIL %t: DAC control %0d rose again or while tracking", $realtime, bit_index);
                end
                dac_risen[bit_index] = 1'b1;
            end
        dac_last = dac_now;
    end

    // CHECKS
    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    task automatic expect_known(input string what);
        logic [31:0] outputs = {RUN, FIRE, DP, DN, CODE, DONE, TEST_OUT};
        int count = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) count++;
        unknown_outputs += count;
        expect_true(count == 0, $sformatf("%s: %0d unknown output bits in %b", what, count, outputs));
    endtask

    function automatic logic [17:0] test_mask(input logic [9:0] code);
        logic [8:0] dp, dn;
        for (int m = 0; m < 9; m++) begin
            dp[m] = (|(code & ((10'd2 << m) - 10'd1))) &  code[m + 1];
            dn[m] = (|(code & ((10'd2 << m) - 10'd1))) & ~code[m + 1];
        end
        return {dp, dn};
    endfunction

    // One period, START rising at its beginning. The mode changes while
    // tracking, and a short low time abandons the conversion.
    task automatic period(input real input_level, input real low_time,
                          input logic test_enable = 1'b0, input logic [9:0] test_code = '0);
        level = input_level;
        START = 1'b1;
        #1;
        TEST_EN = test_enable;
        TEST_CODE = test_code;
        expect_true(!DONE, "DONE falls when START rises");
        expect_true(DP == '0 && DN == '0, "DAC controls clear while tracking");
        #(TRACK - 1.0);
        fired = 0;
        START = 1'b0;
        #(low_time);
    endtask

    task automatic convert(input int code);
        period(real'(code) - 511.5, PERIOD - TRACK);
        expect_true(DONE, $sformatf("DONE after converting %0d", code));
        expect_true(CODE == 10'(code), $sformatf("CODE %0d, expected %0d", CODE, code));
        expect_true(fired == 10, $sformatf("%0d comparisons for code %0d, expected 10", fired, code));
        expect_true(RUN && !FIRE, "RUN high and FIRE low after the conversion");
        expect_true(done_rise - last_ready_fall >= TD - 0.01,
                    $sformatf("DONE %.2f ns after the last READY, expected TD", done_rise - last_ready_fall));
        expect_true({DP, DN} == {9'(code >> 1), ~9'(code >> 1)},
                    $sformatf("DAC controls %b %b at the end of code %0d", DP, DN, code));
        expect_known($sformatf("after code %0d", code));
    endtask

    task automatic hold_test(input int code, input real input_level);
        logic [9:0] held = CODE;
        logic [17:0] masks = test_mask(10'(code));
        int threshold = code == 0 ? 0 : code - 512;
        period(input_level, SWITCH + 2.0, 1'b1, 10'(code));
        expect_true({DP, DN} == masks, $sformatf("test %0d: DAC controls %b %b, expected %b",
                                                 code, DP, DN, masks));
        #(PERIOD - TRACK - SWITCH - 2.0);
        expect_true({DP, DN} == masks, $sformatf("test %0d: DAC controls moved to %b %b", code, DP, DN));
        expect_true(fired == 1, $sformatf("test %0d: %0d comparisons, expected 1", code, fired));
        expect_true(DONE, $sformatf("test %0d: DONE", code));
        expect_true(TEST_OUT == (input_level > threshold),
                    $sformatf("test %0d at %.1f LSB: TEST_OUT %b", code, input_level, TEST_OUT));
        expect_true(CODE == held, $sformatf("test %0d: CODE moved", code));
        expect_known($sformatf("test %0d", code));
    endtask

    task automatic wait_done(input string what);
        fork
            wait (DONE);
            #(PERIOD - TRACK - SWITCH);
        join_any
        disable fork;
        expect_true(DONE, $sformatf("%s: DONE", what));
    endtask

    // The mode pins change 20 ns after DONE, with START still low. Nothing of
    // the finished conversion may move, and the comparator fires no more.
    task automatic mode_change_after_done(input real input_level, input logic test_enable,
                                          input logic [9:0] test_code);
        real sample_time;
        logic [9:0] code_done;
        logic test_out_done;
        int fired_done;
        string what = test_enable ? "TEST_EN falling after a test DONE"
                                  : "TEST_EN rising after a normal DONE";
        period(input_level, 0.0, test_enable, test_code);
        sample_time = $realtime;
        wait_done(what);
        #20;
        code_done = CODE;
        test_out_done = TEST_OUT;
        fired_done = fired;
        TEST_EN = ~test_enable;
        TEST_CODE = ~test_code;
        #(PERIOD - TRACK - ($realtime - sample_time));
        expect_true(fired == fired_done && fired == (test_enable ? 1 : 10),
                    $sformatf("%s: %0d comparisons", what, fired));
        expect_true(CODE == code_done && TEST_OUT == test_out_done && DONE,
                    $sformatf("%s: CODE %0d, TEST_OUT %b, DONE %b moved", what, CODE, TEST_OUT, DONE));
        expect_known(what);
    endtask

    // SEQUENCE
    initial begin
        // Reset with the flip-flops still unknown
        $timeformat(-9, 1, " ns", 8);
        #1 START = 1'b1;
        #1 RST_N = 1'b0;
        #18;
        expect_known("reset");
        RST_N = 1'b1;
        #(PERIOD - 20.0);
        expect_known("after reset");

        convert(513);
        convert(0);
        convert(1023);
        convert(342);

        // Abandoned conversion, then a clean one
        period(300.0 - 511.5, 40.0);
        expect_true(!DONE, "no DONE from an abandoned conversion");
        expect_true(CODE == 10'd342, "CODE held through an abandoned conversion");
        convert(682);

        hold_test(768, 256.5);
        hold_test(768, 255.5);
        hold_test(512, 0.5);
        hold_test(512, -0.5);
        hold_test(256, -255.5);
        hold_test(256, -256.5);
        hold_test(128, -383.5);
        hold_test(128, -384.5);
        hold_test(0, 0.5);
        hold_test(0, -0.5);

        convert(513);

        // Mode changes during a conversion
        mode_change_after_done(256.5, 1'b1, 10'd768);
        expect_true(TEST_OUT, "test 768 above its transition");
        mode_change_after_done(-200.5, 1'b0, 10'd0);
        expect_true(CODE == 10'd311, $sformatf("CODE %0d after converting 311", CODE));
        convert(513);

        // Reset released with START low: no sample, so no conversion
        START = 1'b1;
        #(TRACK);
        START = 1'b0;
        #5;
        RST_N = 1'b0;
        #5;
        RST_N = 1'b1;
        fired = 0;
        #200;
        expect_true(!DONE && !RUN && fired == 0,
                    $sformatf("reset released with START low: DONE %b, RUN %b, %0d comparisons", DONE, RUN, fired));
        expect_known("reset released with START low");
        convert(700);

        // Reset in the middle of a conversion
        period(100.0 - 511.5, 30.0);
        RST_N = 1'b0;
        #5;
        expect_known("reset during a conversion");
        expect_true(CODE == '0 && !DONE && !TEST_OUT && !RUN, "reset clears CODE, DONE, TEST_OUT and RUN");
        RST_N = 1'b1;
        #(PERIOD - TRACK - 35.0);
        convert(1);

        expect_true(dac_glitches == 0, $sformatf("%0d DAC control glitches", dac_glitches));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0)
            $fatal(1, "sar_logic bench failed");
        $finish;
    end

endmodule
