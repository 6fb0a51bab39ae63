// ======================================================================
// muller_pipeline.v    four-stage Muller pipeline of library cells
// ======================================================================

module muller_pipeline (
    input  wire reset_n,
    input  wire left_req,
    output wire left_ack,
    output wire right_req,
    input  wire right_ack_a,
    input  wire right_ack_b
);

    wire ack_n0, ack_n1, ack_n2, ack_n3;
    wire stage1_req, stage2_req, stage3_req;
    wire delay1_mid, delay2_mid, delay3_mid;
    wire state1, state2;
    wire right_ack;

    // stage controllers, emptied by reset_n
    c2rn_1 stage0 (.A(left_req),   .B(ack_n0), .RN(reset_n), .Y(left_ack));
    c2rn_1 stage1 (.A(stage1_req), .B(ack_n1), .RN(reset_n), .Y(state1));
    c2rn_1 stage2 (.A(stage2_req), .B(ack_n2), .RN(reset_n), .Y(state2));
    c2rn_1 stage3 (.A(stage3_req), .B(ack_n3), .RN(reset_n), .Y(right_req));

    // right_req forks to two readers, whose acknowledges are joined
    c2_1 ack_join (.A(right_ack_a), .B(right_ack_b), .Y(right_ack));

    // acknowledge inverters
    inv_1 ack_inv0 (.A(state1),    .Y(ack_n0));
    inv_1 ack_inv1 (.A(state2),    .Y(ack_n1));
    inv_1 ack_inv2 (.A(right_req), .Y(ack_n2));
    inv_1 ack_inv3 (.A(right_ack), .Y(ack_n3));

    // matched request delays
    inv_1 delay1_a (.A(left_ack),   .Y(delay1_mid));
    inv_1 delay1_b (.A(delay1_mid), .Y(stage1_req));
    inv_1 delay2_a (.A(state1),     .Y(delay2_mid));
    inv_1 delay2_b (.A(delay2_mid), .Y(stage2_req));
    inv_1 delay3_a (.A(state2),     .Y(delay3_mid));
    inv_1 delay3_b (.A(delay3_mid), .Y(stage3_req));

endmodule
