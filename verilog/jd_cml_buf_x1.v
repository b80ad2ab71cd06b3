// jd_cml_buf_x1 behavioural model

module jd_cml_buf_x1 (A, AN, Y, YN);
    input A;
    input AN;
    output Y;
    output YN;

    assign Y = A;
    assign YN = AN;
endmodule
