// jd_schm_cmos behavioural model

module jd_schm_cmos (A, Y);
    input A;
    output Y;

    assign Y = A;
endmodule
