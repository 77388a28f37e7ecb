`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, and Icarus' shim carries at most 32 bits a port, so the outputs
// are packed into ports of 30 bits or fewer, listed in the vector in the order declared
module soave_logic_cosim (
    input  logic [18:0] inputs,
    output logic [6:0]  status,
    output logic [29:0] trims1,
    output logic [29:0] trims2,
    output logic [29:0] trims3,
    output logic [29:0] trims4,
    output logic [29:0] trims5
);

    logic [89:0]  trim;
    logic [74:0]  raise_n;
    logic [74:0]  lower_n;
    logic [149:0] lines;

    soave_logic logic_top (
        .clk     (inputs[0]),
        .rst_n   (inputs[1]),
        .en      (inputs[2]),
        .t       (inputs[17:3]),
        .cal     (inputs[18]),
        .code    (status[3:0]),
        .ready   (status[4]),
        .cal_on  (status[5]),
        .cal_on_n(status[6]),
        .trim    (trim),
        .raise_n (raise_n),
        .lower_n (lower_n)
    );

    // ten trim lines a latch, its raise bits then its lower bits, lsb first, three latches a port
    for (genvar k = 0; k < 15; k++) begin : latches
        assign lines[10 * k +: 5] = raise_n[5 * k +: 5];
        assign lines[10 * k + 5 +: 5] = lower_n[5 * k +: 5];
    end

    assign trims1 = lines[29:0];
    assign trims2 = lines[59:30];
    assign trims3 = lines[89:60];
    assign trims4 = lines[119:90];
    assign trims5 = lines[149:120];

endmodule
