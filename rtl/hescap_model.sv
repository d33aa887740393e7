// Hescap real-number model
`timescale 1ns / 1ps

package hescap_model_text;

    // Read the next line that holds more than a comment, and count the lines read
    // SystemVerilog strings have no escape for a carriage return, so it is given as 8'h0d.
    task automatic next_line(input int file, output string line, inout int number, output bit found);
        int cut;
        found = 1'b0;
        while (!found && $fgets(line, file)) begin
            number++;
            cut = line.len();
            for (int i = line.len() - 1; i >= 0; i--)
                if (line[i] == "#" || line[i] == "\n" || line[i] == 8'h0d)
                    cut = i;
            line = line.substr(0, cut - 1);
            for (int i = 0; i < line.len(); i++)
                if (line[i] != " " && line[i] != "\t")
                    found = 1'b1;
        end
    endtask

endpackage

module hescap_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  real        CSENS_FF,
    output logic [2:0] COARSE,
    output logic [6:0] FINE,
    output logic       DONE
);

    import hescap_model_text::*;

    localparam int COUNT = 21;
    string names [0:COUNT-1] = '{
        "vref", "fine0", "fine1", "fine2", "fine3", "fine4", "fine5", "fine6",
        "segment0", "segment1", "segment2", "segment3", "segment4", "segment5", "segment6",
        "half", "cf", "stray_vg", "parasitic", "gain", "shift"};

    // Converter parameters, capacitances in fF
    real vref;
    real fine_ff [0:6];
    real segment_ff [0:6];
    real half_ff;
    real cf_ff;
    real stray_vg_ff;
    real parasitic_ff;
    real gain;
    real shift_mv;

    logic [6:0] segment;
    logic [6:0] fine_trial;
    logic       keep = 1'b0;
    real        residue = 0.0;

    hescap_sar sar (
        .clk        (CLK),
        .rst_n      (RST_N),
        .start      (START),
        .keep       (keep),
        .segment    (segment),
        .fine_trial (fine_trial),
        .coarse     (COARSE),
        .fine       (FINE),
        .done       (DONE)
    );

    // Residue (OUTN - OUTP)/2 settled at the strobe, in V
    function automatic real settled_residue(input logic [6:0] segments, input logic [6:0] fines,
                                            input real csens);
        real c_trial, c_vg, loop_gain;

        // Sum the trial capacitance and the capacitance on VG
        c_trial = 0.0;
        c_vg = stray_vg_ff + csens + half_ff + parasitic_ff;
        for (int i = 0; i < 7; i++) begin
            c_vg += fine_ff[i] + segment_ff[i];
            if (fines[i])
                c_trial += fine_ff[i];
            if (segments[i])
                c_trial += segment_ff[i];
        end

        loop_gain = gain / 2.0 * cf_ff / (c_vg + cf_ff);
        return vref * (csens + half_ff - c_trial) / cf_ff * loop_gain / (1.0 + loop_gain) + shift_mv * 1e-3;
    endfunction

    // Strobe
    // Each vector is tested on its own, because Icarus 13 reports every concatenation as unknown.
    always @(negedge CLK) begin
        if ($isunknown(segment) || $isunknown(fine_trial)) begin
            keep <= 1'bx;
        end else begin
            // A trial is kept when OUTP is at or below OUTN, a residue of zero included
            residue = settled_residue(segment, fine_trial, CSENS_FF);
            keep <= (residue >= 0.0);
        end
    end

    // Read the parameter file before the first strobe
    initial begin : read_parameters
        string path, line, name, rest;
        real value;
        real values [0:COUNT-1];
        bit found [0:COUNT-1];
        bit found_line;
        int file, number, index;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "hescap_model: no +parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hescap_model: cannot open %s", path);
        foreach (found[i])
            found[i] = 1'b0;

        number = 0;
        forever begin
            next_line(file, line, number, found_line);
            if (!found_line)
                break;
            if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
                $fatal(1, "%s line %0d: expected a name and a number, read '%s'", path, number, line);

            index = -1;
            foreach (names[i])
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
            if (found[index])
                $fatal(1, "%s line %0d: %s is given twice", path, number, name);
            found[index] = 1'b1;
            values[index] = value;
        end
        $fclose(file);

        foreach (found[i])
            if (!found[i])
                $fatal(1, "%s: no value for %s", path, names[i]);

        vref = values[0];
        for (int i = 0; i < 7; i++) begin
            fine_ff[i] = values[1 + i];
            segment_ff[i] = values[8 + i];
        end
        half_ff = values[15];
        cf_ff = values[16];
        stray_vg_ff = values[17];
        parasitic_ff = values[18];
        gain = values[19];
        shift_mv = values[20];

        if (!(vref > 0.0 && cf_ff > 0.0 && gain > 0.0))
            $fatal(1, "%s: vref, cf and gain must be positive", path);
    end

endmodule
