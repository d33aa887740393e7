// Hescap model runner
`timescale 1ns / 1ps

module hescap_model_run;

    import hescap_model_text::*;

    localparam time PERIOD = 10us;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b1;
    real        CSENS_FF = 0.0;
    logic [2:0] COARSE;
    logic [6:0] FINE;
    logic       DONE;
    real        sensors [$];

    hescap_model model (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    initial begin
        string path, line, rest;
        real value;
        int file, number;
        bit found;

        // Read the sensor capacitances
        if (!$value$plusargs("sensors=%s", path))
            $fatal(1, "hescap_model_run: no +sensors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hescap_model_run: cannot open %s", path);
        number = 0;
        forever begin
            next_line(file, line, number, found);
            if (!found)
                break;
            if ($sscanf(line, "%f %s", value, rest) != 1)
                $fatal(1, "%s line %0d: expected one capacitance in fF, read '%s'", path, number, line);
            sensors.push_back(value);
        end
        $fclose(file);
        if (sensors.size() == 0)
            $fatal(1, "%s: no sensor capacitance", path);

        // Release RST_N in the low phase, START held high
        #(PERIOD * 6 / 5) RST_N = 1'b1;

        // Convert back to back, the sensor changed just after DONE rises
        foreach (sensors[i]) begin
            CSENS_FF = sensors[i];
            fork
                @(posedge DONE);
                begin
                    #(PERIOD * 12);
                    $fatal(1, "hescap_model_run: no DONE within 12 periods of conversion %0d", i);
                end
            join_any
            disable fork;
            #1ns;
            $display("code %0.6f %0d %0d %0d", CSENS_FF, COARSE, FINE, 116 * COARSE + FINE);
        end
        $finish;
    end

endmodule
