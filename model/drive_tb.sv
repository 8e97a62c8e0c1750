// Drives the converter model with the timing of the transistor benches and logs each result.
`timescale 1ns / 1fs

module drive_tb;

    localparam real LEAD_NS = 20.0;
    localparam real EDGE_NS = 1.0;
    localparam real RESET_NS = 30.5;
    localparam real INPUT_STEP_NS = 1.0;
    localparam real PI = 3.14159265358979323846;

    real vinp, vinn;
    real vrefp, vrefn, vdd, vss;
    logic       start = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic [9:0] test_code = '0;
    logic [9:0] code;
    logic       done;
    logic       test_out;

    bukrin_adc dut (
        .VINP(vinp), .VINN(vinn), .VREFP(vrefp), .VREFN(vrefn), .VDD(vdd), .VSS(vss),
        .START(start), .RST_N(rst_n), .TEST_EN(test_en), .TEST_CODE(test_code),
        .CODE(code), .DONE(done), .TEST_OUT(test_out)
    );

    // SETTINGS
    integer count;
    real period_ns = 250.0;
    real track_ns = 60.0;
    real vcm;
    real sine_amplitude_v, sine_hz;
    logic sine;
    string levels_file, codes_file, decisions_file;
    real levels [];
    integer codes_handle;
    integer decisions_handle = 0;

    initial begin
        integer levels_handle, scanned, test_value;
        real level;
        real read_levels [$];

        if (!$value$plusargs("drive_count=%d", count) || count < 1)
            $fatal(1, "drive_tb: +drive_count=N is required");
        if (!$value$plusargs("drive_codes=%s", codes_file))
            $fatal(1, "drive_tb: +drive_codes=FILE is required");
        if (!$value$plusargs("drive_vref=%f", vrefp)
            || !$value$plusargs("drive_vcm=%f", vcm)
            || !$value$plusargs("drive_vdd=%f", vdd))
            $fatal(1, "drive_tb: +drive_vref, +drive_vcm and +drive_vdd are required");
        vrefn = 0.0;
        vss = 0.0;
        void'($value$plusargs("drive_period_ns=%f", period_ns));
        void'($value$plusargs("drive_track_ns=%f", track_ns));
        if (track_ns <= EDGE_NS || period_ns <= track_ns)
            $fatal(1, "drive_tb: a track of %g ns in a period of %g ns", track_ns, period_ns);

        sine = $value$plusargs("drive_sine_amplitude=%f", sine_amplitude_v);
        if (sine) begin
            if (!$value$plusargs("drive_sine_hz=%f", sine_hz))
                $fatal(1, "drive_tb: +drive_sine_hz is required with a sine");
        end else begin
            if (!$value$plusargs("drive_levels=%s", levels_file))
                $fatal(1, "drive_tb: either +drive_sine_amplitude or +drive_levels=FILE");
            levels_handle = $fopen(levels_file, "r");
            if (levels_handle == 0)
                $fatal(1, "drive_tb: cannot open %s", levels_file);
            while (!$feof(levels_handle)) begin
                scanned = $fscanf(levels_handle, "%f\n", level);
                if (scanned != 1)
                    $fatal(1, "drive_tb: unreadable level in %s", levels_file);
                read_levels.push_back(level);
            end
            $fclose(levels_handle);
            if (read_levels.size() != count)
                $fatal(1, "drive_tb: %0d levels in %s, expected %0d", read_levels.size(), levels_file, count);
            levels = new[count];
            foreach (read_levels[i]) levels[i] = read_levels[i];
        end

        if ($value$plusargs("drive_test_code=%d", test_value)) begin
            test_en = 1'b1;
            test_code = test_value[9:0];
        end

        codes_handle = $fopen(codes_file, "w");
        if (codes_handle == 0)
            $fatal(1, "drive_tb: cannot write %s", codes_file);
        if ($value$plusargs("drive_decisions=%s", decisions_file)) begin
            decisions_handle = $fopen(decisions_file, "w");
            if (decisions_handle == 0)
                $fatal(1, "drive_tb: cannot write %s", decisions_file);
        end
    end

    // INPUT
    // Level k stands from its track phase on, reached by a 1 ns ramp from level k - 1.
    function automatic real difference_at(input real time_ns);
        real index_real, into_ns;
        int index;
        if (sine)
            return sine_amplitude_v * $sin(2.0 * PI * sine_hz * time_ns * 1.0e-9);
        if (time_ns < LEAD_NS + period_ns)
            return levels[0];
        index = $rtoi((time_ns - LEAD_NS) / period_ns);
        if (index >= count)
            return levels[count - 1];
        into_ns = time_ns - LEAD_NS - index * period_ns;
        if (into_ns >= EDGE_NS)
            return levels[index];
        return levels[index - 1] + (levels[index] - levels[index - 1]) * into_ns / EDGE_NS;
    endfunction

    // The source changes half a step off the model's tracking grid, which starts at START
    // rising, so every tracking step sees the input of its midpoint.
    initial begin
        real difference;
        #0;
        difference = difference_at(0.0);
        vinp = vcm + difference / 2.0;
        vinn = vcm - difference / 2.0;
        #(EDGE_NS / 2.0 + INPUT_STEP_NS / 2.0);
        forever begin
            difference = difference_at($realtime);
            vinp = vcm + difference / 2.0;
            vinn = vcm - difference / 2.0;
            #(INPUT_STEP_NS);
        end
    end

    // START AND RESET
    // Logic edges at the middle of the transistor benches' 1 ns edges.
    initial begin
        #(LEAD_NS + EDGE_NS / 2.0);
        repeat (count) begin
            start = 1'b1;
            #(track_ns);
            start = 1'b0;
            #(period_ns - track_ns);
        end
    end

    // The sequencer's resets act on falling edges, so RST_N starts unknown and falls once every
    // process waits on it.
    initial begin
        #0.001;
        rst_n = 1'b0;
        #(RESET_NS - 0.001);
        rst_n = 1'b1;
    end

    // RESULTS
    // The first decision of a conversion is the output that fires first after START falls.
    logic decided = 1'b1;

    always @(negedge start) decided = 1'b0;

    always @(posedge dut.READY) begin
        if (!decided && decisions_handle != 0)
            $fdisplay(decisions_handle, "%0.4f %0d", $realtime, dut.OUTP);
        decided = 1'b1;
    end

    // CODE is read a moment after DONE rises, so that its register has certainly loaded.
    always @(posedge done) begin
        real rise_ns;
        rise_ns = $realtime;
        #0.001;
        $fdisplay(codes_handle, "%0.4f %0d %0d", rise_ns, code, test_out);
    end

    initial begin
        #(LEAD_NS + count * period_ns);
        $fclose(codes_handle);
        if (decisions_handle != 0)
            $fclose(decisions_handle);
        $finish;
    end

endmodule
