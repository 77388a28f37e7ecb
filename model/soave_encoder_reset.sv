`timescale 1ns / 1ps

module soave_encoder_reset;

    localparam real PERIOD = 100.0;
    localparam real SAMPLE_STEP = 7.3;
    localparam int SAMPLE_COUNT = 800;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'bx;
    logic cal = 1'bx;
    logic [15:1] t = 'x;
    logic [3:0] code;
    logic ready;
    logic cal_on;
    logic cal_on_n;
    logic [89:0] trim;
    logic [74:0] raise_n;
    logic [74:0] lower_n;

    int samples = 0;
    int unknowns = 0;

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

    always #(PERIOD / 2) clk = ~clk;

    // assert after a zero delay so the registers already wait on the edge
    initial #0 rst_n = 1'b0;

    // inputs under reset
    initial begin
        #(2 * PERIOD + 10) en = 1'bz;
        cal = 1'bz;
        t = 'z;
        #(2 * PERIOD) en = 1'b1;
        cal = 1'b0;
        t = '1;
        #(2 * PERIOD) t = '0;
        cal = 1'b1;
        #(2 * PERIOD) en = 1'b0;
        t = 15'h5555;
        #(2 * PERIOD) en = 1'b1;
        cal = 1'b0;
        t = 15'h00ff;
        #(2 * PERIOD) t = 15'b000_00x0_z111_1111;
        cal = 1'b1;
        #(2 * PERIOD) en = 1'bx;
        cal = 1'bx;
        t = 15'h007f;
        forever begin
            #(PERIOD) en = $urandom_range(1);
            cal = $urandom_range(1);
            t = 15'($urandom);
        end
    end

    task automatic sample(input string when);
        samples++;
        // each signal on its own, since Icarus 13 finds a concatenation of known bits unknown
        if ($isunknown(code) || $isunknown(ready) || $isunknown(cal_on) || $isunknown(cal_on_n) || $isunknown(trim)
                || $isunknown(raise_n) || $isunknown(lower_n)) begin
            unknowns++;
            $display("unknown output %s at %.3f ns: code %b, ready %b, cal_on %b, cal_on_n %b, trim %h, raise_n %h, lower_n %h",
                     when, $realtime, code, ready, cal_on, cal_on_n, trim, raise_n, lower_n);
        end
    endtask

    // samples at a step that walks across the clock phase
    initial begin
        #0.001;
        repeat (SAMPLE_COUNT) begin
            sample("between edges");
            #(SAMPLE_STEP);
        end
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

    always @(clk) begin
        #0.001 sample("after an edge");
    end

endmodule
