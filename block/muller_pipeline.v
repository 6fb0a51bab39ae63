// ======================================================================
// muller_pipeline.v    two writers into a four-stage Muller pipeline
// ======================================================================

module muller_pipeline (
    input  wire reset_n,
    input  wire left_req_a,
    output wire left_ack_a,
    input  wire left_req_b,
    output wire left_ack_b,
    output wire right_req,
    input  wire right_ack_a,
    input  wire right_ack_b,
    input  wire data_in,
    output wire data_out
);

    wire left_req, ack0;
    wire ack_n0, ack_n1, ack_n2, ack_n3;
    wire stage1_req, stage2_req, stage3_req;
    wire delay1_mid, delay2_mid, delay3_mid;
    wire state1, state2;
    wire right_ack;
    wire request_a, request_b, grant_a, grant_b;
    wire held_a, held_b, held_n_a, held_n_b;
    wire req_n_a, req_n_b, idle_a, idle_b;
    wire select_a, select_b, select_n_a, select_n_b;
    wire stage_idle;

    // two writers into stage0 through mutex_1. A grant is held by
    // held_x = grant_x & ack0 until stage0 has returned to zero, and a
    // writer's acknowledge is a C-element of held_x and its grant. The
    // library has no AND gate yet, so each AND is a c2rn_1 with A and B
    // joined (Y = RN & A), and each OR is one with inverted inputs.
    mutex_1 arbiter (.R1(request_a), .R2(request_b), .G1(grant_a), .G2(grant_b));

    c2rn_1 hold_a   (.A(grant_a), .B(grant_a), .RN(ack0), .Y(held_a));
    c2rn_1 hold_b   (.A(grant_b), .B(grant_b), .RN(ack0), .Y(held_b));
    inv_1  held_inv_a (.A(held_a), .Y(held_n_a));
    inv_1  held_inv_b (.A(held_b), .Y(held_n_b));
    inv_1  req_inv_a  (.A(left_req_a), .Y(req_n_a));
    inv_1  req_inv_b  (.A(left_req_b), .Y(req_n_b));
    c2rn_1 idle_and_a (.A(req_n_a), .B(req_n_a), .RN(held_n_a), .Y(idle_a));
    c2rn_1 idle_and_b (.A(req_n_b), .B(req_n_b), .RN(held_n_b), .Y(idle_b));
    inv_1  request_or_a (.A(idle_a), .Y(request_a));
    inv_1  request_or_b (.A(idle_b), .Y(request_b));

    c2rn_1 select_and_a (.A(grant_a), .B(grant_a), .RN(left_req_a), .Y(select_a));
    c2rn_1 select_and_b (.A(grant_b), .B(grant_b), .RN(left_req_b), .Y(select_b));
    inv_1  select_inv_a (.A(select_a), .Y(select_n_a));
    inv_1  select_inv_b (.A(select_b), .Y(select_n_b));
    c2rn_1 stage_and    (.A(select_n_a), .B(select_n_a), .RN(select_n_b), .Y(stage_idle));
    inv_1  stage_or     (.A(stage_idle), .Y(left_req));

    c2rn_1 ack_a (.A(held_a), .B(grant_a), .RN(reset_n), .Y(left_ack_a));
    c2rn_1 ack_b (.A(held_b), .B(grant_b), .RN(reset_n), .Y(left_ack_b));

    // stage controllers, emptied by reset_n
    c2rn_1 stage0 (.A(left_req),   .B(ack_n0), .RN(reset_n), .Y(ack0));
    c2rn_1 stage1 (.A(stage1_req), .B(ack_n1), .RN(reset_n), .Y(state1));
    c2rn_1 stage2 (.A(stage2_req), .B(ack_n2), .RN(reset_n), .Y(state2));
    c2rn_1 stage3 (.A(stage3_req), .B(ack_n3), .RN(reset_n), .Y(right_req));

    // data latch of stage 1, transparent while the stage is empty and
    // closed by its enable ack_n0 as state1 rises
    lat_1 data1 (.D(data_in), .G(ack_n0), .Q(data_out));

    // right_req forks to two readers, whose acknowledges are joined
    c2_1 ack_join (.A(right_ack_a), .B(right_ack_b), .Y(right_ack));

    // acknowledge inverters
    inv_1 ack_inv0 (.A(state1),    .Y(ack_n0));
    inv_1 ack_inv1 (.A(state2),    .Y(ack_n1));
    inv_1 ack_inv2 (.A(right_req), .Y(ack_n2));
    inv_1 ack_inv3 (.A(right_ack), .Y(ack_n3));

    // matched request delays
    inv_1 delay1_a (.A(ack0),       .Y(delay1_mid));
    inv_1 delay1_b (.A(delay1_mid), .Y(stage1_req));
    inv_1 delay2_a (.A(state1),     .Y(delay2_mid));
    inv_1 delay2_b (.A(delay2_mid), .Y(stage2_req));
    inv_1 delay3_a (.A(state2),     .Y(delay3_mid));
    inv_1 delay3_b (.A(delay3_mid), .Y(stage3_req));

endmodule
