// Duftank counter for d_cosim
`timescale 1ns/1ps

// d_cosim maps the first node of the instance's input list to the most significant
// bit, so an instance lists its inputs as [rst_n flag clk_div ref_clk]:
//   inputs[3] rst_n, inputs[2] flag, inputs[1] clk_div, inputs[0] ref_clk
module duftank_counter_cosim (
    input  logic [3:0] inputs,
    output logic [0:0] outputs
);

    duftank_counter counter (
        .ref_clk (inputs[0]),
        .clk_div (inputs[1]),
        .rst_n   (inputs[3]),
        .flag    (inputs[2]),
        .sout    (outputs[0])
    );

endmodule
