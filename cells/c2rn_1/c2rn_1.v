// ======================================================================
// c2rn_1.v    C-element with active-low reset, functional model
// ======================================================================

`timescale 1ns / 1ps

`celldefine
module c2rn_1 (
    input  wire A,
    input  wire B,
    input  wire RN,
    output reg  Y
);

    // The state starts at 0, which is also the reset state.
    initial Y = 1'b0;

    // C-element next state with RN high; an unknown input keeps the
    // state only where both of its values would.
    function next;
        input a, b, y;
        case ({a, b})
            2'b00:        next = 1'b0;
            2'b11:        next = 1'b1;
            2'b01, 2'b10: next = y;
            default:      next = (a !== y && b !== y) ? 1'bx : y;
        endcase
    endfunction

    // An unknown RN gives 0 only where the C-element gives 0 as well.
    always @(A or B or RN)
        case (RN)
            1'b0:    Y = 1'b0;
            1'b1:    Y = next(A, B, Y);
            default: Y = (next(A, B, Y) === 1'b0) ? 1'b0 : 1'bx;
        endcase

endmodule
`endcelldefine
