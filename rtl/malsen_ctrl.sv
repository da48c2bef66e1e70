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

    // en low resets the enables and the bias only. The gate that range
    // selects stays closed, so the divided node holds its tap with en low.
    assign en_a = en;
    assign en_b = ~en;

    assign sel_half = ~range;
    assign sel_half_b = range;
    assign sel_quarter = range;
    assign sel_quarter_b = ~range;

endmodule
