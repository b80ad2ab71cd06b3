// jd_schm_bicmos behavioural model

module jd_schm_bicmos (A, Y);
    input A;
    output Y;

    assign Y = A;
endmodule
