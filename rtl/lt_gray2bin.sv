// -----------------------------------------------------------------------------
// lt_gray2bin.sv   Gray to binary conversion
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module lt_gray2bin #(
    parameter int W = 16
) (
    input  wire  [W-1:0] gray,
    output logic [W-1:0] bin
);
    for (genvar i = 0; i < W; i++) begin : g_bit
        assign bin[i] = ^gray[W-1:i];
    end
endmodule

`default_nettype wire
