`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, so the ports are packed here
module soave_logic_cosim (
    input  logic [18:0] inputs,
    output logic [156:0] outputs
);

    logic [89:0] trim;
    logic [74:0] raise_n;
    logic [74:0] lower_n;

    soave_logic logic_top (
        .clk     (inputs[0]),
        .rst_n   (inputs[1]),
        .en      (inputs[2]),
        .t       (inputs[17:3]),
        .cal     (inputs[18]),
        .code    (outputs[3:0]),
        .ready   (outputs[4]),
        .cal_on  (outputs[5]),
        .cal_on_n(outputs[6]),
        .trim    (trim),
        .raise_n (raise_n),
        .lower_n (lower_n)
    );

    // ten trim lines a latch, its raise bits then its lower bits, lsb first
    for (genvar k = 0; k < 15; k++) begin : lines
        assign outputs[7 + 10 * k +: 5] = raise_n[5 * k +: 5];
        assign outputs[12 + 10 * k +: 5] = lower_n[5 * k +: 5];
    end

endmodule
