// jd_refdiv_slice behavioural model

module jd_refdiv_slice (REFIN, IREF, DIV, CKS);
    input REFIN;
    input IREF;
    output DIV;
    output CKS;

    reg DIV;

    // squared reference, then the divide-by-two seen through the converter
    assign CKS = REFIN;

    initial DIV = 1'b0;

    // the slave latch opens on the rising edge of CKS
    always @(posedge CKS)
        DIV <= ~DIV;
endmodule
