// Short Icarus run of sar_ctrl against an ideal DAC and comparator.
`timescale 1ns/1ps

module sar_smoke_tb;

    localparam real PERIOD = 62.5;
    localparam real LSB    = 1.8 / 1024.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp = 1'b0;
    logic       samp, rst, drv, comp_clk, valid;
    logic [9:0] dp, dn, dout;
    wire [34:0] outputs = {samp, rst, drv, comp_clk, dp, dn, dout, valid};

    integer sampled = 0;          // levels taken by the held input
    integer converted = 0;        // codes printed
    integer unknown = 0;          // edges with an unknown output bit
    integer early_samp = 0;       // samp rising while rst is low or drv high
    bit     checking = 1'b0;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // LEVELS
    real    levels [0:255];
    integer count = 0;
    integer file, status;
    string  path;
    real    value;

    initial begin
        if (!$value$plusargs("levels=%s", path)) $fatal(1, "no +levels= file given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        while (!$feof(file) && count < 256) begin
            status = $fscanf(file, "%f\n", value);
            if (status == 1) begin
                levels[count] = value;
                count = count + 1;
            end
        end
        $fclose(file);
        if (count == 0) $fatal(1, "no levels in %0s", path);
    end

    // IDEAL DAC AND COMPARATOR
    // The held input is taken when rst falls, and each decision is made on the
    // rising comp_clk and held through its low phase as the SR latch does.
    real held = 0.0;
    real dac;

    always @(negedge rst) if (rst_n) begin
        held = levels[sampled];
        sampled = sampled + 1;
    end

    always @(posedge comp_clk) begin
        dac  = (real'(dp) - real'(dn)) * LSB / 2.0;
        comp <= (dac < held);
    end

    // RESULTS
    always @(posedge clk) if (rst_n && valid) begin
        $display("code %0.9f %0d", levels[converted], dout);
        converted = converted + 1;
        if (converted == count) begin
            $display("unknown_outputs %0d", unknown);
            $display("early_samp %0d", early_samp);
            $finish;
        end
    end

    // PHASE ORDER
    // The top plates must be held in reset before the input gates open.
    always @(posedge samp) if (checking && rst_n && (rst !== 1'b1 || drv !== 1'b0))
        early_samp = early_samp + 1;

    // Reduction XOR is used because $isunknown of a 35-bit concatenation gave 1
    // with every bit known in Icarus 13.
    always @(clk) if (checking && (^outputs) === 1'bx) unknown = unknown + 1;

    // RESET
    initial begin
        #(PERIOD * 1.3) rst_n = 1'b0;
        #1 checking = 1'b1;
        if ((^outputs) === 1'bx) unknown = unknown + 1;
        #(PERIOD * 2) rst_n = 1'b1;
    end

    initial begin
        #(PERIOD * 16 * 300);
        $fatal(1, "timeout after %0d of %0d conversions", converted, count);
    end

endmodule
