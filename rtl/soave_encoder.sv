`timescale 1ns / 1ps

module soave_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [15:1] t,
    output logic [3:0]  code,
    output logic        ready
);

    localparam int unsigned WAKE_EDGES = 10;

    logic [16:0] padded;
    logic [15:1] corrected;
    logic [4:0]  ones;
    logic [3:0]  edges;

    // bubble correction
    assign padded = {1'b0, t, 1'b1};

    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            corrected[k] = (padded[k - 1] & padded[k]) | (padded[k] & padded[k + 1]) | (padded[k - 1] & padded[k + 1]);
        end
    end

    // thermometer count
    always_comb begin
        ones = '0;
        for (int k = 1; k <= 15; k++) begin
            ones = ones + {4'b0, corrected[k]};
        end
    end

    // code register, two's complement of ones - 8
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
        end else begin
            code <= ones[3:0] ^ 4'b1000;
        end
    end

    // ready on the tenth edge with en registered high, the registering edge counted first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
            ready <= 1'b0;
        end else if (!en) begin
            edges <= '0;
            ready <= 1'b0;
        end else begin
            if (edges != WAKE_EDGES[3:0]) begin
                edges <= edges + 4'd1;
            end
            ready <= edges >= WAKE_EDGES[3:0] - 4'd1;
        end
    end

endmodule
