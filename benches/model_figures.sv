// ------------------------------------------------------------------------
// model_figures.sv         figures of the real-number model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_figures;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real     TRIM_INPUT   = 1.1;
    localparam real     STEP_LOW     = 1.0;
    localparam real     STEP_HIGH    = 1.2;
    localparam real     RANGE_MV     = 8.0;
    localparam real     GRID_MV      = 0.5;
    localparam real     BESIDE_MV    = 0.005;
    localparam int      TRIM_TIMEOUT = 40;

    // loop sweep, points per decade and span
    localparam int      PER_DECADE   = 40;
    localparam real     SWEEP_LOW    = 1.0e-2;
    localparam real     SWEEP_HIGH   = 1.0e9;

    // ------------------------------------------------------------------------
    // Buffer and trim logic
    // ------------------------------------------------------------------------

    real        vin = STEP_LOW;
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
    // Loop
    // ------------------------------------------------------------------------

    // The loop gain is written as a sweep in the column order of ngspice's
    // wrdata, and the bench takes its margins with the transistors' own
    // margin function.
    task automatic write_loop(input real level, input string path);
        real gain_real, gain_imag, frequency;
        int  handle;

        vin = level;
        #1;
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_figures: cannot write %s", path);
        for (int point = 0; point <= $rtoi($log10(SWEEP_HIGH / SWEEP_LOW) * PER_DECADE); point++) begin
            frequency = SWEEP_LOW * 10.0 ** (real'(point) / PER_DECADE);
            bench.dut.loop_gain(frequency, gain_real, gain_imag);
            $fdisplay(handle, "%.12e %.12e %.12e", frequency, gain_real, gain_imag);
        end
        $fclose(handle);
    endtask

    // ------------------------------------------------------------------------
    // Slew
    // ------------------------------------------------------------------------

    // Slope between 20 % and 80 % of the step, the crossings interpolated
    // between samples a nanosecond apart.
    function automatic real crossing(input real mark, input real earlier, input real later, input real now);
        return now - 1.0 + (mark - earlier) / (later - earlier);
    endfunction

    task automatic slew_rate(input real to_level, output real volts_per_us);
        real start, span, low_mark, high_mark, low_time, high_time, last;

        start     = vout;
        span      = to_level - vin;
        low_mark  = start + 0.2 * span;
        high_mark = start + 0.8 * span;
        low_time  = -1.0;
        high_time = -1.0;
        vin       = to_level;
        for (int sample = 0; sample < 10000 && high_time < 0.0; sample++) begin
            last = vout;
            #1;
            if (low_time < 0.0 && (span > 0.0 ? vout >= low_mark : vout <= low_mark))
                low_time = crossing(low_mark, last, vout, $realtime);
            if (high_time < 0.0 && (span > 0.0 ? vout >= high_mark : vout <= high_mark))
                high_time = crossing(high_mark, last, vout, $realtime);
        end
        if (low_time < 0.0 || high_time <= low_time)
            $fatal(1, "model_figures: the bus never crossed 80 %% of the step to %.2f V", to_level);
        volts_per_us = 0.6 * (span > 0.0 ? span : -span) / ((high_time - low_time) * 1.0e-3);
    endtask

    // ------------------------------------------------------------------------
    // Trim
    // ------------------------------------------------------------------------

    // Trim from reset with trim_start high, then let the bus settle.
    task automatic trim(input real offset, output real residual);
        int cycles;

        bench.dut.input_offset = offset;
        bench.dut.update_trim();
        @(negedge clk);
        rst_n      = 1'b0;
        trim_start = 1'b1;
        repeat (2) @(negedge clk);
        rst_n  = 1'b1;
        cycles = 0;
        while (!trim_done && cycles < TRIM_TIMEOUT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (!trim_done)
            $fatal(1, "model_figures: the trim of %.4f mV never ended", offset * 1.0e3);
        #20000;
        residual = vout - vin;
    endtask

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------

    real slew, residual, worst, boundary;
    real offsets [$];

    initial begin
        #10;
        write_loop(STEP_LOW, "model_loop_1p0.txt");
        write_loop(STEP_HIGH, "model_loop_1p2.txt");

        // slew, reset code, drivers on
        vin = STEP_LOW;
        #50000;
        slew_rate(STEP_HIGH, slew);
        $display("figure slew_rise_v_per_us %.9g", slew);
        #50000;
        slew_rate(STEP_LOW, slew);
        $display("figure slew_fall_v_per_us %.9g", slew);

        // DAC at the trim input, no mismatch
        vin = TRIM_INPUT;
        #1;
        $display("figure lsb_mv %.9g", (bench.dut.offset_at(5'd31) - bench.dut.offset_at(5'd0)) / 31.0 * 1.0e3);
        $display("figure range_low_mv %.9g", bench.dut.offset_at(5'd0) * 1.0e3);
        $display("figure range_high_mv %.9g", bench.dut.offset_at(5'd31) * 1.0e3);

        // a grid across the range and both sides of every decision level in it
        for (real at = -RANGE_MV; at <= RANGE_MV + 1.0e-9; at += GRID_MV)
            offsets.push_back(at * 1.0e-3);
        for (int value = 1; value < 32; value++) begin
            boundary = -bench.dut.trial_offset(5'(value));
            if (boundary * 1.0e3 > -RANGE_MV && boundary * 1.0e3 < RANGE_MV) begin
                offsets.push_back(boundary - BESIDE_MV * 1.0e-3);
                offsets.push_back(boundary + BESIDE_MV * 1.0e-3);
            end
        end

        worst = 0.0;
        foreach (offsets[index]) begin
            trim(offsets[index], residual);
            $display("trim %.6f mV code %0d residual %.6f mV", offsets[index] * 1.0e3, code, residual * 1.0e3);
            if ((residual < 0.0 ? -residual : residual) > worst)
                worst = residual < 0.0 ? -residual : residual;
        end
        $display("figure trims %0d", offsets.size());
        $display("figure residual_mv %.9g", worst * 1.0e3);
        $finish;
    end

endmodule
