// SAR reset check
`timescale 1ns / 1ps

module sar_reset;

    localparam real HALF_PERIOD = 5000.0;
    localparam real SETTLE = 1000.0;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       keep;
    wire  [6:0] segment;
    wire  [6:0] fine_trial;
    wire  [2:0] coarse;
    wire  [6:0] fine;
    wire        done;
    integer     checks = 0;

    hescap_sar dut (.*);

    function automatic integer unknown_bits();
        logic [24:0] outputs;
        integer count = 0;
        outputs = {done, fine, coarse, fine_trial, segment};
        for (int k = 0; k < 25; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count++;
        return count;
    endfunction

    // Count the unknown output bits, one numbered line a check
    task automatic check(input string name);
        checks++;
        $display("check %0d (%s): unknown %0d of 25, outputs %b", checks, name, unknown_bits(),
                 {done, fine, coarse, fine_trial, segment});
    endtask

    // Run whole clock periods from CLK low, checking after each rise and each fall. Each period ends
    // a little after the fall, so that the inputs change away from both edges.
    task automatic periods(input integer count, input string name);
        repeat (count) begin
            #(HALF_PERIOD - SETTLE) clk = 1'b1;
            #SETTLE check({name, ", CLK high"});
            #(HALF_PERIOD - SETTLE) clk = 1'b0;
            #SETTLE check({name, ", CLK low"});
        end
    endtask

    initial begin
        // Leave every input undriven at power-up
        clk = 1'bz;
        rst_n = 1'bz;
        start = 1'bz;
        keep = 1'bz;
        #100 $display("before reset: unknown %0d of 25 (not counted)", unknown_bits());

        // Reset asserted with CLK, START and KEEP undriven, then unknown
        rst_n = 1'b0;
        #100 check("reset, inputs undriven");
        clk = 1'bx;
        start = 1'bx;
        keep = 1'bx;
        #100 check("reset, inputs unknown");

        // Reset asserted with CLK running and START and KEEP unknown
        clk = 1'b0;
        periods(3, "reset, CLK running");

        // Reset asserted with CLK stopped high, then low
        #HALF_PERIOD clk = 1'b1;
        #(4 * HALF_PERIOD) check("reset, CLK stopped high");
        clk = 1'b0;
        #(4 * HALF_PERIOD) check("reset, CLK stopped low");

        // Release while CLK is low, with START and KEEP known
        start = 1'b0;
        keep = 1'b0;
        #SETTLE rst_n = 1'b1;
        #SETTLE check("released");
        periods(3, "idle after release");

        // KEEP is unknown until the comparator's first strobe, and the idle SAR ignores it
        keep = 1'bx;
        periods(2, "idle, KEEP not yet strobed");

        // One conversion with known decisions, alternately kept and rejected, and its result
        keep = 1'b1;
        start = 1'b1;
        periods(1, "start");
        start = 1'b0;
        repeat (10) begin
            periods(1, "converting");
            keep = ~keep;
        end
        periods(2, "result");

        // Reset asserted in the middle of a conversion, away from the CLK edges
        start = 1'b1;
        periods(4, "second conversion");
        start = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #SETTLE check("reset during a conversion");
        periods(2, "reset after a conversion");
        rst_n = 1'b1;
        periods(2, "idle after the second release");

        $display("sar_reset checks = %0d", checks);
        $finish;
    end

endmodule
