// ------------------------------------------------------------------------
// arbquad_trim.sv          successive-approximation offset trim controller
// ------------------------------------------------------------------------

module arbquad_trim #(
    parameter int START_WAIT_RESET   = 6,
    parameter int START_WAIT_RESTART = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       cmp,
    // an unconnected ena runs the logic, as before the pin was added
    input  logic       ena = 1'b1,
    input  logic       chop,
    output logic [4:0] code,
    output logic       trim_en,
    output logic       park,
    output logic       trim_done,
    output logic       chop_clk
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [4:0] CODE_RESET = 5'b10000;
    localparam logic [4:0] CODE_MSB   = 5'b10000;

    // one cycle parked, one for the comparator, two for its synchroniser
    localparam int TRIAL_CYCLES = 4;

    localparam int COUNT_MAX   = (START_WAIT_RESET > START_WAIT_RESTART)
                               ? START_WAIT_RESET : START_WAIT_RESTART;
    localparam int COUNT_WIDTH = (COUNT_MAX > TRIAL_CYCLES)
                               ? $clog2(COUNT_MAX) : $clog2(TRIAL_CYCLES);

    localparam logic [COUNT_WIDTH-1:0] LOAD_RESET   = COUNT_WIDTH'(START_WAIT_RESET - 1);
    localparam logic [COUNT_WIDTH-1:0] LOAD_RESTART = COUNT_WIDTH'(START_WAIT_RESTART - 1);
    localparam logic [COUNT_WIDTH-1:0] LOAD_TRIAL   = COUNT_WIDTH'(TRIAL_CYCLES - 1);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] WAIT   = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] SETTLE = 2'd3;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // Reset is asserted at once and released on the second rising edge of
    // clk after rst_n rises, so every other flop leaves reset on the same
    // edge and rst_n needs no timing of its own beyond these two flops.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic start_meta, start_sync, start_last;
    logic cmp_meta, cmp_sync;
    logic ena_meta, ena_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            cmp_meta   <= 1'b0;
            cmp_sync   <= 1'b0;
            ena_meta   <= 1'b0;
            ena_sync   <= 1'b0;
        end else begin
            start_meta <= trim_start;
            start_sync <= start_meta;
            start_last <= start_sync;
            cmp_meta   <= cmp;
            cmp_sync   <= cmp_meta;
            ena_meta   <= ena;
            ena_sync   <= ena_meta;
        end
    end

    // A trim_start held high through reset is seen as a rising edge because
    // start_last clears on reset.
    logic start_edge;
    assign start_edge = start_sync & ~start_last;

    // ------------------------------------------------------------------------
    // Chopper clock
    // ------------------------------------------------------------------------

    // The clock stops in power-down, so the phase driver draws no current
    arbquad_chopclk chopper_clock (
        .clk      (clk),
        .reset_n  (reset_n),
        .chop     (chop & ena_sync),
        .chop_clk (chop_clk)
    );

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    logic [1:0]             state;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             trial;
    logic                   bias_settled;
    logic                   pending;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            count        <= '0;
            trial        <= '0;
            bias_settled <= 1'b0;
            pending      <= 1'b0;
            code         <= CODE_RESET;
            trim_en      <= 1'b0;
            park         <= 1'b0;
            trim_done    <= 1'b0;

        // Power-down ends a search at once with the reset code, and keeps
        // it pending with any start that arrives, so it runs from the
        // beginning after wake-up. The bias restarts then, so the first
        // search after a wake-up takes the long wait, as after reset.
        end else if (!ena_sync) begin
            state        <= IDLE;
            bias_settled <= 1'b0;
            trim_en      <= 1'b0;
            park         <= 1'b0;
            if (start_edge || state != IDLE)
                pending <= 1'b1;
            if (state != IDLE)
                code <= CODE_RESET;
        end else if (start_edge || pending) begin
            pending   <= 1'b0;
            state     <= WAIT;
            count     <= bias_settled ? LOAD_RESTART : LOAD_RESET;
            trial     <= '0;
            code      <= '0;
            trim_en   <= 1'b1;
            park      <= 1'b0;
            trim_done <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        state        <= SEARCH;
                        count        <= LOAD_TRIAL;
                        trial        <= CODE_MSB;
                        code         <= CODE_MSB;
                        park         <= 1'b1;
                        bias_settled <= 1'b1;
                    end
                end

                // Each trial starts with S2 parked for one cycle, so n1 starts
                // its decision from its working level and not from the rail
                // that the last decision left. From a rail a decision near the
                // threshold did not finish within its cycle.
                SEARCH: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                        park  <= 1'b0;
                    end else begin
                        code  <= (cmp_sync ? code & ~trial : code) | (trial >> 1);
                        trial <= trial >> 1;
                        count <= LOAD_TRIAL;
                        park  <= 1'b1;
                        if (trial[0])
                            state <= SETTLE;
                    end
                end

                // The final code is held one cycle with trim_en high and S2
                // parked at its working level for the return of the drivers.
                SETTLE: begin
                    state     <= IDLE;
                    trim_en   <= 1'b0;
                    park      <= 1'b0;
                    trim_done <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
