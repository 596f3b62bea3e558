// Calibration search against a behavioural comparator

`timescale 1ns / 1ps

module calibration_search_tb;

    // offsets in trim steps, four amplifiers a run; read from the plusarg file
    real offset [4];
    real residue;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  sa_out;
    logic        cal_mode;
    logic [15:0] trim;
    logic        cal_done;
    logic        round_en = 1'b0;

    integer      cases_file;
    integer      status;
    integer      run_index = 0;
    integer      cycles;

    calibration_controller dut (
        .clk(clk), .rst_n(rst_n), .sa_out(sa_out),
        .cal_mode(cal_mode), .trim(trim), .cal_done(cal_done)
    );

    always #5 clk = ~clk;

    // decide on equal inputs: the trim moves the input-referred offset against its sign
    function automatic real effective(input real raw, input logic [3:0] code, input logic round);
        real shift;
        shift = code[2:0] + (round ? 0.5 : 0.0);
        return code[3] ? raw - shift : raw + shift;
    endfunction

    // fire the amplifiers after each rising edge, as the core does in a calibration cycle
    always @(posedge clk) begin
        #2;
        for (int b = 0; b < 4; b++)
            sa_out[b] <= effective(offset[b], trim[4*b +: 4], 1'b0) > 0.0;
    end

    initial begin
        string path;
        if (!$value$plusargs("cases=%s", path)) begin
            $display("FATAL no cases file given");
            $finish;
        end
        cases_file = $fopen(path, "r");
        if (cases_file == 0) begin
            $display("FATAL cannot open %s", path);
            $finish;
        end
        sa_out = 4'b0000;

        // run each line of four offsets from reset to cal_done
        while (!$feof(cases_file)) begin
            status = $fscanf(cases_file, "%f %f %f %f\n", offset[0], offset[1], offset[2], offset[3]);
            if (status != 4) begin
                $display("FATAL unreadable case line %0d", run_index);
                $finish;
            end
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            if (^{cal_mode, trim, cal_done} === 1'bx) $display("UNKNOWN after reset run %0d", run_index);
            rst_n = 1'b1;
            cycles = 0;
            while (!cal_done && cycles < 40) begin
                @(posedge clk);
                cycles++;
            end
            @(posedge clk);
            for (int b = 0; b < 4; b++) begin
                residue = effective(offset[b], trim[4*b +: 4], 1'b1);
                $display("RESULT run %0d amp %0d offset %0.4f sign %0d magnitude %0d residue %0.4f cycles %0d",
                         run_index, b, offset[b], trim[4*b+3], trim[4*b +: 3], residue, cycles);
            end
            run_index++;
        end
        $display("DONE %0d runs", run_index);
        $finish;
    end

endmodule
