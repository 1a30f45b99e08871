// Sixteen-cycle successive-approximation controller for the Embis DAC and comparator.
`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,      // 1 keeps the trial bit
    input  logic       start,     // one-clock request for a conversion
    input  logic       continuous,
    output logic       samp,
    output logic       rst,
    output logic       drv,
    output logic       comp_clk,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] dout,
    output logic       valid
);

    // CYCLE COUNT
    logic [3:0] cycle;
    logic       requested;        // start seen and not yet served
    logic       advance;

    // The count waits at cycle 0, where the input tracks, until continuous is
    // high or a start is present or remembered. A start that arrives after a
    // conversion has left cycle 0 is kept for the next one, so every served
    // request gets a sample taken after it.
    assign advance = continuous || start || requested || (cycle != 4'd0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                          requested <= 1'b0;
        else if (cycle == 4'd0 && advance)   requested <= 1'b0;
        else if (start)                      requested <= 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       cycle <= 4'd0;
        else if (advance) cycle <= cycle + 4'd1;

    // NEXT-CYCLE DECODE
    logic reset_next, drive_next, msb_next, last_next;

    assign reset_next = (cycle >= 4'd14) || (cycle <= 4'd2);
    assign drive_next = (cycle >= 4'd4) && (cycle <= 4'd13);
    assign msb_next   = (cycle == 4'd4);
    assign last_next  = (cycle == 4'd14);

    // SWITCH PHASES
    logic compare_enable;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst            <= 1'b1;
            drv            <= 1'b0;
            compare_enable <= 1'b0;
        end else begin
            rst            <= reset_next;
            drv            <= drive_next;
            compare_enable <= drive_next;
        end

    // samp is clocked on the falling edge. It closes half a cycle after rst
    // falls and opens half a cycle after rst rises and drv falls, so the top
    // plates are held at VCM before the plates return to the input, and the
    // input gates and the bottom-plate drivers never conduct together.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) samp <= 1'b1;
        else        samp <= (cycle == 4'd15) || (cycle <= 4'd3);

    // The enable changes just after the rising edge, while ~clk is low, so the
    // gated comparator clock cannot glitch.
    assign comp_clk = compare_enable & ~clk;

    // SUCCESSIVE APPROXIMATION
    logic [9:0] trial;            // one-hot bit under test
    logic [9:0] decided;          // trial code with this cycle's decision applied

    assign decided = comp ? dp : (dp & ~trial);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trial <= 10'd0;
            dp    <= 10'd0;
            dn    <= 10'd0;
        end else if (msb_next) begin
            trial <= 10'b10_0000_0000;
            dp    <= 10'b10_0000_0000;
            dn    <= 10'b01_1111_1111;
        end else if (drive_next) begin
            trial <= trial >> 1;
            dp    <= decided | (trial >> 1);
            dn    <= ~(decided | (trial >> 1));
        end else begin
            trial <= 10'd0;
            dp    <= 10'd0;
            dn    <= 10'd0;
        end

    // RESULT
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dout  <= 10'd0;
            valid <= 1'b0;
        end else begin
            if (last_next) dout <= decided;
            valid <= last_next;
        end

endmodule
