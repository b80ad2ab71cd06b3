// jd_cml_latch_x1 behavioural model

module jd_cml_latch_x1 (D, DN, CK, CKN, Q, QN);
    input D;
    input DN;
    input CK;
    input CKN;
    output Q;
    output QN;

    reg Q;
    reg QN;

    // transparent while CK is high
    always @(D or DN or CK)
        if (CK) begin
            Q = D;
            QN = DN;
        end
endmodule
