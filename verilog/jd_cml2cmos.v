// jd_cml2cmos behavioural model

module jd_cml2cmos (A, AN, Y);
    input A;
    input AN;
    output Y;

    assign Y = A;
endmodule
