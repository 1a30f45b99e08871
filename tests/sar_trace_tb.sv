// Printed trace of every sar_ctrl output in continuous mode at every clock edge and output change.
`timescale 1ns/1ps

module sar_trace_tb;

    localparam real PERIOD = 62.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp = 1'b0;
    logic       start = 1'b0;
    logic       continuous = 1'b1;
    logic       samp, rst, drv, comp_clk, valid;
    logic [9:0] dp, dn, dout;
    wire [34:0] outputs = {samp, rst, drv, comp_clk, dp, dn, dout, valid};

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // STIMULUS
    // Every change falls on a whole 100 ps plus 30 ps, so none meets a clock
    // edge. start toggles too, and must leave continuous mode untouched.
    integer seed = 4099;

    function automatic real step();
        step = 1.0 + 0.1 * (($random(seed) & 32'h7fff_ffff) % 600);
    endfunction

    initial begin
        #0.03;
        forever begin
            #(step());
            comp = $random(seed);
            if ((($random(seed) & 32'h7fff_ffff) % 8) == 0) start = ~start;
        end
    end

    initial begin
        #10.03 rst_n = 1'b0;
        #100   rst_n = 1'b1;
        #(PERIOD * 16 * 5 + 333.3) rst_n = 1'b0;
        #40.1  rst_n = 1'b1;
        #(PERIOD * 16 * 3 + 901.7) rst_n = 1'b0;
        #5.2   rst_n = 1'b1;
        #(PERIOD * 16 * 6);
        $finish;
    end

    // TRACE
    always @(clk) #0.001 $display("edge %0.3f clk %b out %b %b %b %b %b %b %b %b", $realtime - 0.001,
                                  clk, samp, rst, drv, comp_clk, dp, dn, dout, valid);

    always @(outputs) #0.002 $display("change %0.3f out %b %b %b %b %b %b %b %b", $realtime - 0.002,
                                      samp, rst, drv, comp_clk, dp, dn, dout, valid);

endmodule
