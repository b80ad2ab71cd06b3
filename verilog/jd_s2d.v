// jd_s2d behavioural model

module jd_s2d (A, Y, YN);
    input A;
    output Y;
    output YN;

    assign Y = A;
    assign YN = ~A;
endmodule
