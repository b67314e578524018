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

    // wake-up as the wakeup bench: input 1.2 V, bus held at the level that
    // the transistors reach in power-down, 1 mV band
    localparam real     WAKE_INPUT   = 1.2;
    localparam real     WAKE_BAND    = 1.0e-3;
    localparam real     WAKE_SLEEP   = 20000.0;
    localparam real     WAKE_RUN     = 40000.0;

    // chop mode at the trim input and the reset code, chop_clk at 100 kHz
    // from the trim logic
    localparam real     CHOP_HALF    = 5000.0;
    localparam int      CHOP_SKIP    = 4;
    localparam int      CHOP_PERIODS = 6;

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
    logic       ena = 1'b1, chop = 1'b0;
    logic       chop_clk;
    real        idd;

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
        .cmp        (cmp),
        .ena        (ena),
        .chop       (chop),
        .chop_clk   (chop_clk),
        .idd        (idd)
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
    // Power-down and wake-up
    // ------------------------------------------------------------------------

    // Time from ena rising until the bus stays within the band of its value
    // at the end of the run, and its rise above that value, sampled every
    // nanosecond as the transistors' wake-up bench reads its waveform.
    // The queue is kept outside the task, because Icarus crashed at time
    // zero with a queue declared inside an automatic task.
    real samples [$];

    task automatic wake(input real bus_level, output real wake_us, output real overshoot_mv,
                        output real low_v, output real run_ua, output real sleep_na);
        real final_level, peak, woke;
        int  last;

        vin = WAKE_INPUT;
        #50000;
        run_ua = idd * 1.0e6;
        ena = 1'b0;
        #1;
        bench.dut.hold_bus(bus_level);
        #WAKE_SLEEP;
        sleep_na = idd * 1.0e9;
        ena  = 1'b1;
        woke = $realtime;
        for (int sample = 0; sample < $rtoi(WAKE_RUN); sample++) begin
            #1;
            samples.push_back(vout);
        end
        final_level = samples[samples.size() - 1];
        peak  = final_level;
        low_v = final_level;
        last  = -1;
        foreach (samples[index]) begin
            if (samples[index] > peak)
                peak = samples[index];
            if (samples[index] < low_v)
                low_v = samples[index];
            if ((samples[index] - final_level > WAKE_BAND) || (final_level - samples[index] > WAKE_BAND))
                last = index;
        end
        if (last > 0.8 * samples.size())
            $fatal(1, "model_figures: the bus has not settled within 80 %% of the wake-up run");
        wake_us      = (last + 2) * 1.0e-3;
        overshoot_mv = (peak - final_level) * 1.0e3;
    endtask

    // ------------------------------------------------------------------------
    // Chop mode
    // ------------------------------------------------------------------------

    // A chop_clk edge, or a stop if the divider has stalled
    task automatic chop_edge;
        fork
            @(chop_clk);
            begin
                #(4.0 * CHOP_HALF);
                $fatal(1, "model_figures: chop_clk has stopped");
            end
        join_any
        disable fork;
    endtask

    // Peak-to-peak bus ripple and mean offset over whole chopper periods,
    // after the first periods have settled. The trim logic is let out of
    // reset first, because its divider gives chop_clk.
    task automatic chop_run(output real ripple_mv, output real residual_mv);
        real low, high, sum;
        int  count;

        vin  = TRIM_INPUT;
        @(negedge clk);
        trim_start = 1'b0;
        rst_n      = 1'b1;
        #50000;
        chop = 1'b1;
        low  = 1.0e9;
        high = -1.0e9;
        sum  = 0.0;
        count = 0;
        for (int half = 0; half < 2 * (CHOP_SKIP + CHOP_PERIODS); half++) begin
            chop_edge();
            for (int sample = 0; sample < $rtoi(CHOP_HALF / 10.0); sample++) begin
                #10;
                if (half >= 2 * CHOP_SKIP) begin
                    if (vout < low) low = vout;
                    if (vout > high) high = vout;
                    sum += vout - vin;
                    count++;
                end
            end
        end
        chop = 1'b0;
        wait (chop_clk === 1'b0);
        ripple_mv   = (high - low) * 1.0e3;
        residual_mv = sum / count * 1.0e3;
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

    real slew, residual, worst, boundary, sleep_bus;
    real wake_us, overshoot_mv, low_v, run_ua, sleep_na, ripple_mv, chop_mv;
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

        // power-down and wake-up from the transistors' bus level in power-down
        if (!$value$plusargs("sleep_bus=%f", sleep_bus))
            $fatal(1, "model_figures: give +sleep_bus=LEVEL");
        wake(sleep_bus, wake_us, overshoot_mv, low_v, run_ua, sleep_na);
        $display("figure wake_us %.9g", wake_us);
        $display("figure wake_overshoot_mv %.9g", overshoot_mv);
        $display("figure wake_low_v %.9g", low_v);
        $display("figure run_idd_ua %.9g", run_ua);
        $display("figure sleep_idd_na %.9g", sleep_na);

        // chop mode at the reset code, before any trim
        chop_run(ripple_mv, chop_mv);
        $display("figure chop_ripple_mv %.9g", ripple_mv);
        $display("figure chop_residual_mv %.9g", chop_mv);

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
