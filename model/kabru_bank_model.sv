// kabru-bank macro, real-number model

`timescale 1ns / 1ps

// Defaults are tt figures of the model bench's block runs on the extracted sense column, with
// the trim weights at exact multiples of its step.
module kabru_bank_model #(
    // clock buffer and register, clock edge to registered address
    parameter real CLOCK_REGISTER_NS    = 0.30,
    // predecode, row decode and RWL rise, registered address to RWL at half supply
    parameter real DECODE_WORDLINE_NS   = 0.93,
    // SAE replica, clock edge to SAE at half supply, in a read and in a calibration cycle
    parameter real SENSE_ENABLE_NS      = 1.85,
    parameter real CALIBRATION_SENSE_ENABLE_NS = 1.31,
    // read bitline, one cell's read current into the bitline with its 16 cells and the
    // amplifier's held inputs, and the largest differential that the PMOS read mux passes
    parameter real READ_CURRENT_UA      = 389.0,
    parameter real BITLINE_CAPACITANCE_FF = 104.0,
    parameter real SWING_LIMIT_MV       = 766.0,
    // StrongARM resolve time at 100 mV and its time constant
    parameter real RESOLVE_NS           = 0.33,
    parameter real TAU_NS               = 0.036,
    // SR latch and output driver into 20 fF
    parameter real LATCH_OUTPUT_NS      = 0.45,
    // amplifier offsets and trim weights
    parameter real OFFSET0_MV           = 0.0,
    parameter real OFFSET1_MV           = 0.0,
    parameter real OFFSET2_MV           = 0.0,
    parameter real OFFSET3_MV           = 0.0,
    parameter real BIT0_MV              = 3.93,
    parameter real BIT1_MV              = 7.86,
    parameter real BIT2_MV              = 15.72,
    parameter real ROUND_MV             = 1.97
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    input  logic       we,
    output logic [3:0] dout,
    output logic       cal_done
);

    localparam int ROWS = 16;
    localparam int WORDS = 4;
    localparam int BITS = 4;

    // array, cells[row][column], bit b of word w in column 4b + w
    logic [ROWS-1:0] cells [ROWS];

    // controller and amplifiers
    logic        cal_mode;
    logic [15:0] trim;
    logic [3:0]  decision;
    logic        sae = 1'b0;
    logic        round_en = 1'b0;
    real         input_mv [BITS];

    real         wordline_ns;
    real         differential_mv;

    calibration_controller controller (
        .clk(clk), .rst_n(rst_n), .sa_out(dout),
        .cal_mode(cal_mode), .trim(trim), .cal_done(cal_done)
    );

    kabru_sense_amp_model #(
        .OFFSET_MV(OFFSET0_MV), .BIT0_MV(BIT0_MV), .BIT1_MV(BIT1_MV), .BIT2_MV(BIT2_MV),
        .ROUND_MV(ROUND_MV), .RESOLVE_NS(RESOLVE_NS), .TAU_NS(TAU_NS)
    ) amplifier0 (.input_mv(input_mv[0]), .sae(sae), .trim(trim[3:0]), .round_en(round_en),
                  .decision(decision[0]));

    kabru_sense_amp_model #(
        .OFFSET_MV(OFFSET1_MV), .BIT0_MV(BIT0_MV), .BIT1_MV(BIT1_MV), .BIT2_MV(BIT2_MV),
        .ROUND_MV(ROUND_MV), .RESOLVE_NS(RESOLVE_NS), .TAU_NS(TAU_NS)
    ) amplifier1 (.input_mv(input_mv[1]), .sae(sae), .trim(trim[7:4]), .round_en(round_en),
                  .decision(decision[1]));

    kabru_sense_amp_model #(
        .OFFSET_MV(OFFSET2_MV), .BIT0_MV(BIT0_MV), .BIT1_MV(BIT1_MV), .BIT2_MV(BIT2_MV),
        .ROUND_MV(ROUND_MV), .RESOLVE_NS(RESOLVE_NS), .TAU_NS(TAU_NS)
    ) amplifier2 (.input_mv(input_mv[2]), .sae(sae), .trim(trim[11:8]), .round_en(round_en),
                  .decision(decision[2]));

    kabru_sense_amp_model #(
        .OFFSET_MV(OFFSET3_MV), .BIT0_MV(BIT0_MV), .BIT1_MV(BIT1_MV), .BIT2_MV(BIT2_MV),
        .ROUND_MV(ROUND_MV), .RESOLVE_NS(RESOLVE_NS), .TAU_NS(TAU_NS)
    ) amplifier3 (.input_mv(input_mv[3]), .sae(sae), .trim(trim[15:12]), .round_en(round_en),
                  .decision(decision[3]));

    // differential at the amplifier when SAE fires, linear discharge from RWL up to what the mux passes
    function automatic real bitline_differential(input real sense_ns, input real line_ns);
        real developed;
        developed = READ_CURRENT_UA / BITLINE_CAPACITANCE_FF * (sense_ns - line_ns) * 1.0e3;
        if (developed < 0.0)
            developed = 0.0;
        return (developed > SWING_LIMIT_MV) ? SWING_LIMIT_MV : developed;
    endfunction

    initial begin
        dout = '0;
        for (int b = 0; b < BITS; b++)
            input_mv[b] = 0.0;
    end

    // round_en is the registered access_en, and access_en is cal_done
    always @(posedge clk)
        round_en <= cal_done;

    // write: only the cells of the addressed word
    always @(posedge clk) begin
        if (cal_done && !cal_mode && we)
            for (int b = 0; b < BITS; b++)
                cells[addr[5:2]][WORDS * b + addr[1:0]] <= din[b];
    end

    // read: bitlines develop from RWL, and SAE fires from its replica
    always @(posedge clk) begin
        if (cal_done && !cal_mode && !we) begin
            wordline_ns     = CLOCK_REGISTER_NS + DECODE_WORDLINE_NS;
            differential_mv = bitline_differential(SENSE_ENABLE_NS, wordline_ns);
            for (int b = 0; b < BITS; b++)
                input_mv[b] = cells[addr[5:2]][WORDS * b + addr[1:0]] ? differential_mv : -differential_mv;
            sae <= #(SENSE_ENABLE_NS) 1'b1;
        end else if (cal_mode) begin
            // no word line, and both inputs held at the precharge level
            for (int b = 0; b < BITS; b++)
                input_mv[b] = 0.0;
            sae <= #(CALIBRATION_SENSE_ENABLE_NS) 1'b1;
        end
    end

    // SAE ends at the falling edge
    always @(negedge clk)
        sae <= 1'b0;

    // SR latch and output driver
    always @(decision[0]) dout[0] <= #(LATCH_OUTPUT_NS) decision[0];
    always @(decision[1]) dout[1] <= #(LATCH_OUTPUT_NS) decision[1];
    always @(decision[2]) dout[2] <= #(LATCH_OUTPUT_NS) decision[2];
    always @(decision[3]) dout[3] <= #(LATCH_OUTPUT_NS) decision[3];

endmodule
