// Wrapper of sar_ctrl for ngspice d_cosim through Icarus.
`timescale 1ns/1ps

// The outputs are split in two ports because the Icarus shim of ngspice 45
// reads only the low 32 bits of a port, and a wider port hangs it. Icarus
// keeps the declaration order, so the instance still lists one 35-node output
// vector: samp, rst, drv, comp_clk, dp9..dp0, dn9..dn0, dout9..dout0, valid.
module sar_cosim (
    input  wire [2:0]  in,        // clk, rst_n, comp
    output wire [23:0] control,   // samp, rst, drv, comp_clk, dp, dn
    output wire [10:0] result     // dout, valid
);

    sar_ctrl core (
        .clk        (in[2]),
        .rst_n      (in[1]),
        .comp       (in[0]),
        .start      (1'b0),
        .continuous (1'b1),
        .samp       (control[23]),
        .rst        (control[22]),
        .drv        (control[21]),
        .comp_clk   (control[20]),
        .dp         (control[19:10]),
        .dn         (control[9:0]),
        .dout       (result[10:1]),
        .valid      (result[0])
    );

endmodule
