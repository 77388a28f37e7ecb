`timescale 1ns / 1ps

module soave_calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        cal,
    input  logic        woken,
    input  logic [15:1] t,
    output logic        busy,
    output logic        cal_on,
    output logic [89:0] trim
);

    localparam int unsigned SETTLE_CLOCKS = 8;
    localparam int unsigned VOTE_DECISIONS = 7;
    localparam int unsigned RETURN_CLOCKS = 2;
    localparam logic [4:0] MAGNITUDE_END = 5'd31;

    typedef enum logic [2:0] {IDLE, WAKE, SETTLE, SEARCH, VOTE, OUTWARD, RESTORE} state_t;

    state_t      state;
    logic        cal_last;
    logic [3:0]  clocks;
    logic [5:0]  probe;
    logic [2:0]  ones [1:15];
    logic [15:1] majority;
    logic [15:1] outward;
    logic [15:1] outward_next;
    logic [15:1] sign;
    logic [4:0]  magnitude [1:15];
    logic [15:1] crossed;
    logic [5:0]  voted [1:15];

    assign busy = state != IDLE;

    // majority of the vote, the last decision taken straight from t
    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            majority[k] = {1'b0, ones[k]} + {3'b0, t[k]} >= 4'(VOTE_DECISIONS / 2 + 1);
        end
    end

    // A decision of 1 at zero trim puts the threshold below zero, so it sets the sign positive. Each magnitude bit
    // from bit 4 down is then kept while the decision keeps that polarity.
    function automatic logic [5:0] next_trim(input logic [5:0] present, input logic [5:0] bit_probe, input logic decision);
        if (bit_probe[5]) return {decision, 5'b10000};
        if (decision == present[5]) return present | (bit_probe >> 1);
        return (present & ~bit_probe) | (bit_probe >> 1);
    endfunction

    // A vote that finds the latch crossed moves the magnitude one step back toward zero, and any other tries one step
    // further out. At zero magnitude a crossing reverses the sign instead, so the sign follows the polarity at zero
    // trim and the step out is tried in the new sign.
    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            sign[k] = trim[6 * (k - 1) + 5];
            magnitude[k] = trim[6 * (k - 1) +: 5];
            crossed[k] = majority[k] != sign[k];
            if (crossed[k] && magnitude[k] != 5'd0) begin
                voted[k] = {sign[k], magnitude[k] - 5'd1};
                outward_next[k] = 1'b0;
            end else if (crossed[k]) begin
                voted[k] = {~sign[k], 5'd1};
                outward_next[k] = 1'b1;
            end else if (magnitude[k] != MAGNITUDE_END) begin
                voted[k] = {sign[k], magnitude[k] + 5'd1};
                outward_next[k] = 1'b1;
            end else begin
                voted[k] = {sign[k], magnitude[k]};
                outward_next[k] = 1'b0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cal_last <= 1'b0;
            cal_on <= 1'b0;
            clocks <= '0;
            probe <= '0;
            trim <= '0;
            outward <= '0;
            for (int k = 1; k <= 15; k++) ones[k] <= '0;
        end else begin
            // CAL is registered while EN is low as well, so a CAL that rises during sleep starts nothing
            cal_last <= cal;

            if (!en) begin
                // a search cut short leaves no calibration, so its trims are dropped
                if (state != IDLE) trim <= '0;
                state <= IDLE;
                cal_on <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (cal && !cal_last) state <= WAKE;
                    end

                    // the encoder's wake count first
                    WAKE: begin
                        if (woken) begin
                            state <= SETTLE;
                            cal_on <= 1'b1;
                            clocks <= '0;
                            trim <= '0;
                        end
                    end

                    // inputs switched onto the taps
                    SETTLE: begin
                        clocks <= clocks + 4'd1;
                        if (clocks == 4'(SETTLE_CLOCKS - 1)) begin
                            state <= SEARCH;
                            clocks <= '0;
                            probe <= 6'b100000;
                        end
                    end

                    // Successive approximation takes one decision a step. A decision far from the toggle point is
                    // reliable, so noise can only mislead the steps near it, and the result stays within a step or
                    // so of the toggle point for the votes to correct.
                    SEARCH: begin
                        probe <= probe >> 1;
                        for (int k = 1; k <= 15; k++) begin
                            trim[6 * (k - 1) +: 6] <= next_trim(trim[6 * (k - 1) +: 6], probe, t[k]);
                        end
                        if (probe[0]) begin
                            state <= VOTE;
                            clocks <= '0;
                            for (int k = 1; k <= 15; k++) ones[k] <= '0;
                        end
                    end

                    // majority at the searched trim, then a step out for every latch that has not crossed
                    VOTE: begin
                        clocks <= clocks + 4'd1;
                        for (int k = 1; k <= 15; k++) ones[k] <= ones[k] + {2'b0, t[k]};
                        if (clocks == 4'(VOTE_DECISIONS - 1)) begin
                            state <= OUTWARD;
                            clocks <= '0;
                            outward <= outward_next;
                            for (int k = 1; k <= 15; k++) begin
                                ones[k] <= '0;
                                trim[6 * (k - 1) +: 6] <= voted[k];
                            end
                        end
                    end

                    // the step out is kept unless its majority shows the latch crossed
                    OUTWARD: begin
                        clocks <= clocks + 4'd1;
                        for (int k = 1; k <= 15; k++) ones[k] <= ones[k] + {2'b0, t[k]};
                        if (clocks == 4'(VOTE_DECISIONS - 1)) begin
                            state <= RESTORE;
                            cal_on <= 1'b0;
                            clocks <= '0;
                            for (int k = 1; k <= 15; k++) begin
                                ones[k] <= '0;
                                if (outward[k] && crossed[k]) trim[6 * (k - 1) +: 5] <= magnitude[k] - 5'd1;
                            end
                            outward <= '0;
                        end
                    end

                    // inputs back on the preamplifier
                    RESTORE: begin
                        clocks <= clocks + 4'd1;
                        if (clocks == 4'(RETURN_CLOCKS - 1)) begin
                            state <= IDLE;
                            clocks <= '0;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
