`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, so the ports are packed here
module soave_logic_cosim (
    input  logic [18:0] inputs,
    output logic [96:0] outputs
);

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
        .trim    (outputs[96:7])
    );

endmodule
