// -----------------------------------------------------------------------------
// logic_tb.sv   bench that stops on $fatal
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;
    initial begin
        #1;
        $fatal(1, "stopped");
    end
endmodule
