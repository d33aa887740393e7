// Hescap SAR control

module hescap_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       keep,
    output logic [6:0] segment,
    output logic [6:0] fine_trial,
    output logic [2:0] coarse,
    output logic [6:0] fine,
    output logic       done
);

    localparam logic [6:0] FINE_PRESET = 7'd6;
    localparam logic [3:0] LAST_STEP = 4'd10;

    // step 0 is idle; steps 1 to 3 try the coarse bits, 4 to 10 the fine bits
    logic [3:0] step;
    logic [2:0] coarse_trial;

    // Trial register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= 4'd0;
            coarse_trial <= 3'd0;
            fine_trial   <= 7'd0;
            coarse       <= 3'd0;
            fine         <= 7'd0;
            done         <= 1'b0;
        end else if (step == 4'd0) begin
            if (start) begin
                step         <= 4'd1;
                coarse_trial <= 3'b100;
                fine_trial   <= FINE_PRESET;
                done         <= 1'b0;
            end
        end else begin
            step <= (step == LAST_STEP) ? 4'd0 : step + 4'd1;

            // Take the decision of the trial that has just ended
            if (step <= 4'd3) begin
                coarse_trial <= decide_coarse(coarse_trial, step, keep);
                if (step == 4'd3)
                    fine_trial <= 7'b1000000;
            end else begin
                fine_trial <= decide_fine(fine_trial, step, keep);
            end

            // Register the result after the last fine decision
            if (step == LAST_STEP) begin
                coarse       <= coarse_trial;
                fine         <= decide_fine(fine_trial, step, keep);
                done         <= 1'b1;
                coarse_trial <= 3'd0;
                fine_trial   <= 7'd0;
            end
        end
    end

    // Thermometer decode of the coarse trial, one bit a 116-unit segment
    always_comb begin
        for (int k = 0; k < 7; k++)
            segment[k] = (coarse_trial > 3'(k));
    end

    // Clear a rejected bit and set the next one down
    function automatic logic [2:0] decide_coarse(logic [2:0] trial, logic [3:0] at, logic kept);
        logic [2:0] result;
        int bit_index;
        bit_index = 3 - int'(at);
        result = trial;
        if (!kept)
            result[bit_index] = 1'b0;
        if (bit_index > 0)
            result[bit_index - 1] = 1'b1;
        return result;
    endfunction

    function automatic logic [6:0] decide_fine(logic [6:0] trial, logic [3:0] at, logic kept);
        logic [6:0] result;
        int bit_index;
        bit_index = 10 - int'(at);
        result = trial;
        if (!kept)
            result[bit_index] = 1'b0;
        if (bit_index > 0)
            result[bit_index - 1] = 1'b1;
        return result;
    endfunction

endmodule
