// ------------------------------------------------------------------------
// tb_arbquad_trim_reset.sv unknown-output check across reset
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_arbquad_trim_reset;

    localparam realtime CLOCK_PERIOD = 5000ns;
    localparam int      CYCLES       = 4000;
    localparam int      RESETS       = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim_start = 1'bx;
    logic       cmp = 1'bx;
    logic       ena = 1'bx;
    logic       chop = 1'bx;
    logic       chop_clk;
    logic [4:0] code;
    logic       trim_en;
    logic       park;
    logic       trim_done;

    arbquad_trim dut (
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

    int  seed = 1;
    int  unknowns = 0;
    bit  armed = 1'b0;

    // power-down cases met: ena falling with trim_en high, and trim_start
    // rising with ena low
    int  cuts = 0;
    int  requests = 0;

    // ------------------------------------------------------------------------
    // Output monitor
    // ------------------------------------------------------------------------

    // Icarus returns a wrong $isunknown for a concatenation, so an x or z is
    // caught with a reduction XOR instead.
    task automatic sample;
        if (armed && (^{code, trim_en, park, trim_done, chop_clk}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 10)
                $display("unknown output at %0t: code %b, trim_en %b, park %b, trim_done %b, chop_clk %b",
                         $realtime, code, trim_en, park, trim_done, chop_clk);
        end
    endtask

    always @(posedge clk or negedge clk) begin
        #1;
        sample();
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Inputs are unknown while reset is held and random once it is released.
    // Release falls at a random point of the clock cycle, clear of the edges.
    task automatic pulse_reset;
        #($urandom(seed) % 4000 + 500);
        rst_n      = 1'b0;
        trim_start = 1'bx;
        cmp        = 1'bx;
        ena        = 1'bx;
        chop       = 1'bx;
        armed      = 1'b1;
        #1;
        sample();

        repeat ($urandom(seed) % 4 + 1) @(posedge clk);
        #($urandom(seed) % 4000 + 500);
        rst_n      = 1'b1;
        trim_start = $urandom(seed) % 2;
        cmp        = $urandom(seed) % 2;
        ena        = $urandom(seed) % 4 != 0;
        chop       = $urandom(seed) % 2;
    endtask

    initial begin
        repeat (3) @(posedge clk);
        pulse_reset();

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            cmp = $urandom(seed) % 2;
            if ($urandom(seed) % 32 == 0)
                chop = ~chop;
            if ($urandom(seed) % 16 == 0) begin
                trim_start = ~trim_start;
                if (trim_start && !ena)
                    requests++;
            end
            if ($urandom(seed) % 24 == 0) begin
                ena = ~ena;
                if (!ena && trim_en)
                    cuts++;
            end
            if ($urandom(seed) % (CYCLES / RESETS) == 0)
                pulse_reset();
        end

        $display("power_down_cuts = %0d", cuts);
        $display("power_down_requests = %0d", requests);
        $display("reset_unknowns = %0d", unknowns);
        $finish_and_return(unknowns != 0 || cuts == 0 || requests == 0);
    end

endmodule
