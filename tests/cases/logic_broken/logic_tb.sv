// -----------------------------------------------------------------------------
// logic_tb.sv   bench that does not compile
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;
    initial begin
        $display("SUMMARY logic_tb checks=0 failures=0")
    end
endmodule
