// Self-timed bit sequencer, result register and DAC-hold test mode of the SAR converter.
module sar_logic (
    input  logic       START,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [9:0] TEST_CODE,
    input  logic       OUTP,
    input  logic       OUTN,
    input  logic       SETTLED,
    input  logic       HOLD_P,
    input  logic       HOLD_N,
    output logic       RUN,
    output logic       FIRE,
    output logic [8:0] DP,
    output logic [8:0] DN,
    output logic [9:0] CODE,
    output logic       DONE,
    output logic       TEST_OUT
);

    logic       clear_n;
    logic       sampled;     // a sample edge since the last reset
    logic       test_mode;
    logic [8:0] code_high;   // TEST_CODE switches the half of DAC bit m high
    logic [8:0] code_low;
    logic [8:0] test_high;   // the same, registered with TEST_EN
    logic [8:0] test_low;
    logic [9:0] p, n;        // decision pairs, index 0 decides the MSB
    logic [9:0] decided;
    logic [9:0] armed;       // the decision before each bit is in
    logic       finished;
    logic       hold;
    logic       strobe;
    logic       code_strobe;
    logic       test_strobe;
    logic       code_done;   // the result strobe has loaded CODE
    logic       test_done;
    logic       done_any;
    localparam int DONE_STAGES = 3;
    logic [DONE_STAGES - 1:0] done_chain;   // DONE's registers, each clocked by the one before

    assign clear_n = RST_N & ~START;

    // TEST CODE DECODE
    // In test mode the DAC stands as at the comparison of TEST_CODE against
    // the code below it: bit m switches once the code has a bit set at or
    // below m, to the side of the code's next bit up.
    for (genvar m = 0; m < 9; m++) begin : decode
        assign code_high[m] = |TEST_CODE[m:0] &  TEST_CODE[m + 1];
        assign code_low[m]  = |TEST_CODE[m:0] & ~TEST_CODE[m + 1];
    end

    // MODE REGISTER
    // The test pins are taken at the sample edge, so a tester that changes
    // them during a conversion cannot reach the loop, the DAC or the results.
    // The DAC controls are registered already decoded and gated by TEST_EN,
    // so that only a clock-to-output delay and two gates lie between the
    // sample edge and the DAC.
    always_ff @(negedge START or negedge RST_N)
        if (!RST_N) begin
            sampled   <= 1'b0;
            test_mode <= 1'b0;
            test_high <= '0;
            test_low  <= '0;
        end else begin
            sampled   <= 1'b1;
            test_mode <= TEST_EN;
            test_high <= code_high & {9{TEST_EN}};
            test_low  <= code_low & {9{TEST_EN}};
        end

    // DECISIONS
    assign decided = p | n;
    assign armed   = {decided[8:0], 1'b1};

    always_ff @(posedge OUTP or negedge clear_n)
        if (!clear_n) p <= '0;
        else          p <= p | (armed & ~n);

    always_ff @(posedge OUTN or negedge clear_n)
        if (!clear_n) n <= '0;
        else          n <= n | (armed & ~p);

    // LOOP CONTROL
    // A decision is taken only once the one before it is in, so decided[9]
    // implies decided[0], and the last decision reaches FIRE through one gate
    // with no mode select in its path.
    assign finished = decided[9] | (test_mode & decided[0]);
    assign FIRE     = ~finished;
    assign hold     = HOLD_P & HOLD_N;

    // RUN stays high after the last decision, so SETTLED and the strobe stay
    // high until START rises and the result registers see a full-width clock.
    // FIRE alone stops the loop. A reset released while START is low has
    // sampled nothing, so RUN waits for the next sample edge.
    assign RUN = hold & clear_n & sampled;

    // RESULT
    // Block the strobe while a comparator output is high. Finished rises a
    // clock-to-output delay after OUTP or OUTN, which may beat SETTLED falling.
    assign strobe      = SETTLED & finished & ~(OUTP | OUTN);
    assign code_strobe = strobe & ~test_mode;
    assign test_strobe = strobe & test_mode;

    // DONE comes from a chain of registers clocked by two flags, which are
    // clocked with CODE and with TEST_OUT, so that the result is in place
    // when DONE rises. A flip-flop clocked one gate after the heavily loaded
    // strobe would see a sharper edge than the CODE register and could answer
    // first. Each register of the chain adds a clock-to-output delay, which
    // tracks the corner as the result registers' own delay does, so that a
    // receiving register has its setup time: two gates after the flags left
    // 0.11 ns at ss_cold, and one register 0.19 ns at ff_hot. The final gate
    // takes DONE down as soon as START rises.
    always_ff @(posedge code_strobe or negedge clear_n)
        if (!clear_n) code_done <= 1'b0;
        else          code_done <= 1'b1;

    always_ff @(posedge test_strobe or negedge clear_n)
        if (!clear_n) test_done <= 1'b0;
        else          test_done <= 1'b1;

    sar_clock_or done_gate (.a(code_done), .b(test_done), .y(done_any));

    always_ff @(posedge done_any or negedge clear_n)
        if (!clear_n) done_chain[0] <= 1'b0;
        else          done_chain[0] <= 1'b1;

    for (genvar stage = 1; stage < DONE_STAGES; stage++) begin : done_delay
        always_ff @(posedge done_chain[stage - 1] or negedge clear_n)
            if (!clear_n) done_chain[stage] <= 1'b0;
            else          done_chain[stage] <= 1'b1;
    end

    assign DONE = done_chain[DONE_STAGES - 1] & clear_n;

    always_ff @(posedge code_strobe or negedge RST_N)
        if (!RST_N) CODE <= '0;
        else
            for (int i = 0; i < 10; i++)
                CODE[9 - i] <= p[i];

    always_ff @(posedge test_strobe or negedge RST_N)
        if (!RST_N) TEST_OUT <= 1'b0;
        else        TEST_OUT <= p[0];

    // DAC CONTROLS
    // The registered controls are clear outside test mode and before the
    // first sample edge, so HOLD alone gates them and reaches the DAC through
    // one AND and the OR.
    // The test decision lands in p[0] and n[0], so test mode keeps it off
    // the MSB. The lower decisions stay clear in test mode.
    for (genvar m = 0; m < 9; m++) begin : dac
        if (m == 8) begin : msb
            assign DP[m] = (hold & test_high[m]) | (p[8 - m] & ~test_mode);
            assign DN[m] = (hold & test_low[m])  | (n[8 - m] & ~test_mode);
        end else begin : lower
            assign DP[m] = (hold & test_high[m]) | p[8 - m];
            assign DN[m] = (hold & test_low[m])  | n[8 - m];
        end
    end

endmodule

module sar_clock_or (
    input  logic a,
    input  logic b,
    output logic y
);
    assign y = a | b;
endmodule
