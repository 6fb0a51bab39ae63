// ======================================================================
// inv_1.v    inverter, functional model
// ======================================================================

`timescale 1ns / 1ps

`celldefine
module inv_1 (
    input  wire A,
    output wire Y
);

    not (Y, A);

endmodule
`endcelldefine
