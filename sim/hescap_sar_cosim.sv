// SAR co-simulation wrapper
`timescale 1ns / 1ps

// ngspice's d_cosim takes one input vector and one output vector
module hescap_sar_cosim (
    input  wire [3:0]  stimulus,
    output wire [24:0] response
);

    wire [6:0] segment;
    wire [6:0] fine_trial;
    wire [2:0] coarse;
    wire [6:0] fine;
    wire       done;

    hescap_sar sar (
        .clk        (stimulus[0]),
        .rst_n      (stimulus[1]),
        .start      (stimulus[2]),
        .keep       (stimulus[3]),
        .segment    (segment),
        .fine_trial (fine_trial),
        .coarse     (coarse),
        .fine       (fine),
        .done       (done)
    );

`ifdef HESCAP_SDF
    // Annotate the routed netlist's delays, when that netlist stands in for the RTL. d_cosim dropped
    // some of the output changes that follow one clock edge at different times, so the outputs
    // pass through one inertial delay of 2 ns and change together.
    initial $sdf_annotate(`HESCAP_SDF, sar);
    assign #2 response = {done, fine, coarse, fine_trial, segment};
`else
    assign response = {done, fine, coarse, fine_trial, segment};
`endif

endmodule
