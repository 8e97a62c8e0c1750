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
    logic [9:0] test_code;
    logic [9:0] p, n;        // decision pairs, index 0 decides the MSB
    logic [9:0] decided;
    logic [9:0] armed;       // the decision before each bit is in
    logic       finished;
    logic       hold;
    logic       strobe;
    logic       code_strobe;
    logic       test_strobe;
    logic       done_clock;
    logic [8:0] mask;        // the test code has a bit set at or below m
    logic       test_hold;
    logic [8:0] test_p, test_n;

    assign clear_n = RST_N & ~START;

    // MODE REGISTER
    // The test pins are taken at the sample edge, so a tester that changes
    // them during a conversion cannot reach the loop, the DAC or the results.
    always_ff @(negedge START or negedge RST_N)
        if (!RST_N) begin
            sampled   <= 1'b0;
            test_mode <= 1'b0;
            test_code <= '0;
        end else begin
            sampled   <= 1'b1;
            test_mode <= TEST_EN;
            test_code <= TEST_CODE;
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
    assign finished = test_mode ? decided[0] : decided[9];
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

    // Clock DONE one gate after the CODE register, so that CODE is in place
    // when DONE rises.
    sar_clock_or done_gate (.a(code_strobe), .b(test_strobe), .y(done_clock));

    always_ff @(posedge done_clock or negedge clear_n)
        if (!clear_n) DONE <= 1'b0;
        else          DONE <= 1'b1;

    always_ff @(posedge code_strobe or negedge RST_N)
        if (!RST_N) CODE <= '0;
        else
            for (int i = 0; i < 10; i++)
                CODE[9 - i] <= p[i];

    always_ff @(posedge test_strobe or negedge RST_N)
        if (!RST_N) TEST_OUT <= 1'b0;
        else        TEST_OUT <= p[0];

    // DAC CONTROLS
    // In test mode the DAC stands as at the comparison of TEST_CODE against
    // the code below it.
    assign test_hold = test_mode & hold & sampled;

    // The test decision lands in p[0] and n[0], so a multiplexer keeps it off
    // the MSB. The lower decisions stay clear in test mode and need none.
    for (genvar m = 0; m < 9; m++) begin : dac
        assign mask[m]   = |test_code[m:0];
        assign test_p[m] = test_hold & mask[m] &  test_code[m + 1];
        assign test_n[m] = test_hold & mask[m] & ~test_code[m + 1];

        if (m == 8) begin : msb
            assign DP[m] = test_mode ? test_p[m] : p[8 - m];
            assign DN[m] = test_mode ? test_n[m] : n[8 - m];
        end else begin : lower
            assign DP[m] = test_p[m] | p[8 - m];
            assign DN[m] = test_n[m] | n[8 - m];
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
