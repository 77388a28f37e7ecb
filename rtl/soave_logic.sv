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
    output logic [89:0] trim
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

endmodule
