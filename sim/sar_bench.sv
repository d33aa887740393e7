// SAR bench around the model
`timescale 1ns / 1ps

module sar_bench;

    localparam time PERIOD = 10us;
    localparam real UNIT_FF = 10.0;
    localparam int STEP = 116;
    localparam int FULL_SCALE = 939;
    localparam int CONVERSION_PERIODS = 11;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    real        CSENS_FF = 0.0;
    logic [2:0] COARSE;
    logic [6:0] FINE;
    logic       DONE;

    bit         clock_running = 1'b1;
    int         rises = 0;
    int         checks = 0;
    int         failures = 0;

    // Sensors in fine units
    real        back_to_back [0:5] = '{300.2, 812.7, 0.2, 939.6, 464.4, 115.7};
    real        past_span [0:3] = '{939.3, 945.0, 1200.0, 5000.0};
    real        around_step [0:5] = '{-0.7, -0.3, 0.3, 0.7, 5.2, 5.8};

    hescap_model model (.*);

    // Clock that can be held in either phase
    always begin
        #(PERIOD / 2);
        if (clock_running)
            CLK = ~CLK;
    end

    always @(posedge CLK)
        rises++;

    // Expected results, from the sensor in fine units
    function automatic int expected_code(input real units);
        int code;
        code = int'($floor(units + 0.5));
        if (code < 0)
            return 0;
        return (code > FULL_SCALE) ? FULL_SCALE : code;
    endfunction

    // The coarse search tries each step with the fine array at 6 units
    function automatic int expected_coarse(input real units);
        int coarse;
        coarse = 0;
        for (int k = 1; k <= 7; k++)
            if (STEP * k + 6 < units + 0.5)
                coarse = k;
        return coarse;
    endfunction

    function automatic int code_now();
        return STEP * COARSE + FINE;
    endfunction

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic check_code(input string name, input real units);
        check(name, code_now() == expected_code(units) && COARSE == expected_coarse(units),
              $sformatf("%0.2f units gives COARSE %0d FINE %0d (code %0d), expected code %0d with COARSE %0d",
                        units, COARSE, FINE, code_now(), expected_code(units), expected_coarse(units)));
    endtask

    task automatic check_cleared(input string name);
        check(name, COARSE === 3'd0 && FINE === 7'd0 && DONE === 1'b0,
              $sformatf("COARSE %b FINE %b DONE %b, expected all clear", COARSE, FINE, DONE));
    endtask

    // Wait some periods, DONE and the code held
    task automatic check_held(input string name, input int periods, input int code);
        repeat (periods) @(negedge CLK);
        check(name, DONE === 1'b1 && code_now() == code,
              $sformatf("DONE %b and code %0d %0d periods later, expected DONE 1 and code %0d",
                        DONE, code_now(), periods, code));
    endtask

    // Wait for DONE to rise within a number of clock periods
    task automatic wait_done(input string name, input int periods, output bit risen);
        risen = 1'b0;
        fork
            begin
                @(posedge DONE);
                risen = 1'b1;
            end
            #(PERIOD * periods);
        join_any
        disable fork;
        check(name, risen, $sformatf("DONE did not rise within %0d periods", periods));
        #1ns;
    endtask

    // Convert with one START pulse and check the code
    task automatic convert(input string name, input real units);
        bit risen;
        CSENS_FF = units * UNIT_FF;
        @(negedge CLK) START = 1'b1;
        @(negedge CLK) START = 1'b0;
        wait_done(name, CONVERSION_PERIODS + 1, risen);
        if (risen)
            check_code(name, units);
    endtask

    initial begin
        bit risen;
        int first_rise;
        int started;
        int held;
        realtime last_done;
        real units;
        string name;

        // Back to back from the release of RST_N, START held high
        $display("case back_to_back");
        START = 1'b1;
        CSENS_FF = back_to_back[0] * UNIT_FF;
        #(PERIOD * 2 + PERIOD / 5) RST_N = 1'b1;
        first_rise = rises + 1;
        foreach (back_to_back[i]) begin
            name = $sformatf("back_to_back %0d", i);
            wait_done(name, CONVERSION_PERIODS + 1, risen);
            if (!risen)
                break;
            check_code(name, back_to_back[i]);

            // Change the sensor before the first strobe of the next conversion
            if (i < $size(back_to_back) - 1)
                CSENS_FF = back_to_back[i + 1] * UNIT_FF;
            else
                START = 1'b0;

            if (i == 0)
                check({name, " length"}, rises - first_rise + 1 == CONVERSION_PERIODS,
                      $sformatf("DONE rose at rise %0d after the release", rises - first_rise + 1));
            else
                check({name, " length"}, $realtime - last_done == PERIOD * CONVERSION_PERIODS,
                      $sformatf("%0.1f us from the DONE before", ($realtime - last_done) / 1us));
            last_done = $realtime;
            @(posedge CLK) #1ns;
            check({name, " DONE"}, DONE === (i == $size(back_to_back) - 1),
                  $sformatf("DONE %b one period after the end", DONE));
        end

        // DONE and the code hold until the next START
        held = code_now();
        check_held("done_held", 6, held);

        // START during a conversion is ignored, up to its last rise
        $display("case start_pulsed");
        CSENS_FF = 652.6 * UNIT_FF;
        @(negedge CLK) START = 1'b1;
        @(negedge CLK) START = 1'b0;
        started = rises;
        for (int period = 1; period <= CONVERSION_PERIODS; period++) begin
            if (period > 1) begin
                START = (period == 3 || period == 7 || period == 8 || period == CONVERSION_PERIODS);
                @(negedge CLK);
            end
            if (period < CONVERSION_PERIODS)
                check($sformatf("start_pulsed period %0d", period), DONE === 1'b0 && code_now() == held,
                      $sformatf("DONE %b and code %0d in period %0d, expected DONE 0 and the last code %0d",
                                DONE, code_now(), period, held));
        end
        START = 1'b0;
        check("start_pulsed length", DONE === 1'b1 && rises - started + 1 == CONVERSION_PERIODS,
              $sformatf("DONE %b after %0d rises", DONE, rises - started + 1));
        check_code("start_pulsed", 652.6);
        check_held("start_pulsed idle", 4, code_now());

        // RST_N clears the outputs at once, mid-conversion and after it
        $display("case reset");
        CSENS_FF = 700.3 * UNIT_FF;
        @(negedge CLK) START = 1'b1;
        @(negedge CLK) START = 1'b0;
        repeat (4) @(posedge CLK);
        #(PERIOD / 4) RST_N = 1'b0;
        #1ns check_cleared("reset mid-conversion");
        START = 1'b1;
        repeat (3) @(negedge CLK);
        check_cleared("reset held");
        START = 1'b0;
        #(PERIOD / 4) RST_N = 1'b1;
        convert("reset next conversion", 212.6);
        @(posedge CLK) #(PERIOD / 5) RST_N = 1'b0;
        #1ns check_cleared("reset after DONE");
        @(negedge CLK) RST_N = 1'b1;
        convert("reset second conversion", 87.4);

        // A clock held low, then high, mid-conversion
        $display("case clock_stopped");
        for (int held_high = 0; held_high <= 1; held_high++) begin
            name = held_high ? "clock_stopped high" : "clock_stopped low";
            units = held_high ? 348.6 : 583.4;
            CSENS_FF = units * UNIT_FF;
            @(negedge CLK) START = 1'b1;
            @(negedge CLK) START = 1'b0;
            started = rises;
            repeat (3 + 2 * held_high) @(posedge CLK);
            if (!held_high)
                @(negedge CLK);
            #(PERIOD / 4) clock_running = 1'b0;
            #(PERIOD * 50);
            check({name, " DONE"}, DONE === 1'b0, "DONE rose while the clock was held");
            clock_running = 1'b1;
            wait_done(name, CONVERSION_PERIODS, risen);
            if (!risen)
                continue;
            check_code(name, units);
            check({name, " length"}, rises - started + 1 == CONVERSION_PERIODS,
                  $sformatf("DONE rose at rise %0d", rises - started + 1));
        end

        // Past the span the code holds full scale
        $display("case past_span");
        foreach (past_span[i])
            convert($sformatf("past_span %0.1f", past_span[i]), past_span[i]);

        // Both sides of each coarse step, its coarse decision and its fine MSB
        $display("case coarse_boundaries");
        for (int k = 1; k <= 7; k++)
            foreach (around_step[i]) begin
                units = STEP * k + around_step[i];
                convert($sformatf("coarse_boundary %0d at %0.1f", k, units), units);
            end
        for (int k = 0; k <= 7; k++) begin
            convert($sformatf("fine_msb %0d low", k), STEP * k + 63.2);
            convert($sformatf("fine_msb %0d high", k), STEP * k + 63.8);
        end

        // Ends of the span
        $display("case span_ends");
        convert("span_end 0.0", 0.0);
        convert("span_end 0.3", 0.3);
        convert("span_end 0.7", 0.7);
        convert("span_end 938.3", 938.3);
        convert("span_end 938.7", 938.7);

        $display("sar_bench end: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
