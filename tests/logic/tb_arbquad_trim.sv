// ------------------------------------------------------------------------
// tb_arbquad_trim.sv       self-checking testbench of the trim search
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_arbquad_trim;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam realtime CLOCK_PERIOD = 5000ns;
    localparam realtime CMP_DELAY    = 2000ns;

    // Target offsets are held in sixteenths of an LSB so that points just
    // either side of a decision threshold stay exact integers.
    localparam int STEP = 16;
    localparam int HALF = STEP / 2;

    localparam int START_WAIT_RESET   = 6;
    localparam int START_WAIT_RESTART = 2;

    // reset synchroniser, start synchroniser and edge, the wait, five
    // trials, one settling cycle
    localparam int TRIAL_CYCLES   = 4;
    localparam int CYCLES_RESET   = 2 + 3 + START_WAIT_RESET + 5 * TRIAL_CYCLES + 1;
    localparam int CYCLES_RESTART = 3 + START_WAIT_RESTART + 5 * TRIAL_CYCLES + 1;
    localparam int CYCLES_LATE    = 3 + START_WAIT_RESET + 5 * TRIAL_CYCLES + 1;

    // ena synchroniser and the wake-up wait, five trials, one settling cycle
    localparam int CYCLES_WAKE    = 3 + START_WAIT_RESET + 5 * TRIAL_CYCLES + 1;
    localparam int SLEEP_EDGES    = 3;
    localparam int PARK_CYCLES    = 5 + 1;
    localparam int TIMEOUT        = 100;

    // ------------------------------------------------------------------------
    // Device and comparator
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic       cmp = 1'b0;
    logic       ena = 1'b1;
    logic       chop = 1'b0;
    logic       chop_clk;
    logic [4:0] code;
    logic       trim_en;
    logic       park;
    logic       trim_done;

    int target = 0;

    arbquad_trim #(
        .START_WAIT_RESET   (START_WAIT_RESET),
        .START_WAIT_RESTART (START_WAIT_RESTART)
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .cmp        (cmp),
        .ena        (ena),
        .chop       (chop),
        .code       (code),
        .trim_en    (trim_en),
        .park       (park),
        .trim_done  (trim_done),
        .chop_clk   (chop_clk)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    function automatic int dac_level(input logic [4:0] value);
        return int'(value) * STEP;
    endfunction

    // The threshold sits half an LSB below the DAC level, so the search
    // rounds the target to the nearest code.
    always @(code or target)
        cmp <= #(CMP_DELAY) (dac_level(code) - HALF > target);

    function automatic int nearest_code(input int offset);
        int value;
        value = (offset + HALF) / STEP;
        if (offset + HALF < 0)
            value = 0;
        if (value > 31)
            value = 31;
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (target %0d/16, code %0d, trim_en %b, trim_done %b)",
                     what, target, code, trim_en, trim_done);
        end
    endtask

    // Counts rising clock edges from the next one until trim_done rises again,
    // and checks that trim_en stays high, that the final code is held one
    // cycle before trim_done, and that park is high in that cycle and in the
    // first cycle of each trial alone.
    task automatic run_search(input int expected_cycles, input string label);
        int         cycles;
        int         park_cycles;
        logic [4:0] last_code;
        bit         running;
        bit         enable_held;
        bit         enabled;
        bit         park_last;
        bit         park_inside;

        cycles      = 0;
        park_cycles = 0;
        last_code   = code;
        running     = 1'b0;
        enable_held = 1'b1;
        enabled     = 1'b0;
        park_last   = 1'b0;
        park_inside = 1'b1;
        do begin
            @(posedge clk);
            #1;
            cycles++;
            if (!trim_done) begin
                running   = 1'b1;
                last_code = code;
                park_last = park;
                // code 00000 is the wait of the search being counted, so a
                // search that it interrupted leaves no park cycles behind
                if (trim_en && !park && code == 5'b00000)
                    park_cycles = 0;
                if (park)
                    park_cycles++;
                if (trim_en)
                    enabled = 1'b1;
                else if (enabled)
                    enable_held = 1'b0;
                if (park && !trim_en)
                    park_inside = 1'b0;
            end
        end while (!(running && trim_done) && cycles < TIMEOUT);

        check(cycles == expected_cycles,
              $sformatf("%s took %0d cycles, expected %0d", label, cycles, expected_cycles));
        check(code == nearest_code(target),
              $sformatf("%s ended at code %0d, expected %0d", label, code, nearest_code(target)));
        check(trim_done && !trim_en && !park, $sformatf("%s end flags", label));
        check(park_cycles == PARK_CYCLES && park_last,
              $sformatf("%s park high for %0d cycles, expected the first of each trial and the last one",
                        label, park_cycles));
        check(park_inside, $sformatf("%s park high with trim_en low", label));
        check(enable_held, $sformatf("%s trim_en dropped early", label));
        check(last_code == code, $sformatf("%s final code not held before trim_done", label));
    endtask

    task automatic hold_after_done(input int cycles, input string label);
        logic [4:0] final_code;
        bit         stable;

        final_code = code;
        stable     = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (code != final_code || !trim_done || trim_en || park)
                stable = 1'b0;
        end
        check(stable, $sformatf("%s result not held", label));
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    // Reset is released on a falling clock edge with trim_start already high.
    task automatic trim_from_reset(input int offset);
        @(negedge clk);
        rst_n      = 1'b0;
        trim_start = 1'b1;
        target     = offset;
        #1;
        check(code == 5'b10000 && !trim_en && !park && !trim_done, "reset state");

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        run_search(CYCLES_RESET, "reset trim");

        // a held trim_start must not start another search
        hold_after_done(8, "reset trim");
    endtask

    task automatic trim_from_edge(input int offset);
        @(negedge clk);
        trim_start = 1'b0;
        repeat (4) @(negedge clk);
        target     = offset;
        trim_start = 1'b1;
        run_search(CYCLES_RESTART, "restart trim");
        hold_after_done(4, "restart trim");
    endtask

    // ------------------------------------------------------------------------
    // Chopper clock
    // ------------------------------------------------------------------------

    // chop_clk must run at half the clock with a half duty cycle while chop
    // is high, and rest low, never unknown, while chop is low.
    localparam int      CHOP_START_EDGES = 3;
    localparam int      CHOP_PERIODS     = 16;
    localparam realtime CHOP_PERIOD      = 2 * CLOCK_PERIOD;

    task automatic chop_stopped(input int cycles, input string label);
        bit rested;

        rested = 1'b1;
        repeat (cycles) begin
            @(posedge clk or negedge clk);
            #1;
            if (chop_clk !== 1'b0)
                rested = 1'b0;
        end
        check(rested, $sformatf("%s: chop_clk not held low with chop low", label));
    endtask

    task automatic chop_running(input string label);
        realtime rise, fall, last_rise;
        bit      known;
        int      wrong_period, wrong_high;

        @(negedge clk);
        chop = 1'b1;
        known = 1'b1;
        fork
            begin
                @(posedge chop_clk);
            end
            begin
                repeat (CHOP_START_EDGES + 1) @(posedge clk);
                #1;
            end
        join_any
        disable fork;
        check(chop_clk === 1'b1, $sformatf("%s: chop_clk did not start within %0d edges",
                                           label, CHOP_START_EDGES + 1));

        wrong_period = 0;
        wrong_high   = 0;
        last_rise    = $realtime;
        for (int period = 0; period < CHOP_PERIODS; period++) begin
            @(negedge chop_clk);
            fall = $realtime;
            @(posedge chop_clk);
            rise = $realtime;
            if (rise - last_rise != CHOP_PERIOD)
                wrong_period++;
            if (fall - last_rise != CHOP_PERIOD / 2)
                wrong_high++;
            last_rise = rise;
        end
        check(wrong_period == 0, $sformatf("%s: %0d chop_clk periods not %0t", label, wrong_period, CHOP_PERIOD));
        check(wrong_high == 0, $sformatf("%s: %0d chop_clk high times not half a period", label, wrong_high));

        @(negedge clk);
        chop = 1'b0;
        repeat (CHOP_START_EDGES) @(posedge clk);
        #1;
        chop_stopped(20, label);
    endtask

    task automatic check_chopper_clock;
        @(negedge clk);
        rst_n = 1'b0;
        chop  = 1'b1;
        #1;
        check(chop_clk === 1'b0, "chop_clk not low in reset");
        repeat (2) @(negedge clk);
        chop = 1'b0;
        rst_n = 1'b1;
        chop_stopped(20, "after reset");
        chop_running("chop after reset");

        // a trim with the chopper running
        trim_from_edge(9 * STEP);
        chop_running("chop after a trim");

        // reset while running stops the clock at once
        @(negedge clk);
        chop = 1'b1;
        repeat (8) @(negedge clk);
        #100;
        rst_n = 1'b0;
        #1;
        check(chop_clk === 1'b0, "chop_clk not low at once in reset");
        chop = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        chop_stopped(8, "after a reset while chopping");
    endtask

    // ena falls at a falling edge. The outputs must hold for the edges of
    // the synchroniser and take their power-down state on the next one.
    task automatic power_down(input logic [4:0] held, input bit done, input string label);
        bit early;

        @(negedge clk);
        ena   = 1'b0;
        early = 1'b0;
        repeat (SLEEP_EDGES - 1) begin
            @(posedge clk);
            #1;
            if (!trim_en && !done)
                early = 1'b1;
        end
        check(!early, $sformatf("%s left the search before ena was synchronised", label));
        @(posedge clk);
        #1;
        check(code == held && trim_done == done && !trim_en && !park,
              $sformatf("%s power-down state", label));
    endtask

    task automatic hold_asleep(input int cycles, input logic [4:0] held, input bit done, input string label);
        bit stable;

        stable = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (code != held || trim_done != done || trim_en || park)
                stable = 1'b0;
        end
        check(stable, $sformatf("%s state not held in power-down", label));
    endtask

    // A search cut by power-down leaves the reset code and runs again from
    // its start, with the long wait, once ena rises.
    task automatic sleep_in_search(input int offset, input int into_search);
        @(negedge clk);
        trim_start = 1'b0;
        repeat (4) @(negedge clk);
        target     = offset;
        trim_start = 1'b1;
        repeat (into_search) @(negedge clk);
        power_down(5'b10000, 1'b0, "search cut");
        hold_asleep(5, 5'b10000, 1'b0, "search cut");
        @(negedge clk);
        ena = 1'b1;
        run_search(CYCLES_WAKE, "search cut by power-down");
        hold_after_done(4, "search cut by power-down");
    endtask

    // A finished trim keeps its code and trim_done through power-down, and
    // a start that rises while ena is low runs once ena rises.
    task automatic start_in_sleep(input int offset);
        logic [4:0] held;

        held = code;
        power_down(held, 1'b1, "idle");
        @(negedge clk);
        trim_start = 1'b0;
        repeat (3) @(negedge clk);
        target     = offset;
        trim_start = 1'b1;
        hold_asleep(8, held, 1'b1, "start in power-down");
        @(negedge clk);
        ena = 1'b1;
        run_search(CYCLES_WAKE, "start in power-down");
        hold_after_done(4, "start in power-down");
    endtask

    int targets[$];

    initial begin
        for (int value = 0; value < 32; value++)
            targets.push_back(value * STEP);
        for (int value = 1; value < 32; value++) begin
            targets.push_back(value * STEP - HALF - 1);
            targets.push_back(value * STEP - HALF + 1);
        end
        targets.push_back(-5 * STEP);
        targets.push_back(40 * STEP);

        foreach (targets[index]) begin
            trim_from_reset(targets[index]);
            trim_from_edge(targets[targets.size() - 1 - index]);
        end

        // first search after reset keeps the long wait even when the edge
        // comes late
        @(negedge clk);
        rst_n      = 1'b0;
        trim_start = 1'b0;
        target     = 11 * STEP;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);
        trim_start = 1'b1;
        run_search(CYCLES_LATE, "late first trim");

        // an edge during a search restarts it with the short wait
        trim_from_edge(3 * STEP);
        @(negedge clk);
        trim_start = 1'b0;
        repeat (2) @(negedge clk);
        target     = 27 * STEP;
        trim_start = 1'b1;
        repeat (10) @(negedge clk);
        trim_start = 1'b0;
        repeat (2) @(negedge clk);
        trim_start = 1'b1;
        run_search(CYCLES_RESTART, "interrupted trim");

        // power-down taking effect at every edge of a search, from the one
        // after the start to the one that would raise trim_done, and a
        // start in power-down
        for (int cycle = 1; cycle <= CYCLES_RESTART - 4; cycle++) begin
            sleep_in_search((cycle * 7) % 32 * STEP, cycle);
            start_in_sleep((31 - (cycle * 5) % 32) * STEP + HALF - 1);
        end

        // the first start after a wake-up with nothing pending keeps the
        // long wait
        power_down(code, 1'b1, "idle");
        repeat (3) @(negedge clk);
        ena = 1'b1;
        repeat (6) @(negedge clk);
        trim_start = 1'b0;
        repeat (4) @(negedge clk);
        target     = 9 * STEP;
        trim_start = 1'b1;
        run_search(CYCLES_LATE, "first trim after a wake-up");

        check_chopper_clock();

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
