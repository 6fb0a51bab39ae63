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

    // request levels before the last change, and when each last rose
    reg      last1 = 1'b0;
    reg      last2 = 1'b0;
    realtime rose1 = -1.0;
    realtime rose2 = -1.0;

    // Requests that rise in one time step meet at the balance point, where
    // the winner is set by noise and parasitic mismatch. Both grants are
    // made x there, whether the two rises come in one event or in two,
    // and stay x until a request falls; the other request then takes its
    // grant. The cell's own sweep bench judges that point.
    always @(R1 or R2) begin
        if (R1 === 1'b1 && last1 !== 1'b1)
            rose1 = $realtime;
        if (R2 === 1'b1 && last2 !== 1'b1)
            rose2 = $realtime;
        last1 = R1;
        last2 = R2;
        if (R1 === 1'b1 && R2 === 1'b1 && rose1 == rose2)
            {G1, G2} = 2'bxx;
        else
            {G1, G2} = {grant(R1, R2, G1), grant(R2, R1, G2)};
    end

endmodule
`endcelldefine
