// ======================================================================
// lat_1.v    transparent-high D latch, functional model
// ======================================================================

`timescale 1ns / 1ps

`celldefine
module lat_1 (
    input  wire D,
    input  wire G,
    output reg  Q
);

    // The store starts at 0, which is state 0 of the Liberty latch group.
    initial Q = 1'b0;

    // An unknown enable may or may not open the gate, so Q is kept only
    // where D already holds its level.
    always @(D or G)
        case (G)
            1'b1:    Q = D;
            1'b0:    Q = Q;
            default: Q = (D === Q) ? Q : 1'bx;
        endcase

endmodule
`endcelldefine
