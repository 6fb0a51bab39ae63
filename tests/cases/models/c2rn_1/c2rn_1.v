// ======================================================================
// c2rn_1.v    C-element with reset, stand-in model for tests
// ======================================================================
// Written for the characteriser's tests while the cell's own model is
// drawn up with its layout; it is not the cell's model.

`timescale 1ns / 1ps

`celldefine
module c2rn_1 (
    input  wire A,
    input  wire B,
    input  wire RN,
    output reg  Y
);

    reg held;

    // The state starts at 0, which is state 0 of the Liberty statetable.
    initial Y = 1'b0;

    // An unknown input keeps the state only where both of its values would.
    always @(A or B or RN) begin
        case ({A, B})
            2'b00:        held = 1'b0;
            2'b11:        held = 1'b1;
            2'b01, 2'b10: held = Y;
            default:      held = (A !== Y && B !== Y) ? 1'bx : Y;
        endcase
        if (RN === 1'b0 || held === 1'b0)
            Y = 1'b0;
        else if (RN === 1'b1)
            Y = held;
        else
            Y = 1'bx;
    end

endmodule
`endcelldefine
