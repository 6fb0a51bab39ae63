// ======================================================================
// block_writers_tb.v    two writers into the block, token counts
// ======================================================================

`timescale 1ns / 1ps

module block_writers_tb;

    reg  reset_n;
    reg  left_req_a, left_req_b;
    wire left_ack_a, left_ack_b;
    wire right_req;
    reg  right_ack_a, right_ack_b;

    muller_pipeline dut (
        .reset_n(reset_n),
        .left_req_a(left_req_a), .left_ack_a(left_ack_a),
        .left_req_b(left_req_b), .left_ack_b(left_ack_b),
        .right_req(right_req),
        .right_ack_a(right_ack_a), .right_ack_b(right_ack_b)
    );

    // turnarounds in ns, the writers' item counts and the start times
    real    turn_a, turn_b, read_delay;
    integer items_a, items_b;
    real    start_a, start_b, reset_time;
    integer sent_a, sent_b, taken, read, acked_a, acked_b;
    integer errors;
    reg     run_a, run_b;

    // readers acknowledge after read_delay
    always @(right_req) begin
        right_ack_a <= #(read_delay) right_req;
        right_ack_b <= #(read_delay) right_req;
    end

    // writer A, four-phase, one item a handshake
    always @(posedge run_a) begin
        #(start_a);
        while (sent_a < items_a) begin
            left_req_a = 1'b1;
            sent_a = sent_a + 1;
            @(posedge left_ack_a);
            check_taken("A");
            acked_a = acked_a + 1;
            #(turn_a);
            left_req_a = 1'b0;
            @(negedge left_ack_a);
            #(turn_a);
        end
    end

    // writer B
    always @(posedge run_b) begin
        #(start_b);
        while (sent_b < items_b) begin
            left_req_b = 1'b1;
            sent_b = sent_b + 1;
            @(posedge left_ack_b);
            check_taken("B");
            acked_b = acked_b + 1;
            #(turn_b);
            left_req_b = 1'b0;
            @(negedge left_ack_b);
            #(turn_b);
        end
    end

    // items taken by stage0 and read at the output
    always @(posedge dut.ack0) taken = taken + 1;
    always @(posedge right_req) read = read + 1;

    // unknown values on the arbiter's nets
    always @(dut.grant_a or dut.grant_b or dut.left_req or dut.ack0 or left_ack_a or left_ack_b)
        if ($time > 0 && ^{dut.grant_a, dut.grant_b, dut.left_req, dut.ack0, left_ack_a, left_ack_b} === 1'bx) begin
            $display("%0t ps: unknown on the arbiter, grants %b%b left_req %b ack0 %b acks %b%b",
                     $time, dut.grant_a, dut.grant_b, dut.left_req, dut.ack0, left_ack_a, left_ack_b);
            errors = errors + 1;
        end

    // an acknowledge must follow stage0 taking that writer's item
    task check_taken(input [7:0] writer);
        if (taken != acked_a + acked_b + 1) begin
            $display("%0t ps: acknowledge of writer %0s with %0d taken and %0d acknowledged before",
                     $time, writer, taken, acked_a + acked_b);
            errors = errors + 1;
        end
    endtask

    task run_case(input [8*24-1:0] name);
        begin
            sent_a = 0; sent_b = 0; taken = 0; read = 0; acked_a = 0; acked_b = 0;
            errors = 0;
            left_req_a = 1'b0; left_req_b = 1'b0;
            right_ack_a = 1'b0; right_ack_b = 1'b0;
            run_a = 1'b0; run_b = 1'b0;
            reset_n = 1'b0;
            #0.001;
            run_a = 1'b1; run_b = 1'b1;
            #(reset_time);
            reset_n = 1'b1;
            #400;
            $display("%0s: sent %0d + %0d, acknowledged %0d + %0d, taken %0d, read %0d, errors %0d",
                     name, sent_a, sent_b, acked_a, acked_b, taken, read, errors);
            if (taken != items_a + items_b || read != items_a + items_b
                || acked_a != items_a || acked_b != items_b || errors != 0)
                $display("%0s: FAIL", name);
            else
                $display("%0s: pass", name);
        end
    endtask

    initial begin
        read_delay = 0.2;

        // writer A with zero turnaround, B slow and waiting
        turn_a = 0.0; turn_b = 0.7; items_a = 12; items_b = 12;
        start_a = 10; start_b = 10.3; reset_time = 5;
        run_case("zero turnaround");

        // both writers raise their requests in one step
        turn_a = 0.0; turn_b = 0.0; items_a = 12; items_b = 12;
        start_a = 10; start_b = 10; reset_time = 5;
        run_case("both at once");

        // writer A raises its request while reset_n is low
        turn_a = 0.3; turn_b = 0.3; items_a = 6; items_b = 6;
        start_a = 1; start_b = 20; reset_time = 5;
        run_case("request during reset");

        // both writers request during reset
        turn_a = 0.0; turn_b = 0.0; items_a = 6; items_b = 6;
        start_a = 1; start_b = 2; reset_time = 5;
        run_case("both during reset");

        $finish;
    end

endmodule
