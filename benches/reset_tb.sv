// Controller reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real SAE_DELAY_NS = 1.9;
    localparam real SAE_WIDTH_NS = 3.0;
    localparam int OUTPUTS = 18;
    localparam int EDGE_LIMIT = 40;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        sae = 1'b0;
    logic        round_en = 1'b0;
    logic [3:0]  sa_out;
    logic        cal_mode;
    logic [15:0] trim;
    logic        cal_done;

    // second controller with rst_n low from time zero, reported and not counted
    logic        held_rst_n = 1'b0;
    logic        held_cal_mode;
    logic [15:0] held_trim;
    logic        held_cal_done;

    integer      checks = 0;
    integer      failures = 0;
    integer      bad_outputs = 0;
    integer      edges;

    calibration_controller controller (
        .clk(clk), .rst_n(rst_n), .sa_out(sa_out),
        .cal_mode(cal_mode), .trim(trim), .cal_done(cal_done)
    );

    calibration_controller held (
        .clk(clk), .rst_n(held_rst_n), .sa_out(sa_out),
        .cal_mode(held_cal_mode), .trim(held_trim), .cal_done(held_cal_done)
    );

    // offsets that give nonzero codes, so a reset in the search has trim bits to clear
    kabru_sense_amp_model #(.OFFSET_MV(10.3))  amplifier0 (
        .input_mv(0.0), .sae(sae), .trim(trim[3:0]), .round_en(round_en), .decision(sa_out[0]));
    kabru_sense_amp_model #(.OFFSET_MV(-7.4))  amplifier1 (
        .input_mv(0.0), .sae(sae), .trim(trim[7:4]), .round_en(round_en), .decision(sa_out[1]));
    kabru_sense_amp_model #(.OFFSET_MV(19.6))  amplifier2 (
        .input_mv(0.0), .sae(sae), .trim(trim[11:8]), .round_en(round_en), .decision(sa_out[2]));
    kabru_sense_amp_model #(.OFFSET_MV(-2.2))  amplifier3 (
        .input_mv(0.0), .sae(sae), .trim(trim[15:12]), .round_en(round_en), .decision(sa_out[3]));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // fire SAE after every rising edge, round_en from the registered cal_done
    always @(posedge clk) begin
        round_en <= cal_done;
        sae <= #(SAE_DELAY_NS) 1'b1;
        sae <= #(SAE_DELAY_NS + SAE_WIDTH_NS) 1'b0;
    end

    // count outputs at x or z
    function automatic integer unknown_count(input logic mode, input logic [15:0] code, input logic done);
        return $countbits({mode, code, done}, 1'bx, 1'bz);
    endfunction

    // count outputs not at their reset value of 0
    function automatic integer off_reset_count(input logic mode, input logic [15:0] code, input logic done);
        return OUTPUTS - $countbits({mode, code, done}, 1'b0);
    endfunction

    task automatic record(input integer count, input string text, input string what);
        checks++;
        bad_outputs += count;
        if (count != 0)
            failures++;
        $display("%s %s: %0d of %0d outputs %s", (count == 0) ? "PASS" : "FAIL", text, count, OUTPUTS, what);
    endtask

    // outputs must sit at their reset values
    task automatic expect_reset(input string text);
        record(off_reset_count(cal_mode, trim, cal_done), text, "unknown or off their reset value");
    endtask

    // outputs must be known on every falling edge, up to cal_done or a count of edges
    task automatic run_edges(input string text, input integer limit, input bit until_done);
        edges = 0;
        while (edges < limit) begin
            @(negedge clk);
            #0.5;
            edges++;
            record(unknown_count(cal_mode, trim, cal_done),
                   $sformatf("%s, falling edge %0d", text, edges), "unknown");
            if (until_done && cal_done === 1'b1)
                break;
        end
        if (until_done && cal_done !== 1'b1) begin
            $display("FATAL cal_done not seen within %0d falling edges, %s", limit, text);
            $finish(0);
        end
    endtask

    // pulse rst_n inside a high clock phase and hold it across one falling edge
    task automatic pulse_reset(input string text);
        @(posedge clk);
        #2.0;
        rst_n = 1'b0;
        #0.1;
        expect_reset({text, ", rst_n just asserted"});
        @(negedge clk);
        #0.5;
        expect_reset({text, ", falling edge in reset"});
        @(posedge clk);
        #2.0;
        rst_n = 1'b1;
        #0.1;
        expect_reset({text, ", rst_n just released"});
    endtask

    initial begin
        // power-up: rst_n unknown, then low, then released before the first clock edge at 5 ns
        rst_n = 1'bx;
        #1.0 rst_n = 1'b0;
        #1.0 expect_reset("power-up, rst_n low at 2 ns");
        #1.0 rst_n = 1'b1;
        held_rst_n = 1'b1;
        #1.0 expect_reset("power-up, rst_n released at 3 ns, before the first clock edge");
        $display("NOTE rst_n low from time zero: %0d of %0d outputs unknown at 4 ns, since no falling edge of rst_n reached the registers",
                 unknown_count(held_cal_mode, held_trim, held_cal_done), OUTPUTS);
        run_edges("calibration after power-up", EDGE_LIMIT, 1'b1);

        // reset after the search has ended
        repeat (3) @(negedge clk);
        pulse_reset("reset after calibration");
        run_edges("calibration after reset after calibration", 5, 1'b0);

        // reset in the search, once trim bits are set
        $display("NOTE trim 0x%h 5 falling edges after rst_n was released, before the next reset", trim);
        pulse_reset("reset during calibration");
        run_edges("calibration after reset during calibration", EDGE_LIMIT, 1'b1);
        $display("NOTE trim 0x%h at cal_done", trim);
        repeat (2) @(negedge clk);

        $display("DONE checks %0d failures %0d unknowns %0d", checks, failures, bad_outputs);
        $finish(0);
    end

endmodule
