// SAR logic check against an ideal comparator
`timescale 1ns / 1ps

module sar_check;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       keep;
    logic [6:0] segment, fine_trial, fine;
    logic [2:0] coarse;
    logic       done;
    real        csens;
    integer     failures = 0;
    integer     trial_units;

    hescap_sar dut (.*);

    always #5000 clk = ~clk;

    // Compare the trial capacitance with the sensor plus the half-unit rounding capacitor
    always_comb begin
        trial_units = 116 * $countones(segment) + fine_trial;
        keep = (real'(trial_units) <= csens + 0.5);
    end

    task automatic convert(input real value, input integer expected);
        integer code;
        csens = value;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        wait (done);
        code = 116 * coarse + fine;
        if (code !== expected) begin
            $display("FAIL csens %0.2f: code %0d, expected %0d", value, code, expected);
            failures++;
        end
    endtask

    initial begin
        csens = 0;
        #12000 rst_n = 1;

        // Sweep both sides of every coarse boundary and the ends of the span
        for (int n = 0; n <= 939; n += 1) begin
            if (n % 116 <= 7 || n % 116 >= 109 || n > 925 || n < 3 || n % 37 == 0) begin
                convert(n - 0.45, (n == 0) ? 0 : n);
                convert(n + 0.45, n);
            end
        end

        // Past the span the code stays at full scale
        convert(960.0, 939);
        convert(2000.0, 939);

        // START held high gives back-to-back conversions, each with DONE
        csens = 300.2;
        @(negedge clk) start = 1;
        repeat (2) begin
            @(posedge done);
            if (116 * coarse + fine !== 300) begin
                $display("FAIL back-to-back: code %0d", 116 * coarse + fine);
                failures++;
            end
        end
        @(negedge clk) start = 0;

        // START during a conversion is ignored
        csens = 500.0;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        repeat (3) @(negedge clk);
        csens = 100.0;
        start = 1;
        @(negedge clk) start = 0;
        csens = 500.0;
        wait (done);
        if (116 * coarse + fine !== 500) begin
            $display("FAIL restart ignored: code %0d", 116 * coarse + fine);
            failures++;
        end

        // RST_N low clears the outputs and DONE
        @(negedge clk) rst_n = 0;
        #1;
        if (done !== 0 || coarse !== 0 || fine !== 0 || segment !== 0 || fine_trial !== 0) begin
            $display("FAIL reset left an output set");
            failures++;
        end

        $display("sar_check failures = %0d", failures);
        $finish;
    end

endmodule
