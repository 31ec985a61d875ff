// -----------------------------------------------------------------------------
// ring_model.sv   behavioural test ring for the logic benches
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module ring_model (
    input  wire  test_en,
    input  wire  alive,
    input  wire  stuck_level,
    input  real  high_ns,
    input  real  low_ns,
    output logic ret
);
    // The ring is closed only in test mode. A dead ring, or one out of test
    // mode, rests at stuck_level. A running ring finishes its period before it
    // stops, as the inverting loop would.
    always begin
        if (test_en === 1'b1 && alive === 1'b1) begin
            ret = 1'b1;
            #(high_ns);
            ret = 1'b0;
            #(low_ns);
        end else begin
            ret = stuck_level;
            @(test_en or alive or stuck_level);
        end
    end
endmodule

`default_nettype wire
