// Self-checking testbench and reset test of sar_ctrl around a behavioural DAC and comparator.
`timescale 1ns/1ps

module sar_tb;

    localparam real    PERIOD        = 62.5;
    localparam real    LSB           = 1.8 / 1024.0;
    localparam integer RANDOM_LEVELS = 2000;
    localparam integer RANDOM_STARTS = 400;
    localparam integer RESETS        = 300;
    localparam integer PRINT_LIMIT   = 1000;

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

    // FIGURES
    integer failures = 0;
    integer unknown_outputs = 0;
    integer printed = 0;
    integer checked = 0;          // codes compared with the reference
    integer expected_valid = 0;
    integer seen_valid = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (printed < PRINT_LIMIT) $display("FAIL at %0.1f ns: %0s", $realtime, message);
        else if (printed == PRINT_LIMIT) $display("FAIL further failures are counted but not printed");
        printed = printed + 1;
    endtask

    // REFERENCE MODEL
    function automatic integer reference_code(input real vdiff);
        real position;
        position = $floor(vdiff / LSB + 511.5);
        if (position < 0.0) return 0;
        if (position > 1023.0) return 1023;
        return position;
    endfunction

    // SEEDED LEVELS
    integer level_seed = 1009;
    integer stimulus_seed = 2027;
    integer reset_seed = 3041;

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * ($random(level_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic integer draw(input integer low, input integer high);
        draw = low + ($random(stimulus_seed) & 32'h7fff_ffff) % (high - low + 1);
    endfunction

    function automatic integer draw_reset(input integer low, input integer high);
        draw_reset = low + ($random(reset_seed) & 32'h7fff_ffff) % (high - low + 1);
    endfunction

    real    levels[$];            // list converted back to back first
    integer next_level = 0;
    bit     listing = 1'b0;       // print every conversion of the list

    function automatic real next_input();
        if (next_level < levels.size()) begin
            next_input = levels[next_level];
            next_level = next_level + 1;
        end else begin
            next_input = uniform(-0.9, 0.9);
        end
    endfunction

    task automatic build_levels();
        for (int code = 0; code < 1024; code++) levels.push_back((code - 511) * LSB);
        for (int code = 1; code < 1024; code++) begin
            levels.push_back((code - 511.5 - 0.1) * LSB);
            levels.push_back((code - 511.5 + 0.1) * LSB);
        end
        for (int index = 0; index < RANDOM_LEVELS; index++) levels.push_back(uniform(-0.9, 0.9));
        levels.push_back(0.9);
        levels.push_back(-0.9);
        levels.push_back(1.0);
        levels.push_back(-1.0);
    endtask

    task automatic read_levels(input string path);
        integer file, status;
        real    value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%f\n", value);
            if (status == 1) levels.push_back(value);
            else if (status != -1) $fatal(1, "%0s holds a line that is not a level", path);
        end
        $fclose(file);
        if (levels.size() == 0) $fatal(1, "no levels in %0s", path);
    endtask

    // BEHAVIOURAL DAC AND COMPARATOR
    // The top plates take the input when rst falls. The comparator decides on
    // the rising comp_clk and holds through its low phase, as the SR latch
    // does, and keeps the trial bit when the input is not below the DAC level.
    real held = 0.0;
    real sampled[$];              // levels not yet converted, oldest first

    always @(negedge rst) if (rst_n === 1'b1) begin
        held = next_input();
        sampled.push_back(held);
    end

    always @(posedge comp_clk) comp <= (held >= (real'(dp) - real'(dn)) * LSB / 2.0);

    // EXPECTED SCHEDULE
    // A conversion takes 16 clocks. It can begin on any clock at which the
    // previous one has ended, if continuous is high or a start is present or
    // remembered. A start at any other clock is remembered for the next one.
    integer frame = 0;            // clocks since the conversion began, 0 while idle
    bit     request = 1'b0;
    integer last_code = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            frame   = 0;
            request = 1'b0;
        end else if (frame == 0 && (continuous || start || request)) begin
            frame   = 1;
            request = 1'b0;
        end else begin
            if (start) request = 1'b1;
            frame = (frame == 0 || frame == 15) ? 0 : frame + 1;
        end

    always @(negedge rst_n) begin
        sampled.delete();
        last_code = 0;
    end

    function automatic bit idle();
        idle = (frame == 0) && !request && !continuous && (sampled.size() == 0);
    endfunction

    // SCHEDULE AND CODE CHECK
    // Three quarters into each clock every output has settled and comp_clk is
    // high on a decision cycle.
    bit     checking = 1'b0;
    bit     expect_samp, expect_rst, expect_drv, expect_valid;
    real    level;
    integer reference;
    realtime valid_times[$];

    always @(negedge clk) begin
        #(PERIOD / 4);
        if (checking && rst_n === 1'b1) begin
            expect_rst   = (frame == 15) || (frame <= 3);
            expect_samp  = (frame == 15) || (frame <= 3);
            expect_drv   = (frame >= 5) && (frame <= 14);
            expect_valid = (frame == 15);

            if ({samp, rst, drv, comp_clk, valid} !== {expect_samp, expect_rst, expect_drv, expect_drv, expect_valid})
                fail($sformatf("clock %0d of a conversion: samp rst drv comp_clk valid %b%b%b%b%b, expected %b%b%b%b%b",
                               frame, samp, rst, drv, comp_clk, valid,
                               expect_samp, expect_rst, expect_drv, expect_drv, expect_valid));
            if (drv === 1'b1 && dn !== ~dp)
                fail($sformatf("dn %b is not the complement of dp %b", dn, dp));
            if (drv !== 1'b1 && (dp !== 10'd0 || dn !== 10'd0))
                fail($sformatf("dp %b and dn %b are driven outside the decision cycles", dp, dn));

            if (expect_valid) expected_valid = expected_valid + 1;
            if (valid === 1'b1) begin
                seen_valid = seen_valid + 1;
                valid_times.push_back($realtime);
                if (sampled.size() == 0) begin
                    fail($sformatf("valid with code %0d and no level sampled", dout));
                end else begin
                    level = sampled.pop_front();
                    reference = reference_code(level);
                    checked = checked + 1;
                    if (listing) $display("conversion %.9f %0d %0d", level, reference, dout);
                    if (dout !== reference)
                        fail($sformatf("level %.9f V converts to %0d, reference %0d", level, dout, reference));
                end
                last_code = dout;
            end else if (dout !== last_code) begin
                fail($sformatf("dout moved from %0d to %0d without valid", last_code, dout));
            end
        end
    end

    // PHASE ORDER
    // The top plates are held in reset before the input gates close onto the
    // plates, and the input gates and the plate drivers never conduct together.
    always @(posedge samp) if (checking && rst_n === 1'b1 && (rst !== 1'b1 || drv !== 1'b0))
        fail($sformatf("samp rose with rst %b and drv %b", rst, drv));

    always @(negedge samp) if (checking && rst_n === 1'b1 && rst !== 1'b0)
        fail("samp fell before rst");

    always @(posedge drv) if (checking && rst_n === 1'b1 && samp !== 1'b0)
        fail("drv rose with samp high");

    // UNKNOWN OUTPUTS
    // Each bit is tested on its own because $isunknown of a wide
    // concatenation gave 1 with every bit known in Icarus 13.
    bit watching = 1'b0;

    task automatic count_unknown();
        for (int index = 0; index < 35; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs = unknown_outputs + 1;
    endtask

    always @(clk) begin
        #(PERIOD / 8);
        if (watching) count_unknown();
    end

    // INTERNAL REGISTERS
    // Registers that no output shows are read by hierarchical reference in
    // reset. Icarus takes an unknown if-condition as false, so an unreset
    // register that only gates a count can pass every output check.
    wire [15:0] internal = {dut.cycle, dut.requested, dut.compare_enable, dut.trial};

    task automatic internal_reset_values();
        for (int index = 0; index < 16; index++)
            if (internal[index] !== 1'b0 && internal[index] !== 1'b1) unknown_outputs = unknown_outputs + 1;
        if (internal !== 16'd0)
            fail($sformatf("registers in reset are cycle %b requested %b compare_enable %b trial %b",
                           dut.cycle, dut.requested, dut.compare_enable, dut.trial));
    endtask

    // STIMULUS
    task automatic clocks(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_idle();
        integer spent;
        spent = 0;
        while (!idle() && spent < 200) begin
            @(negedge clk);
            spent = spent + 1;
        end
        if (!idle()) fail("the controller did not return to idle");
    endtask

    // Two starts from idle are two conversions whatever their gap, and the
    // second code comes max(gap, 16) clocks after the first.
    task automatic start_pair(input integer gap);
        integer first;
        realtime spacing;
        wait_idle();
        clocks(20);
        first = valid_times.size();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        clocks(gap - 1);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait_idle();
        clocks(4);
        if (valid_times.size() - first != 2) begin
            fail($sformatf("starts %0d clocks apart gave %0d valid pulses, expected 2", gap, valid_times.size() - first));
        end else begin
            spacing = valid_times[first + 1] - valid_times[first];
            if (spacing != PERIOD * ((gap > 16) ? gap : 16))
                fail($sformatf("starts %0d clocks apart gave codes %0.1f ns apart, expected %0.1f ns",
                               gap, spacing, PERIOD * ((gap > 16) ? gap : 16)));
        end
    endtask

    // Starts that arrive during one conversion are served by one more.
    task automatic start_triple();
        integer first;
        wait_idle();
        clocks(20);
        first = valid_times.size();
        pulse_start();
        clocks(3);
        pulse_start();
        clocks(4);
        pulse_start();
        wait_idle();
        clocks(4);
        if (valid_times.size() - first != 2)
            fail($sformatf("three starts within one conversion gave %0d valid pulses, expected 2", valid_times.size() - first));
    endtask

    // RESET TEST
    // rst_n falls at a seeded clock and phase of a conversion in either mode
    // and rises at another phase. Phases within 1 ns of a rising clock edge
    // are moved on, because a release there is a recovery violation that a
    // synchroniser ahead of rst_n must prevent.
    task automatic away_from_edge();
        real phase;
        phase = $realtime - PERIOD / 2;
        phase = phase - PERIOD * $floor(phase / PERIOD);
        if (phase < 1.0) #(1.0 - phase);
        else if (phase > PERIOD - 1.0) #(PERIOD + 1.0 - phase);
    endtask

    task automatic reset_values();
        count_unknown();
        internal_reset_values();
        if (outputs !== {1'b1, 1'b1, 1'b0, 1'b0, 10'd0, 10'd0, 10'd0, 1'b0})
            fail($sformatf("outputs in reset are samp rst drv comp_clk %b%b%b%b dp %b dn %b dout %b valid %b",
                           samp, rst, drv, comp_clk, dp, dn, dout, valid));
    endtask

    task automatic reset_at_random();
        @(negedge clk) continuous = draw_reset(0, 1);
        if (draw_reset(0, 1)) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (draw_reset(0, 40)) @(posedge clk);
        #(1.0 + 0.1 * draw_reset(0, 600));
        away_from_edge();
        rst_n = 1'b0;
        #0.5 reset_values();
        #(0.1 * draw_reset(0, 1500));
        away_from_edge();
        rst_n = 1'b1;
        if (draw_reset(0, 1)) begin
            clocks(draw_reset(0, 20));
            pulse_start();
        end
        clocks(draw_reset(20, 50));
    endtask

    // SEQUENCE
    // +resets_only leaves out the conversion list and the single-mode runs.
    string  path;
    bit     resets_only;
    integer gaps[] = '{1, 2, 3, 4, 7, 8, 12, 13, 14, 15, 16, 17, 18, 19, 20, 31, 32, 33, 47, 48, 100};

    initial begin
        resets_only = $test$plusargs("resets_only");
        if ($value$plusargs("levels=%s", path)) begin
            read_levels(path);
            listing = 1'b1;
        end else begin
            build_levels();
        end

        // Power-up reset in single mode, then one requested conversion
        continuous = 1'b0;
        #10 rst_n = 1'b0;
        #0.5 reset_values();
        watching = 1'b1;
        #(PERIOD * 2) rst_n = 1'b1;
        checking = 1'b1;
        clocks(40);
        pulse_start();
        wait_idle();

        // Continuous conversions of the list
        if (!resets_only) begin
            continuous = 1'b1;
            wait (checked == levels.size());
            $display("continuous conversions %0d", checked);
        end

        if (!listing && !resets_only) begin
            // Single conversions, continuous dropped during a conversion
            clocks(5);
            continuous = 1'b0;
            wait_idle();
            clocks(40);
            foreach (gaps[index]) start_pair(gaps[index]);
            start_triple();

            wait_idle();
            start = 1'b1;
            clocks(40);
            start = 1'b0;

            for (int index = 0; index < RANDOM_STARTS; index++) begin
                case (draw(0, 3))
                    0, 1: begin
                        clocks(draw(0, 30));
                        pulse_start();
                    end
                    2: begin
                        clocks(draw(0, 30));
                        continuous = ~continuous;
                    end
                    3: begin
                        clocks(draw(0, 30));
                        start = 1'b1;
                        continuous = ~continuous;
                        @(negedge clk) start = 1'b0;
                    end
                endcase
            end
            continuous = 1'b0;
            wait_idle();
            $display("conversions after single and mixed runs %0d", checked);
        end

        if (!listing) begin
            for (int index = 0; index < RESETS; index++) reset_at_random();
            continuous = 1'b0;
            wait_idle();
            clocks(20);
            $display("conversions after reset test %0d", checked);
        end

        clocks(4);
        if (seen_valid != expected_valid)
            fail($sformatf("%0d valid pulses, expected %0d", seen_valid, expected_valid));
        $display("valid pulses %0d expected %0d", seen_valid, expected_valid);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(PERIOD * 16 * 20000);
        fail($sformatf("time-out after %0d conversions", checked));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
