`timescale 1ns / 1ps

module soave_encoder_bench;

    localparam real PERIOD = 100.0;
    localparam real VREF = 0.6;
    localparam real GUARD = 5e-6;
    localparam int MAIN = 0;
    localparam int PROBE = 1;

    // calibration draws and timing
    localparam int DRAWS = 4;
    localparam real OFFSET_SIGMA = 15e-3;
    localparam real TRIM_STEP = 2.5e-3;
    localparam real LATCH_NOISE = 0.3 * TRIM_STEP;
    localparam int TRIM_END = 31;
    localparam int CAL_EDGES = 31;
    localparam int CAL_EDGES_WAKING = 40;
    localparam int CAL_ON_EDGES = 28;
    localparam int RETURN_EDGES = 2;
    localparam int CAL_LIMIT = 200;
    localparam real RAMP_SPAN = 45e-3;

    real vin = VREF;
    real vref = VREF;
    logic clk = 1'b0;

    logic en = 1'b0;
    logic rst_n;
    logic [15:1] t;
    logic [3:0] code;
    logic ready;
    logic cal = 1'b0;
    logic cal_on;
    logic cal_on_n;
    logic [89:0] trim;
    logic [74:0] raise_n;
    logic [74:0] lower_n;

    logic probe_en = 1'b0;
    logic probe_rst_n;
    logic [15:1] probe_t = '0;
    logic [3:0] probe_code;
    logic probe_ready;
    logic probe_cal_on;
    logic probe_cal_on_n;
    logic [89:0] probe_trim;

    // reset phases after a rising edge, and input steps around each threshold
    real reset_delays [7] = '{1.0, 25.0, 49.5, 50.0, 50.5, 75.0, 99.5};
    real threshold_steps [8] = '{-1e-3, -100e-6, -20e-6, -8e-6, 8e-6, 20e-6, 100e-6, 1e-3};

    int checks = 0;
    int failures = 0;
    int draw_seed = 11;

    soave_model analog (
        .vdda(1.8),
        .vssa(0.0),
        .vin(vin),
        .vref(vref),
        .ibias(10e-6),
        .clk(clk),
        .en(en),
        .cal(cal_on),
        .trim(trim),
        .t(t)
    );

    soave_logic converter (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .cal(cal),
        .t(t),
        .code(code),
        .ready(ready),
        .cal_on(cal_on),
        .cal_on_n(cal_on_n),
        .trim(trim),
        .raise_n(raise_n),
        .lower_n(lower_n)
    );

    // second copy, thermometer driven by the bench
    soave_logic probe (
        .clk(clk),
        .rst_n(probe_rst_n),
        .en(probe_en),
        .cal(1'b0),
        .t(probe_t),
        .code(probe_code),
        .ready(probe_ready),
        .cal_on(probe_cal_on),
        .cal_on_n(probe_cal_on_n),
        .trim(probe_trim)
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

    // Latch noise moves decisions within about six sigma of a threshold, referred to the input through the least
    // slope that the window's thresholds see (80% of the gain).
    function automatic real guard();
        return GUARD + 6.0 * analog.latch_noise / (0.8 * analog.gain);
    endfunction

    function automatic bit near_threshold(input real difference);
        for (int k = 1; k <= 15; k++) begin
            if (difference > analog.level[k] - guard() && difference < analog.level[k] + guard()) return 1'b1;
        end
        return 1'b0;
    endfunction

    function automatic logic [15:1] thermometer(input int level);
        return 15'((32'd1 << level) - 1);
    endfunction

    // code monitor on the model chain
    real decided;
    bit decision_checked = 1'b0;
    bit codes_checked = 1'b1;

    // codes seen on a ramp
    bit tracking = 1'b0;
    bit seen [16];
    int reversals;
    int last_checked;
    int unready;

    always @(negedge clk) begin
        decided = vin - vref;
        decision_checked = en && !near_threshold(decided);
    end

    // a code is due whenever READY is high after the edge, including the first one after wake-up
    always @(posedge clk) begin
        #1;
        if (rst_n && ready && decision_checked && codes_checked)
            check_code($sformatf("code at %.4f mV (t %b)", decided * 1e3, t), predicted(decided), code);
        if (tracking && !ready) unready++;
        if (tracking && ready) begin
            seen[$signed(code) + 8] = 1'b1;
            if (decision_checked && $signed(code) < last_checked) reversals++;
            if (decision_checked) last_checked = $signed(code);
        end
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

    // trims
    function automatic int trim_of(input logic [89:0] bus, input int k);
        int magnitude = bus[6 * (k - 1) +: 5];
        return bus[6 * (k - 1) + 5] ? magnitude : -magnitude;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int best_trim(input int k);
        int best = 0;
        for (int v = -TRIM_END; v <= TRIM_END; v++) begin
            if (magnitude(analog.offset[k] + analog.trim_step[k] * v) < magnitude(analog.offset[k] + analog.trim_step[k] * best))
                best = v;
        end
        return best;
    endfunction

    task automatic check_trims_cleared(input string what);
        checks++;
        if (trim !== '0) begin
            failures++;
            $display("failed: %s, expected cleared trims, seen %h at %.3f ns", what, trim, $realtime);
        end
    endtask

    task automatic check_trims_kept(input string what, input logic [89:0] expected);
        checks++;
        if (trim !== expected) begin
            failures++;
            $display("failed: %s, expected trims %h, seen %h at %.3f ns", what, expected, trim, $realtime);
        end
    endtask

    task automatic check_converged(input int draw);
        int v;
        int best;
        int off [3] = '{0, 0, 0};
        logic [4:0] raised;
        logic [4:0] lowered;

        for (int k = 1; k <= 15; k++) begin
            v = trim_of(trim, k);
            best = best_trim(k);
            off[v == best ? 0 : v >= best - 1 && v <= best + 1 ? 1 : 2]++;
            checks++;
            if ((^trim[6 * (k - 1) +: 6]) === 1'bx || v > best + 1 || v < best - 1) begin
                failures++;
                $display("failed: draw %0d, trim %0d is %0d, best %0d (offset %.2f mV, step %.3f mV)", draw, k, v, best,
                         analog.offset[k] * 1e3, analog.trim_step[k] * 1e3);
            end
            checks++;
            if ((v == TRIM_END || v == -TRIM_END) && v != best) begin
                failures++;
                $display("failed: draw %0d, trim %0d at the end of its range (%0d), best %0d", draw, k, v, best);
            end

            // active-low lines, the magnitude on the side of the sign
            raised = trim[6 * (k - 1) + 5] ? ~trim[6 * (k - 1) +: 5] : 5'b11111;
            lowered = trim[6 * (k - 1) + 5] ? 5'b11111 : ~trim[6 * (k - 1) +: 5];
            checks++;
            if (raise_n[5 * (k - 1) +: 5] !== raised || lower_n[5 * (k - 1) +: 5] !== lowered) begin
                failures++;
                $display("failed: draw %0d, trim %0d is %0d, raise_n %b and lower_n %b, expected %b and %b", draw, k, v,
                         raise_n[5 * (k - 1) +: 5], lower_n[5 * (k - 1) +: 5], raised, lowered);
            end
        end
        $display("draw %0d: %0d trims at the best, %0d one step from it, %0d further", draw, off[0], off[1], off[2]);
    endtask

    // offsets and trim steps at the latch inputs
    task automatic draw_offsets(input int draw);
        for (int k = 1; k <= 15; k++) begin
            analog.offset[k] = $dist_normal(draw_seed, 0, $rtoi(OFFSET_SIGMA * 1e6)) * 1e-6;
            analog.trim_step[k] = TRIM_STEP * (1.0 + $dist_uniform(draw_seed, -100, 100) * 1e-3);
        end

        // comparator 8 above comparators 9 and 10, which leaves code +1 missing
        if (draw == 0) begin
            analog.offset[8] = 50e-3;
            analog.offset[9] = 0.0;
            analog.offset[10] = -35e-3;
        end

        // just beyond either end of the trim range
        if (draw == 1) begin
            analog.offset[3] = 32.5 * analog.trim_step[3];
            analog.offset[13] = -33.0 * analog.trim_step[13];
        end

        analog.latch_noise = LATCH_NOISE;
        analog.place_levels();
    endtask

    // codes on a slow ramp across the window
    task automatic ramp_codes();
        foreach (seen[c]) seen[c] = 1'b0;
        reversals = 0;
        unready = 0;
        last_checked = -8;
        vin = vref - RAMP_SPAN;
        repeat (3) @(posedge clk);
        tracking = 1'b1;
        for (real sweep = -RAMP_SPAN; sweep <= RAMP_SPAN + 1e-6; sweep += 0.25e-3) convert(sweep);
        repeat (2) @(posedge clk);
        #2 tracking = 1'b0;
    endtask

    function automatic int missing_codes();
        int count = 0;
        foreach (seen[c]) count += !seen[c];
        return count;
    endfunction

    // thresholds after calibration, each code within half an lsb of the mean width
    task automatic check_widths(input int draw);
        real mean = (analog.level[15] - analog.level[1]) / 14.0;
        real width;

        for (int k = 1; k <= 14; k++) begin
            width = analog.level[k + 1] - analog.level[k];
            checks++;
            if (width < 0.5 * mean || width > 1.5 * mean) begin
                failures++;
                $display("failed: draw %0d, code %0d is %.3f lsb wide after calibration", draw, k - 7, width / mean);
            end
        end
    endtask

    // a rising CAL set while CLK is high, registered by edge 0
    task automatic calibrate(input int draw, input bit with_en, input bit hold_cal, input int expected);
        string what;
        int first = -1;
        bit switched;

        @(posedge clk);
        #(draw % 2 ? 49.5 : 0.5);
        checks++;
        if (with_en ? en !== 1'b0 : ready !== 1'b1) begin
            failures++;
            $display("failed: draw %0d, converter not in its starting state before CAL", draw);
        end
        cal = 1'b1;
        if (with_en) en = 1'b1;

        for (int edge_index = 0; edge_index <= CAL_LIMIT && (first < 0 || edge_index <= expected + 2); edge_index++) begin
            @(posedge clk);
            #1;
            if (first < 0 && ready === 1'b1) first = edge_index;
            if (edge_index <= expected + 2) begin
                what = $sformatf("draw %0d, edge %0d after CAL", draw, edge_index);
                switched = edge_index >= expected - RETURN_EDGES - CAL_ON_EDGES && edge_index < expected - RETURN_EDGES;
                check_bit({"ready, ", what}, edge_index >= expected, ready);
                check_bit({"cal_on, ", what}, switched, cal_on);
                check_bit({"cal_on_n, ", what}, !switched, cal_on_n);
            end
            if (edge_index == 4 && !hold_cal) cal = 1'b0;
        end

        checks++;
        if (first < 0 || first > CAL_LIMIT) begin
            failures++;
            $display("failed: draw %0d, READY %0d clocks after CAL, limit %0d", draw, first, CAL_LIMIT);
        end
        $display("draw %0d: calibration took %0d clocks from CAL to READY", draw, first);
    endtask

    // trims held while EN is low, and a CAL while asleep starts nothing
    task automatic sleep_with_trims(input int draw);
        logic [89:0] kept = trim;

        @(posedge clk);
        #1 en = 1'b0;
        repeat (3) @(posedge clk);
        #1 cal = 1'b1;
        repeat (3) @(posedge clk);
        #1 check_trims_kept($sformatf("draw %0d, trims asleep", draw), kept);
        check_bit($sformatf("draw %0d, cal_on asleep", draw), 1'b0, cal_on);
        en = 1'b1;

        for (int edge_count = 1; edge_count <= 12; edge_count++) begin
            @(posedge clk);
            #1 check_bit($sformatf("draw %0d, ready after edge %0d of a calibrated wake-up", draw, edge_count), edge_count >= 10, ready);
            check_bit($sformatf("draw %0d, cal_on after edge %0d of a calibrated wake-up", draw, edge_count), 1'b0, cal_on);
        end
        check_trims_kept($sformatf("draw %0d, trims after wake-up", draw), kept);
        cal = 1'b0;
    endtask

    // EN low in the search or in a vote drops the partial trims, registered on the given edge after CAL
    task automatic abort_calibration(input int draw, input int abort_edge, input string stage);
        string what = $sformatf("draw %0d, EN low on edge %0d in the %s", draw, abort_edge, stage);

        @(posedge clk);
        #0.5 cal = 1'b1;
        repeat (abort_edge) @(posedge clk);
        #1 checks++;
        if (trim === '0) begin
            failures++;
            $display("failed: %s, no trim set by the edge before", what);
        end
        check_bit({"cal_on before ", what}, 1'b1, cal_on);
        #48.5 en = 1'b0;
        @(posedge clk);
        #1 check_trims_cleared({"trims after ", what});
        check_bit({"cal_on after ", what}, 1'b0, cal_on);
        check_bit({"cal_on_n after ", what}, 1'b1, cal_on_n);
        check_bit({"ready after ", what}, 1'b0, ready);
        cal = 1'b0;
        @(posedge clk);
        #1 en = 1'b1;

        for (int edge_count = 1; edge_count <= 12; edge_count++) begin
            @(posedge clk);
            #1 check_bit($sformatf("ready after edge %0d past %s", edge_count, what), edge_count >= 10, ready);
        end
        check_trims_cleared({"trims past ", what});
    endtask

    // RST_N clears the trims at once
    task automatic reset_trims(input int draw);
        checks++;
        if (trim === '0) begin
            failures++;
            $display("failed: draw %0d, no trim set before reset", draw);
        end

        @(posedge clk);
        #30 rst_n = 1'b0;
        #0.001 check_trims_cleared($sformatf("draw %0d, trims at reset", draw));
        check_bit($sformatf("draw %0d, cal_on at reset", draw), 1'b0, cal_on);
        check_bit($sformatf("draw %0d, cal_on_n at reset", draw), 1'b1, cal_on_n);
        repeat (2) @(posedge clk);
        #1 check_trims_cleared($sformatf("draw %0d, trims held in reset", draw));
        #24 rst_n = 1'b1;

        for (int edge_count = 1; edge_count <= 10; edge_count++) begin
            @(posedge clk);
            #1 check_bit($sformatf("draw %0d, ready after edge %0d past reset", draw, edge_count), edge_count >= 10, ready);
        end
        check_trims_cleared($sformatf("draw %0d, trims past reset", draw));
    endtask

    task automatic calibration_draw(input int draw);
        draw_offsets(draw);

        // the first draw wakes together with CAL, from cleared trims and with a code missing
        if (draw == 0) begin
            check_trims_cleared("trims before any calibration");
            codes_checked = 1'b0;
            ramp_codes();
            codes_checked = 1'b1;
            checks++;
            if (missing_codes() == 0) begin
                failures++;
                $display("failed: draw 0 leaves no code missing before calibration");
            end
            $display("draw 0: %0d codes missing before calibration", missing_codes());
            @(posedge clk);
            #1 en = 1'b0;
            repeat (2) @(posedge clk);
            calibrate(draw, 1'b1, 1'b0, CAL_EDGES_WAKING);
        end else begin
            calibrate(draw, 1'b0, draw == 3, CAL_EDGES);
        end

        check_converged(draw);
        check_widths(draw);
        ramp_codes();
        checks++;
        if (missing_codes() != 0 || reversals != 0 || unready != 0) begin
            failures++;
            $display("failed: draw %0d, ramp after calibration with %0d codes missing, %0d reversals, %0d clocks not ready",
                     draw, missing_codes(), reversals, unready);
        end
        cal = 1'b0;

        if (draw == 1) begin
            sleep_with_trims(draw);
            ramp_codes();
        end
        if (draw == 2) begin
            abort_calibration(draw, 13, "search");
            abort_calibration(draw, 19, "vote");
            abort_calibration(draw, 26, "step out");
        end
        if (draw == 3) reset_trims(draw);
    endtask

    initial begin
        real sweep;
        logic [15:1] pattern;

        void'($value$plusargs("draw_seed=%d", draw_seed));

        // reset asserted after a zero delay, so the registers already wait on its edge
        #0 rst_n = 1'b0;
        probe_rst_n = 1'b0;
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

        // calibration
        for (int draw = 0; draw < DRAWS; draw++) calibration_draw(draw);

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
