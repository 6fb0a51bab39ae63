// ======================================================================
// race_model_tb.v    timed c2rn_1 model, RN release and short pulses
// ======================================================================

`timescale 1ns / 1ps

module race_model_tb;

    reg  a, b, rn;
    wire y;

    c2rn_1 dut (.A(a), .B(b), .RN(rn), .Y(y));

    // RN released with A and B high, A falling SKEW ps later
    task release_against(input integer skew);
        begin
            a = 1; b = 1; rn = 0;
            #5;
            rn = 1;
            #(skew / 1000.0);
            a = 0;
            #5;
            $display("release, A falling %0d ps later: Y = %b", skew, y);
        end
    endtask

    // Y set high, held with B low, then an RN low pulse of WIDTH ps
    task pulse(input integer width);
        begin
            rn = 1; a = 1; b = 1;
            #5;
            b = 0;
            #5;
            rn = 0;
            #(width / 1000.0);
            rn = 1;
            #5;
            $display("RN pulse of %0d ps from Y high: Y = %b", width, y);
        end
    endtask

    initial begin
        release_against(100);
        release_against(128);
        release_against(140);
        pulse(160);
        pulse(900);
        $finish;
    end

endmodule
