// Sense-amplifier trim calibration

`timescale 1ns / 1ps

module calibration_controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  sa_out,
    output logic        cal_mode,
    output logic [15:0] trim,
    output logic        cal_done
);

    localparam int SETTLE_CYCLES = 4;

    typedef enum logic [1:0] {SETTLE, SEARCH, DONE} state_t;

    state_t      state;
    logic [2:0]  count;
    logic [1:0]  step;
    logic [3:0]  first;
    logic [3:0]  sign;
    logic [2:0]  magnitude [4];

    logic [2:0]  tested;
    logic [2:0]  next_magnitude [4];

    // keep the bit under test while the decision is unchanged, then try the next one
    always_comb begin
        tested = 3'b100 >> (step - 2'd1);
        for (int b = 0; b < 4; b++) begin
            next_magnitude[b] = (sa_out[b] == first[b]) ? magnitude[b] : (magnitude[b] & ~tested);
            if (step != 2'd3)
                next_magnitude[b] = next_magnitude[b] | (tested >> 1);
        end
    end

    // pack sign and magnitude per amplifier
    always_comb begin
        for (int b = 0; b < 4; b++)
            trim[4*b +: 4] = {sign[b], magnitude[b]};
    end

    // registers on the falling edge so trim settles before the next rising edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= SETTLE;
            count    <= '0;
            step     <= '0;
            first    <= '0;
            sign     <= '0;
            cal_mode <= 1'b0;
            cal_done <= 1'b0;
            for (int b = 0; b < 4; b++)
                magnitude[b] <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        state    <= SEARCH;
                        step     <= '0;
                        cal_mode <= 1'b1;
                    end
                    count <= count + 3'd1;
                end

                SEARCH: begin
                    for (int b = 0; b < 4; b++) begin
                        if (step == 2'd0) begin
                            // sign against the offset, then try the top magnitude bit
                            first[b]     <= sa_out[b];
                            sign[b]      <= sa_out[b];
                            magnitude[b] <= 3'b100;
                        end else begin
                            magnitude[b] <= next_magnitude[b];
                        end
                    end
                    if (step == 2'd3) begin
                        state    <= DONE;
                        cal_mode <= 1'b0;
                        cal_done <= 1'b1;
                    end
                    step <= step + 2'd1;
                end

                default: ;
            endcase
        end
    end

endmodule
