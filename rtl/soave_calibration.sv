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
    localparam int unsigned STEP_DECISIONS = 7;
    localparam int unsigned RETURN_CLOCKS = 2;

    typedef enum logic [2:0] {IDLE, WAKE, SETTLE, SEARCH, RESTORE} state_t;

    state_t      state;
    logic        cal_last;
    logic [3:0]  clocks;
    logic [5:0]  probe;
    logic [2:0]  ones [1:15];
    logic [15:1] majority;

    assign busy = state != IDLE;

    // majority of the step's decisions, the last one taken straight from t
    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            majority[k] = {1'b0, ones[k]} + {3'b0, t[k]} >= 4'(STEP_DECISIONS / 2 + 1);
        end
    end

    // A decision of 1 at zero trim puts the threshold below zero, so it sets the sign positive. Each magnitude bit
    // from bit 4 down is then kept while the decisions keep that polarity.
    function automatic logic [5:0] next_trim(input logic [5:0] present, input logic [5:0] bit_probe, input logic decision);
        if (bit_probe[5]) return {decision, 5'b10000};
        if (decision == present[5]) return present | (bit_probe >> 1);
        return (present & ~bit_probe) | (bit_probe >> 1);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cal_last <= 1'b0;
            cal_on <= 1'b0;
            clocks <= '0;
            probe <= '0;
            trim <= '0;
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
                            for (int k = 1; k <= 15; k++) ones[k] <= '0;
                        end
                    end

                    // successive approximation, one step every seven decisions
                    SEARCH: begin
                        clocks <= clocks + 4'd1;
                        for (int k = 1; k <= 15; k++) ones[k] <= ones[k] + {2'b0, t[k]};
                        if (clocks == 4'(STEP_DECISIONS - 1)) begin
                            clocks <= '0;
                            probe <= probe >> 1;
                            for (int k = 1; k <= 15; k++) begin
                                ones[k] <= '0;
                                trim[6 * (k - 1) +: 6] <= next_trim(trim[6 * (k - 1) +: 6], probe, majority[k]);
                            end
                            if (probe[0]) begin
                                state <= RESTORE;
                                cal_on <= 1'b0;
                            end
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
