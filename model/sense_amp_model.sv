// StrongARM sense amplifier with trim, real-number model

`timescale 1ns / 1ps

module kabru_sense_amp_model #(
    parameter real OFFSET_MV  = 0.0,
    parameter real BIT0_MV    = 3.0,
    parameter real BIT1_MV    = 6.0,
    parameter real BIT2_MV    = 12.0,
    parameter real ROUND_MV   = 1.5,
    parameter real RESOLVE_NS = 0.4,
    parameter real TAU_NS     = 0.05
) (
    input  real        input_mv,
    input  logic       sae,
    input  logic [3:0] trim,
    input  logic       round_en,
    output logic       decision
);

    // a decision on exactly zero would hang the latch; clamp it to a microvolt
    localparam real FLOOR_MV = 1.0e-3;
    localparam real REFERENCE_MV = 100.0;

    real shift_mv;
    real effective_mv;
    real resolve_ns;
    logic next_decision;

    // input-referred shift of the trim, against its sign
    function automatic real trim_shift(input logic [3:0] code, input logic round);
        real magnitude;
        magnitude = (code[0] ? BIT0_MV : 0.0) + (code[1] ? BIT1_MV : 0.0)
                  + (code[2] ? BIT2_MV : 0.0) + (round ? ROUND_MV : 0.0);
        return code[3] ? -magnitude : magnitude;
    endfunction

    // resolve time grows with the log of the input's smallness
    function automatic real resolve_time(input real differential_mv);
        real size;
        size = (differential_mv < 0.0) ? -differential_mv : differential_mv;
        if (size < FLOOR_MV)
            size = FLOOR_MV;
        return RESOLVE_NS + TAU_NS * $ln(REFERENCE_MV / size);
    endfunction

    initial decision = 1'b0;

    // sample on SAE, then hold the decision until the next firing
    always @(posedge sae) begin
        shift_mv      = trim_shift(trim, round_en);
        effective_mv  = input_mv + OFFSET_MV + shift_mv;
        next_decision = effective_mv > 0.0;
        resolve_ns    = resolve_time(effective_mv);
        decision <= #(resolve_ns) next_decision;
    end

endmodule
