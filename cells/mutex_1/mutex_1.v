// ======================================================================
// mutex_1.v    two-way mutual-exclusion element, functional model
// ======================================================================

`timescale 1ns / 1ps

`celldefine
module mutex_1 (
    input  wire R1,
    input  wire R2,
    output reg  G1,
    output reg  G2
);

    // Both grants start at 0, which is state 0 of the Liberty statetable.
    initial begin
        G1 = 1'b0;
        G2 = 1'b0;
    end

    // Next level of one grant from its own request, the other request and
    // its present level. An x or z request gives x only where the grant
    // depends on it.
    function grant;
        input own, other, present;
        grant = own & (present | !other);
    endfunction

    // Requests that rise in one time step meet at the balance point,
    // where the winner is set by noise and parasitic mismatch. The grants
    // are updated by nonblocking assignment, so a second rise that comes
    // before that update still finds both grants low and makes both x,
    // whether the rises came in one event or in two. Both stay x until a
    // request falls, and the other request then takes its grant. The
    // cell's sweep bench judges the balance point itself.
    always @(R1 or R2)
        if (R1 === 1'b1 && R2 === 1'b1 && G1 === 1'b0 && G2 === 1'b0)
            {G1, G2} <= 2'bxx;
        else
            {G1, G2} <= {grant(R1, R2, G1), grant(R2, R1, G2)};

endmodule
`endcelldefine
