// d_cosim runs nothing without a timescale, and maps one vector each way
`timescale 1ns / 1ps

module malsen_ctrl_cosim (
    input  logic [1:0] inputs,
    output logic [5:0] drives
);

    malsen_ctrl decode (
        .en(inputs[1]),
        .range(inputs[0]),
        .en_a(drives[5]),
        .en_b(drives[4]),
        .sel_half(drives[3]),
        .sel_half_b(drives[2]),
        .sel_quarter(drives[1]),
        .sel_quarter_b(drives[0])
    );

endmodule
