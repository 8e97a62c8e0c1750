// Prints the model's decision time at each overdrive given as a plusarg.
`timescale 1ns / 1fs

module decision_tb;

    real zero = 0.0;
    logic [9:0] code;
    logic done, test_out;

    bukrin_adc dut (
        .VINP(zero), .VINN(zero), .VREFP(zero), .VREFN(zero), .VDD(zero), .VSS(zero),
        .START(1'b0), .RST_N(1'b0), .TEST_EN(1'b0), .TEST_CODE(10'd0),
        .CODE(code), .DONE(done), .TEST_OUT(test_out)
    );

    initial begin
        real overdrive;
        #1;
        for (int k = 0; k < 8; k++)
            if ($value$plusargs($sformatf("overdrive_%0d=%%f", k), overdrive))
                $display("decision %g %.6f", overdrive, dut.decision_ns(overdrive));
        $finish;
    end

endmodule
