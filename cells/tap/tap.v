// ======================================================================
// tap.v    N-well and substrate tie, no logic
// ======================================================================

`timescale 1ns / 1ps

`celldefine
module tap ();
endmodule
`endcelldefine
