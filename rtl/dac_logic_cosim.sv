// d_cosim wrapper for dac_logic
`timescale 1ns / 1ps

// Keep one input vector and one output vector: vlnggen reorders separate ports.
// in  = {rst_n, clk, code[9:0]}, out = {fine[5:0], therm[15:1]}
module dac_logic_cosim (
    input  logic [11:0] in,
    output logic [20:0] out
);

    dac_logic core (
        .clk   (in[10]),
        .rst_n (in[11]),
        .code  (in[9:0]),
        .therm (out[14:0]),
        .fine  (out[20:15])
    );

endmodule
