// ======================================================================
// mutex_1_model.v    timed mutex model for the block testbench
// ======================================================================

`timescale 1ns / 1ps

// A request that arrives while the other grant is held waits for it.
// Requests rising in one step go to R1, a choice the cell cannot make,
// so the testbench keeps such cases apart.
module mutex_1 (
    input  wire R1,
    input  wire R2,
    output reg  G1,
    output reg  G2
);

    parameter real DELAY = 0.150;

    integer owner;

    initial begin
        owner = 0;
        G1 = 1'b0;
        G2 = 1'b0;
    end

    always @(R1 or R2) begin
        if (owner == 1 && R1 !== 1'b1) owner = 0;
        if (owner == 2 && R2 !== 1'b1) owner = 0;
        if (owner == 0 && R1 === 1'b1) owner = 1;
        else if (owner == 0 && R2 === 1'b1) owner = 2;
        G1 <= #(DELAY) (owner == 1);
        G2 <= #(DELAY) (owner == 2);
    end

    // never both
    always @(G1 or G2)
        if (G1 === 1'b1 && G2 === 1'b1)
            $display("%0t ps: mutex model gave both grants", $time);

endmodule
