// ------------------------------------------------------------------------
// trim_yield.sv            trims of mismatch draws around the model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_yield;

    localparam real     TRIM_INPUT   = 1.1;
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

    // Each line of the draw file holds the input offset at the reset code
    // and the relative error of the 32 DAC units. The bus is put at its
    // settled level before and after each trim, since only the trimmed
    // offset is wanted.
    string path, line;
    int    handle, draws, count, cycles;
    real   offset, residual;
    real   error [0:31];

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
            count = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                            offset, error[0], error[1], error[2], error[3], error[4], error[5], error[6], error[7],
                            error[8], error[9], error[10], error[11], error[12], error[13], error[14], error[15],
                            error[16], error[17], error[18], error[19], error[20], error[21], error[22], error[23],
                            error[24], error[25], error[26], error[27], error[28], error[29], error[30], error[31]);
            if (count != 33)
                $fatal(1, "trim_yield: %s: cannot read line '%s'", path, line);

            @(negedge clk);
            rst_n      = 1'b0;
            trim_start = 1'b1;
            for (int unit = 0; unit < 32; unit++)
                bench.dut.unit_error[unit] = error[unit];
            bench.dut.input_offset = offset;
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
            bench.dut.settle();
            residual = vout - vin;
            $display("draw %0d offset %.6f code %0d residual %.6f", draws, offset * 1.0e3, code, residual * 1.0e3);
            draws++;
        end
        $display("draws = %0d", draws);
        $finish;
    end

endmodule
