// -----------------------------------------------------------------------------
// lt_clk_buf.sv   clock buffer kept through synthesis
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module lt_clk_buf (
    input  wire a,
    output wire y
);
    // The flow defines LT_KIT_CELLS and gets a real kit buffer here, because
    // each divided clock is created on a buffer output and never on a
    // register output, which the clock tree builder does not survive.
`ifdef LT_KIT_CELLS
    sg13g2_buf_1 u_cell (.A(a), .X(y));
`else
    assign y = a;
`endif
endmodule

`default_nettype wire
