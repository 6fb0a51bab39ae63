// ======================================================================
// c2_1.v    two-input C-element, functional model
// ======================================================================

`timescale 1ns / 1ps

`celldefine
module c2_1 (
    input  wire A,
    input  wire B,
    output reg  Y
);

    // The state starts at 0, which is state 0 of the Liberty statetable.
    initial Y = 1'b0;

    // An unknown input keeps the state only where both of its values would.
    always @(A or B)
        case ({A, B})
            2'b00:        Y = 1'b0;
            2'b11:        Y = 1'b1;
            2'b01, 2'b10: ;
            default:      if (A !== Y && B !== Y) Y = 1'bx;
        endcase

endmodule
`endcelldefine
