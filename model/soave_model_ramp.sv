`timescale 1ns / 1ps

module soave_model_ramp;

    real vin;
    logic clk;
    logic en;
    logic rst_n;
    logic [15:1] t;
    logic [3:0] code;
    logic ready;

    real span;
    real start;
    real duration;
    real enable_at;
    integer clocks;
    integer out;
    string path;
    string levels_path;
    real levels [$];
    real decided;

    soave_model analog (
        .vdda(1.8), .vssa(0.0), .vin(vin), .vref(0.6), .ibias(10e-6),
        .clk(clk), .en(en), .cal(1'b0), .trim(90'b0), .t(t)
    );

    soave_encoder encoder (
        .clk(clk), .rst_n(rst_n), .en(en), .t(t), .code(code), .ready(ready)
    );

    // rising ramp of the difference, clamped at both ends, or the level given for the falling edge at now
    function automatic real difference(input real now);
        real share;
        integer index;
        if (levels.size() > 0) begin
            index = $rtoi((now - 50.0) / 100.0 + 0.5);
            if (index < 0) index = 0;
            if (index >= levels.size()) index = levels.size() - 1;
            return levels[index];
        end
        share = (now - start) / duration;
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return span * (2.0 * share - 1.0);
    endfunction

    task automatic read_levels(input string file_path);
        integer file;
        real value;
        file = $fopen(file_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", file_path);
        while ($fscanf(file, "%f\n", value) == 1) levels.push_back(value);
        if (!$feof(file)) $fatal(1, "unreadable line in %s", file_path);
        $fclose(file);
        if (levels.size() == 0) $fatal(1, "no levels in %s", file_path);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out= file");
        if ($value$plusargs("levels=%s", levels_path)) read_levels(levels_path);
        if (!$value$plusargs("span=%f", span) && levels.size() == 0) $fatal(1, "no +span= half span in volts");
        if (!$value$plusargs("start=%f", start)) start = 1200.0;
        if (!$value$plusargs("duration=%f", duration)) duration = 25600.0;
        if (!$value$plusargs("clocks=%d", clocks)) clocks = 271;
        if (!$value$plusargs("enable=%f", enable_at)) enable_at = 0.0;
        vin = 0.6 + difference(50.0);
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(out, "time input code ready");
    end

    // clock high first, falling edges at 50 ns plus whole periods
    initial begin
        clk = 1'b1;
        forever #50 clk = ~clk;
    end

    initial begin
        rst_n = 1'b0;
        en = 1'b0;
        #21 rst_n = 1'b1;
    end

    initial begin
        #(enable_at) en = 1'b1;
    end

    // the input for the coming falling edge is set on the rising edge
    always @(posedge clk) vin = 0.6 + difference($realtime + 50.0);

    // each code leaves on the rising edge after its decision
    always @(negedge clk) decided <= vin - 0.6;

    always @(posedge clk) begin
        #1 $fdisplay(out, "%.3f %.9f %0d %0d", $realtime, decided, $signed(code), ready);
    end

    initial begin
        #(100.0 * clocks);
        $fclose(out);
        $finish;
    end

endmodule
