// Calibration controller bench on the amplifier models

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real SAE_DELAY_NS = 1.9;
    localparam real SAE_WIDTH_NS = 3.0;
    localparam int  SETTLE_CYCLES = 4;
    localparam int  DECISIONS = 4;
    localparam int  PLANNED_EDGE = SETTLE_CYCLES + DECISIONS;
    localparam int  EDGE_LIMIT = 40;
    localparam int  MAGNITUDE_MAX = 7;
    localparam int  WORDS = 64;

    // macro model offsets (mV), about 3.04, -4.41, 6.54 and -0.46 steps of its 3.06 mV step
    localparam real BANK_OFFSET0_MV = 9.3;
    localparam real BANK_OFFSET1_MV = -13.5;
    localparam real BANK_OFFSET2_MV = 20.0;
    localparam real BANK_OFFSET3_MV = -1.4;

    // The model's half-step unit is exactly half of its first bit, so the bound allows only
    // floating-point error.
    localparam real RESIDUE_MAX_STEPS = 0.5 + 1.0e-9;

    logic        clk = 1'b0;
    integer      checks = 0;
    integer      failures = 0;

    task automatic check(input bit ok, input string text);
        checks++;
        if (!ok)
            failures++;
        $display("%s %s", ok ? "PASS" : "FAIL", text);
    endtask

    always #(PERIOD_NS / 2.0) clk = ~clk;

    logic        rst_n;
    logic        sae = 1'b0;
    logic        round_en = 1'b0;
    logic [3:0]  sa_out;
    logic        cal_mode;
    logic [15:0] trim;
    logic        cal_done;
    real         offset_steps [4];
    real         input_mv [4];
    real         step_mv [4];
    real         residue_mv [4];

    logic        bank_rst_n;
    logic [5:0]  addr = '0;
    logic [3:0]  din = '0;
    logic        we = 1'b0;
    logic [3:0]  dout;
    logic        bank_cal_done;
    real         bank_offset_mv [4];
    logic [3:0]  expected_dout;
    integer      dout_samples = 0;
    integer      dout_misses = 0;
    bit          watch_dout = 1'b0;

    // controller and four amplifier models
    calibration_controller controller (
        .clk(clk), .rst_n(rst_n), .sa_out(sa_out),
        .cal_mode(cal_mode), .trim(trim), .cal_done(cal_done)
    );

    // Apply each case's offset as a held input difference. The model adds it to its own
    // OFFSET_MV, left at zero here, so a case file can set the offsets at run time.
    for (genvar b = 0; b < 4; b++) begin : amplifier
        real held_mv;
        assign held_mv = input_mv[b];

        kabru_sense_amp_model model (
            .input_mv(held_mv), .sae(sae), .trim(trim[4*b +: 4]),
            .round_en(round_en), .decision(sa_out[b])
        );

        initial step_mv[b] = model.BIT0_MV;

        // residue as the model sums it at each firing
        always @(posedge sae) begin
            #0.01;
            residue_mv[b] = model.effective_mv;
        end
    end

    // fire SAE after every rising edge and register cal_done into round_en, as the core does
    always @(posedge clk) begin
        round_en <= cal_done;
        sae <= #(SAE_DELAY_NS) 1'b1;
        sae <= #(SAE_DELAY_NS + SAE_WIDTH_NS) 1'b0;
    end

    // count falling edges from reset release to cal_done; zero when it never rose
    task automatic wait_for_done(input bit on_bank, output integer done_edge);
        integer edges;
        edges = 0;
        done_edge = 0;
        while (done_edge == 0 && edges < EDGE_LIMIT) begin
            @(negedge clk);
            #0.5;
            edges++;
            if ((on_bank ? bank_cal_done : cal_done) === 1'b1)
                done_edge = edges;
        end
    endtask

    task automatic calibrate_group(input integer group);
        integer done_edge;
        logic [15:0] trim_at_done;
        bit expected_sign;
        integer expected_magnitude;
        real size;
        real residue_steps;
        string label;

        for (int b = 0; b < 4; b++)
            input_mv[b] = offset_steps[b] * step_mv[b];

        // reset across one falling edge, released inside a high phase
        @(posedge clk);
        #2.0 rst_n = 1'b0;
        @(posedge clk);
        #2.0 rst_n = 1'b1;

        wait_for_done(1'b0, done_edge);
        check(done_edge == PLANNED_EDGE,
              $sformatf("group %0d: cal_done on falling edge %0d after reset release, planned %0d",
                        group, done_edge, PLANNED_EDGE));
        trim_at_done = trim;

        // two firings with round_en, so the residue includes the half-step unit
        repeat (2) @(posedge clk);
        #(SAE_DELAY_NS + 1.0);
        check(trim === trim_at_done,
              $sformatf("group %0d: trim 0x%h held after cal_done, 0x%h at cal_done", group, trim, trim_at_done));

        for (int b = 0; b < 4; b++) begin
            size = (offset_steps[b] < 0.0) ? -offset_steps[b] : offset_steps[b];
            expected_sign = offset_steps[b] > 0.0;
            expected_magnitude = $rtoi(size);
            if (expected_magnitude > MAGNITUDE_MAX)
                expected_magnitude = MAGNITUDE_MAX;
            label = $sformatf("group %0d amplifier %0d, offset %0.2f steps", group, b, offset_steps[b]);

            check(trim[4*b + 3] === expected_sign && trim[4*b +: 3] === 3'(expected_magnitude),
                  $sformatf("%s: sign %b magnitude %0d, expected sign %b magnitude %0d",
                            label, trim[4*b + 3], trim[4*b +: 3], expected_sign, expected_magnitude));

            // Within 8 steps the rounded trim reaches the offset. Beyond that only the code is
            // defined, and it must be the full magnitude.
            if (size <= MAGNITUDE_MAX + 1.0) begin
                residue_steps = residue_mv[b] / step_mv[b];
                check(residue_steps <= RESIDUE_MAX_STEPS && residue_steps >= -RESIDUE_MAX_STEPS,
                      $sformatf("%s: residue %0.3f steps with round_en, at most 0.5", label, residue_steps));
            end else begin
                check(trim[4*b +: 3] === 3'(MAGNITUDE_MAX),
                      $sformatf("%s: beyond the range, magnitude %0d, expected %0d",
                                label, trim[4*b +: 3], MAGNITUDE_MAX));
            end
        end
    endtask

    // macro model for the access check
    kabru_bank_model #(
        .OFFSET0_MV(BANK_OFFSET0_MV), .OFFSET1_MV(BANK_OFFSET1_MV),
        .OFFSET2_MV(BANK_OFFSET2_MV), .OFFSET3_MV(BANK_OFFSET3_MV)
    ) bank (
        .clk(clk), .rst_n(bank_rst_n), .addr(addr), .din(din), .we(we),
        .dout(dout), .cal_done(bank_cal_done)
    );

    initial bank_offset_mv = '{BANK_OFFSET0_MV, BANK_OFFSET1_MV, BANK_OFFSET2_MV, BANK_OFFSET3_MV};

    function automatic real bank_shift_mv(input logic [3:0] code);
        real magnitude;
        magnitude = (code[0] ? bank.BIT0_MV : 0.0) + (code[1] ? bank.BIT1_MV : 0.0)
                  + (code[2] ? bank.BIT2_MV : 0.0);
        return code[3] ? -magnitude : magnitude;
    endfunction

    // Track the dout that calibration alone gives. It holds, except after a rising edge of
    // the search, where each amplifier decides on equal inputs with its offset and trim.
    // dout is sampled at every edge, so any read that got through shows as a miss.
    always @(posedge clk) begin
        if (watch_dout) begin
            dout_samples++;
            if (dout !== expected_dout)
                dout_misses++;
            if (bank.cal_mode === 1'b1)
                for (int b = 0; b < 4; b++)
                    expected_dout[b] = bank_offset_mv[b] + bank_shift_mv(bank.trim[4*b +: 4]) > 0.0;
        end
    end

    always @(negedge clk) begin
        #0.5;
        if (watch_dout) begin
            dout_samples++;
            if (dout !== expected_dout)
                dout_misses++;
        end
    end

    function automatic logic [3:0] pattern(input integer word);
        pattern = 4'((word * 7 + 5) % 16);
    endfunction

    // one access on the next rising edge, inputs set after the falling edge before it
    task automatic access(input logic write, input integer word, input logic [3:0] data);
        @(negedge clk);
        #0.5;
        we = write;
        addr = 6'(word);
        din = data;
    endtask

    // read a word, sampled just before the second rising edge after the read
    task automatic read_word(input integer word, output logic [3:0] data);
        access(1'b0, word, 4'h0);
        @(posedge clk);
        #(PERIOD_NS - 0.5);
        data = dout;
    endtask

    task automatic read_back(input string text);
        logic [3:0] data;
        integer mismatches;
        mismatches = 0;
        for (int word = 0; word < WORDS; word++) begin
            read_word(word, data);
            if (data !== pattern(word))
                mismatches++;
        end
        check(mismatches == 0, $sformatf("%s: %0d of %0d words read back wrong", text, mismatches, WORDS));
    endtask

    // An access on every rising edge while cal_done is low: a write of the inverse pattern,
    // then a read of the same word, so a leak through either shows on dout.
    task automatic early_accesses(input integer cycles, output integer attempted);
        integer word;
        attempted = 0;
        word = 0;
        while (attempted < cycles) begin
            @(negedge clk);
            #0.5;
            if (bank_cal_done === 1'b1)
                break;
            addr = 6'(word % WORDS);
            if (attempted % 2 == 0) begin
                we = 1'b1;
                din = ~pattern(word % WORDS);
            end else begin
                we = 1'b0;
                din = 4'h0;
                word++;
            end
            attempted++;
        end
        we = 1'b0;
    endtask

    // final codes of the macro model's amplifiers against their offsets
    task automatic check_bank_codes(input string text);
        real size;
        bit expected_sign;
        integer expected_magnitude;
        for (int b = 0; b < 4; b++) begin
            size = (bank_offset_mv[b] < 0.0) ? -bank_offset_mv[b] : bank_offset_mv[b];
            expected_sign = bank_offset_mv[b] > 0.0;
            expected_magnitude = $rtoi(size / bank.BIT0_MV);
            if (expected_magnitude > MAGNITUDE_MAX)
                expected_magnitude = MAGNITUDE_MAX;
            check(bank.trim[4*b + 3] === expected_sign && bank.trim[4*b +: 3] === 3'(expected_magnitude),
                  $sformatf("%s, amplifier %0d, offset %0.2f mV: sign %b magnitude %0d, expected sign %b magnitude %0d",
                            text, b, bank_offset_mv[b], bank.trim[4*b + 3], bank.trim[4*b +: 3],
                            expected_sign, expected_magnitude));
        end
    endtask

    // accesses from rst_n release (or from rst_n low when in_reset is set) to cal_done
    task automatic guarded_calibration(input string text, input bit in_reset);
        integer done_edge;
        integer held;
        integer attempted;

        held = 0;
        expected_dout = dout;
        dout_samples = 0;
        dout_misses = 0;
        watch_dout = 1'b1;
        if (in_reset) begin
            @(posedge clk);
            #2.0 bank_rst_n = 1'b0;
            early_accesses(2 * WORDS, held);
        end
        @(posedge clk);
        #2.0 bank_rst_n = 1'b1;
        fork
            wait_for_done(1'b1, done_edge);
            early_accesses(EDGE_LIMIT, attempted);
        join
        watch_dout = 1'b0;

        check(done_edge == PLANNED_EDGE,
              $sformatf("%s: cal_done on falling edge %0d after reset release, planned %0d",
                        text, done_edge, PLANNED_EDGE));
        check(dout_samples > 0 && dout_misses == 0,
              $sformatf("%s: %0d accesses in reset and %0d in the search, dout off its calibration value at %0d of %0d samples",
                        text, held, attempted, dout_misses, dout_samples));
        check_bank_codes(text);
    endtask

    task automatic access_check();
        // power-up, with rst_n low since 1 ns
        guarded_calibration("macro model, power-up", 1'b0);

        // fill and read back after calibration
        for (int word = 0; word < WORDS; word++)
            access(1'b1, word, pattern(word));
        read_back("macro model after calibration");

        // rst_n held long enough to attempt a write to every word, then the search
        guarded_calibration("macro model, recalibration", 1'b1);
        read_back("macro model after recalibration, early writes of the inverse pattern");
    endtask

    // sequence

    initial begin
        string path;
        string line;
        integer cases_file;
        integer status;
        integer group;
        integer first_char;

        // both reset inputs start unknown, then low, as at power-up
        rst_n = 1'bx;
        bank_rst_n = 1'bx;
        #1.0;
        rst_n = 1'b0;
        bank_rst_n = 1'b0;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("FATAL no case file given (+cases=PATH)");
            $finish(0);
        end
        cases_file = $fopen(path, "r");
        if (cases_file == 0) begin
            $display("FATAL cannot open %s", path);
            $finish(0);
        end

        // one calibration for each line of four offsets
        group = 0;
        while ($fgets(line, cases_file) != 0) begin
            first_char = (line.len() > 0) ? line[0] : "\n";
            if (first_char == "#" || first_char == "\n")
                continue;
            status = $sscanf(line, "%f %f %f %f", offset_steps[0], offset_steps[1],
                             offset_steps[2], offset_steps[3]);
            if (status != 4) begin
                $display("FATAL unreadable case line after group %0d", group);
                $finish(0);
            end
            calibrate_group(group);
            group++;
        end
        $fclose(cases_file);
        if (group == 0) begin
            $display("FATAL no cases in %s", path);
            $finish(0);
        end

        access_check();

        $display("DONE checks %0d failures %0d", checks, failures);
        $finish(0);
    end

endmodule
