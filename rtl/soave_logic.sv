`timescale 1ns / 1ps

module soave_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        cal,
    input  logic [15:1] t,
    output logic [3:0]  code,
    output logic        ready,
    output logic        cal_on,
    output logic        cal_on_n,
    output logic [89:0] trim,
    output logic [74:0] raise_n,
    output logic [74:0] lower_n
);

    logic woken;
    logic busy;

    soave_encoder encoder (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .t    (t),
        .code (code),
        .ready(woken)
    );

    soave_calibration calibration (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .cal   (cal),
        .woken (woken),
        .t     (t),
        .busy  (busy),
        .cal_on(cal_on),
        .trim  (trim)
    );

    assign ready = woken & ~busy;
    assign cal_on_n = ~cal_on;

    // trim lines, active low: a positive trim turns on the sources that raise the threshold
    always_comb begin
        for (int k = 0; k < 15; k++) begin
            for (int b = 0; b < 5; b++) begin
                raise_n[5 * k + b] = ~(trim[6 * k + 5] & trim[6 * k + b]);
                lower_n[5 * k + b] = ~(~trim[6 * k + 5] & trim[6 * k + b]);
            end
        end
    end

endmodule
