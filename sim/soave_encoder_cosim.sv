`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, so the ports are packed here
module soave_encoder_cosim (
    input  logic [17:0] inputs,
    output logic [4:0]  outputs
);

    soave_encoder encoder (
        .clk  (inputs[0]),
        .rst_n(inputs[1]),
        .en   (inputs[2]),
        .t    (inputs[17:3]),
        .code (outputs[3:0]),
        .ready(outputs[4])
    );

endmodule
