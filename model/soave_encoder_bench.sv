`timescale 1ns / 1ps

module soave_encoder_bench;

    localparam real PERIOD = 100.0;
    localparam real VREF = 0.6;
    localparam real GUARD = 5e-6;
    localparam int MAIN = 0;
    localparam int PROBE = 1;

    real vin = VREF;
    real vref = VREF;
    logic clk = 1'b0;

    logic en = 1'b0;
    logic rst_n = 1'b0;
    logic [15:1] t;
    logic [3:0] code;
    logic ready;

    logic probe_en = 1'b0;
    logic probe_rst_n = 1'b0;
    logic [15:1] probe_t = '0;
    logic [3:0] probe_code;
    logic probe_ready;

    // reset phases after a rising edge, and input steps around each threshold
    real reset_delays [7] = '{1.0, 25.0, 49.5, 50.0, 50.5, 75.0, 99.5};
    real threshold_steps [8] = '{-1e-3, -100e-6, -20e-6, -8e-6, 8e-6, 20e-6, 100e-6, 1e-3};

    int checks = 0;
    int failures = 0;

    soave_model analog (
        .vdda(1.8),
        .vssa(0.0),
        .vin(vin),
        .vref(vref),
        .ibias(10e-6),
        .clk(clk),
        .en(en),
        .t(t)
    );

    soave_encoder encoder (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .t(t),
        .code(code),
        .ready(ready)
    );

    // second encoder, thermometer driven by the bench
    soave_encoder probe (
        .clk(clk),
        .rst_n(probe_rst_n),
        .en(probe_en),
        .t(probe_t),
        .code(probe_code),
        .ready(probe_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // checks
    task automatic check_code(input string what, input int expected, input logic [3:0] seen);
        checks++;
        if (seen !== 4'(expected)) begin
            failures++;
            $display("failed: %s, expected code %0d, seen %0d (%b) at %.3f ns", what, expected, $signed(seen), seen, $realtime);
        end
    endtask

    task automatic check_bit(input string what, input logic expected, input logic seen);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("failed: %s, expected %b, seen %b at %.3f ns", what, expected, seen, $realtime);
        end
    endtask

    // access to either encoder
    function automatic logic [3:0] code_of(input int which);
        return which == PROBE ? probe_code : code;
    endfunction

    function automatic logic ready_of(input int which);
        return which == PROBE ? probe_ready : ready;
    endfunction

    function automatic string name_of(input int which);
        return which == PROBE ? "probe" : "encoder";
    endfunction

    task automatic drive_en(input int which, input logic value);
        if (which == PROBE) probe_en = value;
        else en = value;
    endtask

    task automatic drive_rst_n(input int which, input logic value);
        if (which == PROBE) probe_rst_n = value;
        else rst_n = value;
    endtask

    // expected code from the model's thresholds
    function automatic int predicted(input real difference);
        int count = 0;
        for (int k = 1; k <= 15; k++) begin
            if (analog.level[k] < difference) count++;
        end
        return count - 8;
    endfunction

    function automatic bit near_threshold(input real difference);
        for (int k = 1; k <= 15; k++) begin
            if (difference > analog.level[k] - GUARD && difference < analog.level[k] + GUARD) return 1'b1;
        end
        return 1'b0;
    endfunction

    function automatic logic [15:1] thermometer(input int level);
        return 15'((32'd1 << level) - 1);
    endfunction

    // code monitor on the model chain
    real decided;
    bit decision_checked = 1'b0;

    always @(negedge clk) begin
        decided = vin - vref;
        decision_checked = en && !near_threshold(decided);
    end

    // a code is due whenever READY is high after the edge, including the first one after wake-up
    always @(posedge clk) begin
        #1;
        if (rst_n && ready && decision_checked)
            check_code($sformatf("code at %.4f mV (t %b)", decided * 1e3, t), predicted(decided), code);
    end

    task automatic convert(input real difference);
        @(posedge clk);
        #10 vin = vref + difference;
    endtask

    task automatic convert_saturated(input real difference, input int expected);
        @(posedge clk);
        #10 vin = vref + difference;
        @(posedge clk);
        #1 check_code($sformatf("saturated code at %.1f mV", difference * 1e3), expected, code);
    endtask

    // thermometer patterns on the probe
    task automatic apply_pattern(input logic [15:1] pattern, input int expected, input string what);
        @(negedge clk);
        #10 probe_t = pattern;
        @(posedge clk);
        #1 check_code($sformatf("%s %b", what, pattern), expected, probe_code);
    endtask

    // wake-up, EN set at a delay after a rising edge so it changes only while CLK is high
    task automatic wake(input int which, input real delay);
        string phase = $sformatf("%s, en %.1f ns after the rising edge", name_of(which), delay);

        @(posedge clk);
        #1 drive_en(which, 1'b0);
        repeat (2) @(posedge clk);
        #(delay) check_bit({"ready asleep, ", phase}, 1'b0, ready_of(which));
        drive_en(which, 1'b1);

        for (int edge_count = 1; edge_count <= 13; edge_count++) begin
            @(posedge clk);
            #1 check_bit($sformatf("ready after edge %0d, %s", edge_count, phase), edge_count >= 10, ready_of(which));
            #(PERIOD - 2) check_bit($sformatf("ready before edge %0d, %s", edge_count + 1, phase), edge_count >= 10, ready_of(which));
        end

        @(posedge clk);
        #(delay) drive_en(which, 1'b0);
        #(PERIOD - delay - 1) check_bit({"ready before the edge that registers en low, ", phase}, 1'b1, ready_of(which));
        @(posedge clk);
        #(delay) check_bit({"ready after the edge that registers en low, ", phase}, 1'b0, ready_of(which));
        drive_en(which, 1'b1);

        for (int edge_count = 1; edge_count <= 10; edge_count++) begin
            @(posedge clk);
            #1 check_bit($sformatf("ready after edge %0d of a second wake-up, %s", edge_count, phase), edge_count >= 10, ready_of(which));
        end
    endtask

    // reset asserted at a delay after a rising edge, cleared outputs due before any edge
    task automatic reset_at(input int which, input real delay);
        string phase = $sformatf("%s, rst_n %.1f ns after the rising edge", name_of(which), delay);

        repeat (11) @(posedge clk);
        #1 check_bit({"ready before reset, ", phase}, 1'b1, ready_of(which));
        checks++;
        if (code_of(which) === 4'd0) begin
            failures++;
            $display("failed: code before reset, expected nonzero, seen 0, %s", phase);
        end

        #(delay - 1) drive_rst_n(which, 1'b0);
        #0.001 check_code({"code at reset, ", phase}, 0, code_of(which));
        check_bit({"ready at reset, ", phase}, 1'b0, ready_of(which));

        repeat (2) @(posedge clk);
        #1 check_code({"code held in reset, ", phase}, 0, code_of(which));
        check_bit({"ready held in reset, ", phase}, 1'b0, ready_of(which));

        #24 drive_rst_n(which, 1'b1);
        for (int edge_count = 1; edge_count <= 10; edge_count++) begin
            @(posedge clk);
            #1 check_bit($sformatf("ready after edge %0d past reset, %s", edge_count, phase), edge_count >= 10, ready_of(which));
        end
    endtask

    initial begin
        real sweep;
        logic [15:1] pattern;

        #20 rst_n = 1'b1;
        probe_rst_n = 1'b1;

        // bubble correction
        for (int level = 0; level <= 15; level++) begin
            apply_pattern(thermometer(level), level - 8, $sformatf("level %0d", level));
            for (int j = 1; j <= 15; j++) begin
                pattern = thermometer(level) ^ (15'd1 << (j - 1));
                if (j <= level - 2 || j >= level + 3)
                    apply_pattern(pattern, level - 8, $sformatf("level %0d, bubble at bit %0d", level, j));
                // a bubble next to the edge reads as 1 0 1, which majority takes as the level between
                else if (j == level - 1)
                    apply_pattern(pattern, level - 9, $sformatf("level %0d, hole under the top at bit %0d", level, j));
                else if (j == level + 2)
                    apply_pattern(pattern, level - 7, $sformatf("level %0d, one above the top at bit %0d", level, j));
            end
        end
        apply_pattern('0, -8, "all zeros");
        apply_pattern('1, 7, "all ones");

        // wake-up and ready
        vin = vref + 12.3e-3;
        wake(PROBE, 0.5);
        wake(PROBE, 49.5);
        wake(MAIN, 0.5);
        wake(MAIN, 49.5);

        // ready restarts after a short enable
        @(posedge clk);
        #1 probe_en = 1'b0;
        @(posedge clk);
        #1 probe_en = 1'b1;
        repeat (5) @(posedge clk);
        #1 probe_en = 1'b0;
        @(posedge clk);
        #1 probe_en = 1'b1;
        for (int edge_count = 1; edge_count <= 10; edge_count++) begin
            @(posedge clk);
            #1 check_bit($sformatf("ready after edge %0d of a wake-up cut short", edge_count), edge_count >= 10, probe_ready);
        end

        // conversions across and beyond the window
        for (sweep = -80e-3; sweep <= 80.01e-3; sweep += 0.25e-3) convert(sweep);
        for (int k = 1; k <= 15; k++) begin
            foreach (threshold_steps[s]) convert(analog.level[k] + threshold_steps[s]);
        end

        // saturation
        convert_saturated(-60e-3, -8);
        convert_saturated(-0.2, -8);
        convert_saturated(-0.9, -8);
        convert_saturated(60e-3, 7);
        convert_saturated(0.2, 7);
        convert_saturated(0.9, 7);

        // asynchronous reset
        vin = vref + 12.3e-3;
        probe_t = thermometer(12);
        foreach (reset_delays[d]) begin
            reset_at(PROBE, reset_delays[d]);
            reset_at(MAIN, reset_delays[d]);
        end

        @(posedge clk);
        #1 $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #20ms;
        $fatal(1, "soave_encoder_bench: timed out");
    end

endmodule
