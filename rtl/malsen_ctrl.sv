module malsen_ctrl (
    input  logic en,
    input  logic range,
    output logic en_a,
    output logic en_b,
    output logic sel_half,
    output logic sel_half_b,
    output logic sel_quarter,
    output logic sel_quarter_b
);

    // en low is the reset and opens both range gates whatever range is
    assign en_a = en;
    assign en_b = ~en;

    assign sel_half = en & ~range;
    assign sel_half_b = ~sel_half;
    assign sel_quarter = en & range;
    assign sel_quarter_b = ~sel_quarter;

endmodule
