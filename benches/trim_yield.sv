// ------------------------------------------------------------------------
// trim_yield.sv            trims of mismatch draws around the model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_yield;

    localparam real     TRIM_INPUT   = 1.1;
    localparam real     READ_LOW     = 1.0;
    localparam real     READ_HIGH    = 1.2;
    localparam int      TIMEOUT      = 40;

    // ------------------------------------------------------------------------
    // Buffer and trim logic
    // ------------------------------------------------------------------------

    real        vin = TRIM_INPUT;
    real        vout;
    logic       clk;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic [4:0] code;
    logic       trim_en, park, trim_done, cmp;

    model_harness bench (
        .vin        (vin),
        .vout       (vout),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .clk        (clk),
        .code       (code),
        .trim_en    (trim_en),
        .park       (park),
        .trim_done  (trim_done),
        .cmp        (cmp)
    );

    // ------------------------------------------------------------------------
    // Draws
    // ------------------------------------------------------------------------

    // Each line of the draw file holds the input offset at the reset code,
    // the relative error of the 32 DAC units, the comparator threshold and
    // the noise of the decisions on bits 0 to 4. The bus is put at its
    // settled level before and after each trim, since only the trimmed
    // offset is wanted.
    string path, line;
    int    handle, draws, count, cycles;
    real   offset, threshold, residual_low, residual_mid, residual_high;
    real   error [0:31];
    real   noise [0:4];

    task automatic residual_at(input real level, output real residual);
        vin = level;
        #1;
        bench.dut.settle();
        residual = vout - vin;
    endtask

    initial begin
        if (!$value$plusargs("draws=%s", path))
            $fatal(1, "trim_yield: no draw file; give +draws=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "trim_yield: cannot open %s", path);
        #10;
        draws = 0;
        while ($fgets(line, handle) != 0) begin
            if (line.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, {"%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f ",
                                   "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f"},
                            offset, error[0], error[1], error[2], error[3], error[4], error[5], error[6], error[7],
                            error[8], error[9], error[10], error[11], error[12], error[13], error[14], error[15],
                            error[16], error[17], error[18], error[19], error[20], error[21], error[22], error[23],
                            error[24], error[25], error[26], error[27], error[28], error[29], error[30], error[31],
                            threshold, noise[0], noise[1], noise[2], noise[3], noise[4]);
            if (count != 39)
                $fatal(1, "trim_yield: %s: cannot read line '%s'", path, line);

            @(negedge clk);
            rst_n      = 1'b0;
            trim_start = 1'b1;
            for (int unit = 0; unit < 32; unit++)
                bench.dut.unit_error[unit] = error[unit];
            for (int bit_index = 0; bit_index < 5; bit_index++)
                bench.dut.decision_noise[bit_index] = noise[bit_index];
            bench.dut.comparator_offset = threshold;
            bench.dut.input_offset = offset;
            vin = TRIM_INPUT;
            #1;
            bench.dut.update_trim();
            bench.dut.settle();
            repeat (2) @(negedge clk);
            rst_n  = 1'b1;
            cycles = 0;
            while (!trim_done && cycles < TIMEOUT) begin
                @(posedge clk);
                #1;
                cycles++;
            end
            if (!trim_done)
                $fatal(1, "trim_yield: draw %0d never ended its trim", draws);
            residual_at(TRIM_INPUT, residual_mid);
            residual_at(READ_LOW, residual_low);
            residual_at(READ_HIGH, residual_high);
            $display("draw %0d offset %.6f code %0d residual %.6f %.6f %.6f", draws, offset * 1.0e3, code,
                     residual_low * 1.0e3, residual_mid * 1.0e3, residual_high * 1.0e3);
            draws++;
        end
        $display("draws = %0d", draws);
        $finish;
    end

endmodule
