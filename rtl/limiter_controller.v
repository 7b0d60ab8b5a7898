// ============================================================================
// limiter_controller.v         Release controller of the RF limiter
// ============================================================================

`timescale 1ns/1ps

module limiter_controller (
    input  wire       over,
    input  wire       clock,
    input  wire       reset,
    output reg  [2:0] code,
    output wire       active
);

    // Over is an asynchronous set, so the attack needs no clock edge. Reset
    // is tested first because it must hold the switch open while VL rises.
    // The set is gated by reset, so that a reset which lets go while over is
    // still asserted sets code 7 at once as well.
    wire set = over & ~reset;

    always @(posedge clock or posedge set or posedge reset) begin
        if (reset)
            code <= 3'd0;
        else if (set)
            code <= 3'd7;
        else if (code != 3'd0)
            code <= code - 3'd1;
    end

    assign active = (code != 3'd0);

endmodule
