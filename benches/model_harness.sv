// ------------------------------------------------------------------------
// model_harness.sv         model and trim logic on a 200 kHz clock
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_harness (
    input  real        vin,
    output real        vout,
    input  logic       rst_n,
    input  logic       trim_start,
    output logic       clk,
    output logic [4:0] code,
    output logic       trim_en,
    output logic       park,
    output logic       trim_done,
    output logic       cmp,
    input  logic       ena      = 1'b1,
    input  logic       chop     = 1'b0,
    output logic       chop_clk,
    output real        idd
);

    localparam realtime CLOCK_PERIOD = 5000ns;

    arbquad_model dut (
        .vin      (vin),
        .vout     (vout),
        .code     (code),
        .trim_en  (trim_en),
        .park     (park),
        .cmp      (cmp),
        .ena      (ena),
        .chop     (chop),
        .chop_clk (chop_clk),
        .idd      (idd)
    );

    // The logic takes chop through a net of its own, so that a testbench
    // can force the logic's chop without putting the model in chop mode.
    logic chop_logic;
    assign chop_logic = chop;

    arbquad_trim logic_block (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .cmp        (cmp),
        .ena        (ena),
        .chop       (chop_logic),
        .code       (code),
        .trim_en    (trim_en),
        .park       (park),
        .trim_done  (trim_done),
        .chop_clk   (chop_clk)
    );

    initial clk = 1'b0;
    always #(CLOCK_PERIOD / 2) clk = ~clk;

endmodule
