// ======================================================================
// c2_1_tb.v    self-checking testbench of the c2_1 model
// ======================================================================

`timescale 1ns / 1ps

module c2_1_tb;

    reg     a;
    reg     b;
    wire    y;
    integer errors = 0;

    c2_1 dut (.A(a), .B(b), .Y(y));

    task step(input reg a_next, input reg b_next, input reg y_expected);
        begin
            a = a_next;
            b = b_next;
            #1;
            if (y !== y_expected) begin
                $display("FAIL A=%b B=%b: Y=%b, expected %b", a, b, y, y_expected);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        // power-up state
        #1;
        if (y !== 1'b0) begin
            $display("FAIL power-up: Y=%b, expected 0", y);
            errors = errors + 1;
        end

        // rise and hold high
        step(0, 0, 0);
        step(1, 0, 0);
        step(1, 1, 1);
        step(0, 1, 1);
        step(1, 1, 1);
        step(1, 0, 1);

        // fall and hold low
        step(0, 0, 0);
        step(0, 1, 0);
        step(0, 0, 0);
        step(1, 0, 0);

        // both inputs in one step
        step(1, 1, 1);
        step(0, 0, 0);

        // unknown inputs
        step(1'bx, 0, 0);
        step(0, 1'bx, 0);
        step(1'bx, 1'bx, 1'bx);
        step(1, 1, 1);
        step(1'bx, 1, 1);
        step(1, 1'bx, 1);
        step(1'bx, 0, 1'bx);
        step(0, 0, 0);

        if (errors == 0) begin
            $display("PASS c2_1");
            $finish;
        end
        $fatal(1, "FAIL c2_1: %0d errors", errors);
    end

endmodule
