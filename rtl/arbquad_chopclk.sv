// ------------------------------------------------------------------------
// arbquad_chopclk.sv       chopper clock divider of the trim logic
// ------------------------------------------------------------------------

module arbquad_chopclk (
    input  logic clk,
    input  logic reset_n,
    input  logic chop,
    output logic chop_clk
);

    // chop comes from outside the clock domain
    logic chop_meta, chop_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            chop_meta <= 1'b0;
            chop_sync <= 1'b0;
        end else begin
            chop_meta <= chop;
            chop_sync <= chop_meta;
        end
    end

    // Divide by two: the toggle gives an exact half duty cycle whatever the
    // duty of clk, and chop_clk rests low while chop is low.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            chop_clk <= 1'b0;
        else
            chop_clk <= chop_sync & ~chop_clk;
    end

endmodule
