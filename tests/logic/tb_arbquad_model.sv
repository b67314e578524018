// ------------------------------------------------------------------------
// tb_arbquad_model.sv      trim logic around the real-number model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_arbquad_model;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real     TRIM_INPUT   = 1.1;

    // reset synchroniser, start synchroniser and edge, the wait, five
    // trials, one settling cycle
    localparam int RELEASE_EDGES  = 2;
    localparam int START_EDGES    = 3;
    localparam int WAIT_RESET     = 6;
    localparam int WAIT_RESTART   = 2;
    localparam int TRIAL_CYCLES   = 4;
    localparam int PARK_CYCLES    = 5 + 1;
    localparam int CYCLES_RESET   = RELEASE_EDGES + START_EDGES + WAIT_RESET + 5 * TRIAL_CYCLES + 1;
    localparam int CYCLES_RESTART = START_EDGES + WAIT_RESTART + 5 * TRIAL_CYCLES + 1;
    localparam int WAKE_EDGES     = 3;
    localparam int CYCLES_WAKE    = WAKE_EDGES + WAIT_RESET + 5 * TRIAL_CYCLES + 1;
    localparam int TIMEOUT        = 100;
    localparam int RANDOM_TRIMS   = 24;

    // offsets in mV: a grid beyond the range, and points beside each
    // decision level
    localparam real GRID_MV   = 1.0;
    localparam real REACH_MV  = 20.0;
    localparam real FAR_MV    = 30.0;
    localparam real BESIDE_MV = 0.005;

    // the settled bus must match the model's offset at the final code
    localparam real SETTLE_NS   = 30000.0;
    localparam real RESIDUAL_MV = 0.01;

    // power-down and chop mode of the model
    localparam real SLEEP_NS      = 50000.0;
    localparam real HELD_BUS_V    = 1.0;
    localparam int  CHOP_HALVES   = 12;
    localparam int  CHOP_SETTLE   = 4;
    localparam real CHOP_READ_NS  = 2490.0;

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
    // Reference sequence
    // ------------------------------------------------------------------------

    // The sequence of the datasheet, edge by edge. trim_start and cmp are
    // taken as sampled at each rising edge once reset has been released
    // through its synchroniser; a sample taken earlier counts as low. A
    // start is taken two edges after the first high sample of trim_start,
    // and a decision uses cmp as sampled two edges before it. ena is taken
    // like cmp. While it is low a search ends with the reset code, and the
    // search, or a start that comes, waits for ena and then runs with the
    // long wait.
    logic [4:0] expected_code;
    logic       expected_trim_en, expected_park, expected_done;
    logic [3:0] start_seen, cmp_seen, ena_seen;
    int         released, phase, wait_cycles;
    bit         waited, pending;

    task automatic reference_reset;
        expected_code    = 5'b10000;
        expected_trim_en = 1'b0;
        expected_park    = 1'b0;
        expected_done    = 1'b0;
        start_seen       = '0;
        cmp_seen         = '0;
        ena_seen         = '0;
        released         = 0;
        phase            = -1;
        waited           = 1'b0;
        pending          = 1'b0;
    endtask

    task automatic reference_edge;
        int decision, bit_index;

        if (!rst_n) begin
            reference_reset();
            return;
        end
        released++;
        if (released <= RELEASE_EDGES)
            return;

        if (!ena_seen[1]) begin
            if ((start_seen[1] && !start_seen[2]) || phase >= 0)
                pending = 1'b1;
            if (phase >= 0)
                expected_code = 5'b10000;
            phase            = -1;
            waited           = 1'b0;
            expected_trim_en = 1'b0;
            expected_park    = 1'b0;
        end else if ((start_seen[1] && !start_seen[2]) || pending) begin
            pending          = 1'b0;
            phase            = 0;
            wait_cycles      = waited ? WAIT_RESTART : WAIT_RESET;
            expected_code    = 5'b00000;
            expected_trim_en = 1'b1;
            expected_park    = 1'b0;
            expected_done    = 1'b0;
        end else if (phase >= 0) begin
            phase++;
            decision      = (phase - wait_cycles) / TRIAL_CYCLES;
            expected_park = 1'b0;
            if (phase == wait_cycles) begin
                expected_code = 5'b10000;
                expected_park = 1'b1;
                waited        = 1'b1;
            end else if (phase > wait_cycles && (phase - wait_cycles) % TRIAL_CYCLES == 0 && decision <= 5) begin
                bit_index = 5 - decision;
                if (cmp_seen[1])
                    expected_code[bit_index] = 1'b0;
                if (bit_index > 0)
                    expected_code[bit_index - 1] = 1'b1;
                expected_park = 1'b1;
            end else if (phase == wait_cycles + 5 * TRIAL_CYCLES + 1) begin
                expected_trim_en = 1'b0;
                expected_park    = 1'b0;
                expected_done    = 1'b1;
                phase            = -1;
            end
        end
        start_seen = {start_seen[2:0], trim_start};
        cmp_seen   = {cmp_seen[2:0], bench.logic_block.cmp};
        ena_seen   = {ena_seen[2:0], ena};
    endtask

    initial reference_reset();

    always @(negedge rst_n)
        reference_reset();

    always @(posedge clk)
        reference_edge();

    // ------------------------------------------------------------------------
    // Predictions from the model's parameters
    // ------------------------------------------------------------------------

    // The search keeps a trial bit unless the comparator calls the offset,
    // less the extra unit's half step, positive.
    function automatic logic [4:0] predicted_code;
        logic [4:0] value;

        value = 5'd0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            value[bit_index] = 1'b1;
            if (bench.dut.trial_offset(value) > 0.0)
                value[bit_index] = 1'b0;
        end
        return value;
    endfunction

    // Half of the largest step between neighbouring codes
    function automatic real half_step;
        real largest, step;

        largest = 0.0;
        for (int value = 0; value < 31; value++) begin
            step = bench.dut.offset_at(5'(value + 1)) - bench.dut.offset_at(5'(value));
            if (step > largest)
                largest = step;
        end
        return largest / 2.0;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;
    real offset_now = 0.0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s (offset %.4f mV, code %0d, trim_en %b, park %b, trim_done %b)",
                     what, offset_now * 1.0e3, code, trim_en, park, trim_done);
        end
    endtask

    // Outputs against the reference a nanosecond after every clock edge
    bit trace_on = 1'b0;

    always @(posedge clk or negedge clk) begin
        #1;
        if (trace_on)
            check(code === expected_code && trim_en === expected_trim_en && park === expected_park
                  && trim_done === expected_done,
                  $sformatf("trace at %0t: expected code %0d, trim_en %b, park %b, trim_done %b",
                            $realtime, expected_code, expected_trim_en, expected_park, expected_done));
    end

    task automatic set_offset(input real offset);
        offset_now       = offset;
        bench.dut.input_offset = offset;
        bench.dut.update_trim();
    endtask

    // Counts rising clock edges from the next one until trim_done rises, and
    // checks the sequence of trim_en, park and trim_done on the way.
    task automatic follow_search(input int expected_cycles, input string label);
        int         cycles, park_cycles, normal_cycles;
        logic [4:0] last_code;
        bit         running, enable_held, park_last, park_inside, cmp_normal;
        int         lead;

        // edges before the start is taken, after which trim_en stays high
        lead          = (expected_cycles == CYCLES_RESET ? RELEASE_EDGES : 0)
                      + (expected_cycles == CYCLES_WAKE ? WAKE_EDGES : START_EDGES);
        cycles        = 0;
        park_cycles   = 0;
        normal_cycles = 0;
        running       = 1'b0;
        enable_held   = 1'b1;
        park_last     = 1'b0;
        park_inside   = 1'b1;
        cmp_normal    = 1'b1;
        last_code     = code;
        do begin
            @(posedge clk);
            #1;
            cycles++;
            if (!trim_done) begin
                running   = 1'b1;
                last_code = code;
                park_last = park;
                // code 00000 is the wait of the search being followed, so a
                // search that it interrupted leaves no park cycles behind
                if (trim_en && !park && code == 5'b00000)
                    park_cycles = 0;
                if (park)
                    park_cycles++;
                if (cycles >= lead && !trim_en)
                    enable_held = 1'b0;
                if (park && !trim_en)
                    park_inside = 1'b0;
            end
            // the sense chain returns to its normal-mode level within a cycle
            normal_cycles = trim_en ? 0 : normal_cycles + 1;
            if (normal_cycles > 1 && cmp !== 1'b1)
                cmp_normal = 1'b0;
        end while (!(running && trim_done) && cycles < TIMEOUT);

        check(cycles == expected_cycles, $sformatf("%s took %0d cycles, expected %0d", label, cycles, expected_cycles));
        check(trim_done && !trim_en && !park, $sformatf("%s end flags", label));
        check(park_cycles == PARK_CYCLES && park_last,
              $sformatf("%s park high for %0d cycles, expected the first of each trial and the last one", label, park_cycles));
        check(park_inside, $sformatf("%s park high with trim_en low", label));
        check(enable_held, $sformatf("%s trim_en dropped early", label));
        check(last_code == code, $sformatf("%s final code not held before trim_done", label));
        check(cmp_normal, $sformatf("%s cmp not high in normal mode", label));
    endtask

    // Final code and settled bus against the model's own prediction
    task automatic check_result(input string label);
        logic [4:0] expected;
        real        residual, predicted;

        expected  = predicted_code();
        predicted = bench.dut.offset_at(expected);
        #(SETTLE_NS);
        residual = vout - vin;
        check(code == expected, $sformatf("%s ended at code %0d, expected %0d", label, code, expected));
        check((residual - predicted) * 1.0e3 < RESIDUAL_MV && (predicted - residual) * 1.0e3 < RESIDUAL_MV,
              $sformatf("%s residual %.4f mV, expected %.4f mV", label, residual * 1.0e3, predicted * 1.0e3));
        if (expected != 5'd0 && expected != 5'd31)
            check(predicted < half_step() && -predicted < half_step(),
                  $sformatf("%s residual %.4f mV beyond half a step", label, predicted * 1.0e3));
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    // Reset is released on a falling clock edge with trim_start already high.
    task automatic trim_from_reset(input real offset);
        @(negedge clk);
        rst_n      = 1'b0;
        trim_start = 1'b1;
        set_offset(offset);
        #1;
        check(code == 5'b10000 && !trim_en && !park && !trim_done, "reset state");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        follow_search(CYCLES_RESET, "reset trim");
        check_result("reset trim");
    endtask

    task automatic trim_from_edge(input real offset);
        @(negedge clk);
        trim_start = 1'b0;
        repeat (4) @(negedge clk);
        set_offset(offset);
        trim_start = 1'b1;
        follow_search(CYCLES_RESTART, "restart trim");
        check_result("restart trim");
    endtask

    // The comparator input of the logic is forced to a new random level at
    // every falling edge, so that the code shows exactly when each decision
    // samples cmp.
    logic forced_cmp;

    task automatic trim_with_random_cmp(input int seed);
        int cycles;
        bit running;

        @(negedge clk);
        trim_start = 1'b0;
        repeat (4) @(negedge clk);
        forced_cmp = $urandom(seed) % 2;
        force bench.logic_block.cmp = forced_cmp;
        trim_start = 1'b1;
        cycles     = 0;
        running    = 1'b0;
        do begin
            @(negedge clk);
            forced_cmp = $urandom(seed) % 2;
            cycles++;
            running |= trim_en;
        end while (!(running && trim_done && !trim_en) && cycles < TIMEOUT);
        check(cycles == CYCLES_RESTART, $sformatf("random-cmp trim took %0d cycles, expected %0d", cycles, CYCLES_RESTART));
        release bench.logic_block.cmp;
        bench.dut.update_trim();
        repeat (2) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Chopper clock
    // ------------------------------------------------------------------------

    // chop is forced on the trim logic alone here, so the model stays in the
    // plain mode. chop_clk must rest low with chop low, and run at half the
    // clock with a half duty cycle, while the buffer trims or holds its code.
    localparam int CHOP_START_EDGES = 3;
    localparam int CHOP_PERIODS     = 12;

    logic    chop_level = 1'b0;
    realtime clock_period;

    always @(posedge clk or negedge clk) begin
        #1;
        if (trace_on && rst_n)
            check(bench.logic_block.chop_clk === 1'b1 || bench.logic_block.chop_clk === 1'b0,
                  $sformatf("chop_clk unknown at %0t", $realtime));
    end

    task automatic chop_stopped(input int cycles, input string label);
        bit rested;

        rested = 1'b1;
        repeat (cycles) begin
            @(posedge clk or negedge clk);
            #1;
            if (bench.logic_block.chop_clk !== 1'b0)
                rested = 1'b0;
        end
        check(rested, $sformatf("%s: chop_clk not held low with chop low", label));
    endtask

    task automatic chop_cycles(input string label);
        realtime rise, fall, last_rise;
        int      wrong_period, wrong_high;

        @(posedge bench.logic_block.chop_clk);
        wrong_period = 0;
        wrong_high   = 0;
        last_rise    = $realtime;
        for (int period = 0; period < CHOP_PERIODS; period++) begin
            @(negedge bench.logic_block.chop_clk);
            fall = $realtime;
            @(posedge bench.logic_block.chop_clk);
            rise = $realtime;
            if (rise - last_rise != 2 * clock_period)
                wrong_period++;
            if (fall - last_rise != clock_period)
                wrong_high++;
            last_rise = rise;
        end
        check(wrong_period == 0, $sformatf("%s: %0d chop_clk periods not two clock periods", label, wrong_period));
        check(wrong_high == 0, $sformatf("%s: %0d chop_clk high times not one clock period", label, wrong_high));
    endtask

    task automatic check_chopper_clock;
        realtime first;

        @(posedge clk);
        first = $realtime;
        @(posedge clk);
        clock_period = $realtime - first;

        force bench.logic_block.chop = chop_level;
        chop_stopped(16, "chop low");
        @(negedge clk);
        chop_level = 1'b1;
        repeat (CHOP_START_EDGES) @(posedge clk);
        #1;
        check(bench.logic_block.chop_clk === 1'b1,
              $sformatf("chop_clk did not rise on edge %0d after chop", CHOP_START_EDGES));
        chop_cycles("chop high");

        // the trim runs on unchanged with the chopper clock running
        fork
            trim_from_edge(3.7e-3);
            chop_cycles("chop high in a trim");
        join

        @(negedge clk);
        chop_level = 1'b0;
        repeat (CHOP_START_EDGES) @(posedge clk);
        #1;
        chop_stopped(16, "chop low again");
        release bench.logic_block.chop;
    endtask

    // ------------------------------------------------------------------------
    // Power-down and chop mode of the model
    // ------------------------------------------------------------------------

    function automatic bit near(input real value, input real expected, input real tolerance);
        return (value - expected) <= tolerance && (expected - value) <= tolerance;
    endfunction

    // ena falls with the code held, another driver sets the bus, and ena
    // rises: the bus holds until the bias has started and then returns to
    // the trimmed level, and the supply current follows.
    task automatic sleep_and_wake(input real offset);
        real level, held, wake_ns;

        trim_from_edge(offset);
        level   = vin + bench.dut.offset_at(code);
        wake_ns = bench.dut.t_wake * 1.0e9;
        check(near(idd, bench.dut.i_run, 1.0e-3 * bench.dut.i_run), "supply current awake");

        @(negedge clk);
        ena = 1'b0;
        #1;
        check(near(idd, bench.dut.i_sleep, 1.0e-3 * bench.dut.i_sleep), "supply current in power-down");
        held = vout;
        #(SLEEP_NS / 2);
        check(vout == held, "bus not held in power-down");
        bench.dut.hold_bus(HELD_BUS_V);
        #(SLEEP_NS / 2);
        check(vout == HELD_BUS_V && !trim_en && cmp === 1'b1, "bus, trim_en or cmp in power-down");

        @(negedge clk);
        ena = 1'b1;
        #(wake_ns * 0.9);
        check(vout == HELD_BUS_V && near(idd, bench.dut.i_sleep, 1.0e-3 * bench.dut.i_sleep),
              "bus or supply current moved before the bias started");
        #(wake_ns * 0.2);
        check(near(idd, bench.dut.i_run, 1.0e-3 * bench.dut.i_run), "supply current after wake-up");
        #(SETTLE_NS);
        check(near(vout, level, RESIDUAL_MV * 1.0e-3),
              $sformatf("bus %.4f mV from its trimmed level after wake-up", (vout - level) * 1.0e3));
    endtask

    // A short power-down that ends before the bias would have started, and
    // a second one at once: only the last rise of ena wakes the buffer.
    task automatic wake_interrupted;
        real wake_ns;

        wake_ns = bench.dut.t_wake * 1.0e9;
        @(negedge clk);
        ena = 1'b0;
        #1000;
        ena = 1'b1;
        #(wake_ns / 2);
        ena = 1'b0;
        #(wake_ns);
        check(idd == bench.dut.i_sleep, "an interrupted wake-up woke the buffer");
        ena = 1'b1;
        #(wake_ns + SETTLE_NS);
        check(near(vout, vin + bench.dut.offset_at(code), RESIDUAL_MV * 1.0e-3), "bus after an interrupted wake-up");
    endtask

    // chop_clk comes from the trim logic, the clock divided by two. The bus
    // must settle in each half period at the level of its phase, and return
    // to the plain level when chop falls.
    task automatic chop_through_model(input real offset);
        real high_level, low_level, plain, share;

        trim_from_edge(offset);
        plain = vin + bench.dut.offset_at(code);
        share = bench.dut.chop_share * bench.dut.offset_at(code);
        high_level = plain - share + bench.dut.chop_residual - bench.dut.chop_ripple_share * share;
        low_level  = plain - share + bench.dut.chop_residual + bench.dut.chop_ripple_share * share;
        @(posedge clk);
        chop = 1'b1;
        for (int half = 0; half < CHOP_HALVES; half++) begin
            @(chop_clk);
            @(negedge clk);
            #(CHOP_READ_NS);
            if (half >= CHOP_SETTLE)
                check(near(vout, chop_clk ? high_level : low_level, RESIDUAL_MV * 1.0e-3),
                      $sformatf("chop phase %b: bus %.4f mV from its level", chop_clk,
                                (vout - (chop_clk ? high_level : low_level)) * 1.0e3));
        end
        @(posedge clk);
        chop = 1'b0;
        wait (chop_clk === 1'b0);
        #(SETTLE_NS);
        check(near(vout, plain, RESIDUAL_MV * 1.0e-3), "bus after chop mode ends");
    endtask

    // A search cut by power-down runs again from its start after wake-up.
    task automatic sleep_in_search(input real offset, input int into_search);
        @(negedge clk);
        trim_start = 1'b0;
        repeat (4) @(negedge clk);
        set_offset(offset);
        trim_start = 1'b1;
        repeat (into_search) @(negedge clk);
        ena = 1'b0;
        repeat (WAKE_EDGES + 1) @(negedge clk);
        check(code == 5'b10000 && !trim_en && !park && !trim_done,
              $sformatf("search cut after %0d cycles, power-down state", into_search));
        repeat (4) @(negedge clk);
        ena = 1'b1;
        follow_search(CYCLES_WAKE, "search cut by power-down");
        check_result("search cut by power-down");
    endtask

    // A start in power-down waits for wake-up; the finished trim before it
    // keeps its code and trim_done while ena is low.
    task automatic start_in_sleep(input real offset);
        logic [4:0] held;

        held = code;
        @(negedge clk);
        ena = 1'b0;
        trim_start = 1'b0;
        repeat (WAKE_EDGES + 1) @(negedge clk);
        set_offset(offset);
        trim_start = 1'b1;
        repeat (6) @(negedge clk);
        check(code == held && trim_done && !trim_en && !park, "start in power-down, held state");
        ena = 1'b1;
        follow_search(CYCLES_WAKE, "start in power-down");
        check_result("start in power-down");
    endtask

    real offsets [$];
    real boundary;

    initial begin
        #10;
        trace_on = 1'b1;
        for (real at = -REACH_MV; at <= REACH_MV + 1.0e-9; at += GRID_MV)
            offsets.push_back(at * 1.0e-3);
        offsets.push_back(-FAR_MV * 1.0e-3);
        offsets.push_back(FAR_MV * 1.0e-3);
        for (int value = 1; value < 32; value++) begin
            boundary = -bench.dut.trial_offset(5'(value));
            offsets.push_back(boundary - BESIDE_MV * 1.0e-3);
            offsets.push_back(boundary + BESIDE_MV * 1.0e-3);
        end

        foreach (offsets[index]) begin
            trim_from_reset(offsets[index]);
            trim_from_edge(offsets[offsets.size() - 1 - index]);
        end

        // an edge during a search restarts it with the short wait
        @(negedge clk);
        trim_start = 1'b0;
        repeat (2) @(negedge clk);
        set_offset(5.3e-3);
        trim_start = 1'b1;
        repeat (10) @(negedge clk);
        trim_start = 1'b0;
        repeat (2) @(negedge clk);
        set_offset(-4.1e-3);
        trim_start = 1'b1;
        follow_search(CYCLES_RESTART, "interrupted trim");
        check_result("interrupted trim");

        // an edge during the first wait after reset keeps the long wait
        @(negedge clk);
        rst_n      = 1'b0;
        trim_start = 1'b1;
        set_offset(2.2e-3);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (RELEASE_EDGES + START_EDGES) @(negedge clk);
        trim_start = 1'b0;
        @(negedge clk);
        trim_start = 1'b1;
        follow_search(START_EDGES + WAIT_RESET + 5 * TRIAL_CYCLES + 1, "trim restarted in its first wait");
        check_result("trim restarted in its first wait");

        // reset in the middle of a search
        trim_from_edge(-6.4e-3);
        @(negedge clk);
        trim_start = 1'b0;
        repeat (2) @(negedge clk);
        trim_start = 1'b1;
        repeat (12) @(negedge clk);
        #1000;
        rst_n = 1'b0;
        #1;
        check(code == 5'b10000 && !trim_en && !park && !trim_done, "reset in a search");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        follow_search(CYCLES_RESET, "trim after a reset in a search");
        check_result("trim after a reset in a search");

        check_chopper_clock();

        for (int index = 0; index < RANDOM_TRIMS; index++)
            trim_with_random_cmp(index + 1);

        // power-down taking effect at every edge of a search, and a start in
        // power-down after each
        for (int cycle = 1; cycle <= CYCLES_RESTART - 4; cycle++) begin
            sleep_in_search((cycle % 17 - 8) * 1.0e-3 + 0.3e-3, cycle);
            start_in_sleep((8 - cycle % 15) * 1.0e-3 - 0.2e-3);
        end

        // chop mode and power-down through the model
        chop_through_model(3.3e-3);
        chop_through_model(-2.6e-3);
        sleep_and_wake(1.7e-3);
        wake_interrupted();

        $display("trims = %0d", 2 * offsets.size() + 7 + RANDOM_TRIMS + 2 * (CYCLES_RESTART - 4));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
