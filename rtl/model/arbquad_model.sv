// ------------------------------------------------------------------------
// arbquad_model.sv         real-number model of the Arbquad buffer
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module arbquad_model #(
    parameter string PARAMETERS = ""
) (
    input  real        vin,
    output real        vout,
    input  logic [4:0] code,
    input  logic       trim_en,
    input  logic       park,
    output logic       cmp,
    input  logic       ena      = 1'b1,
    input  logic       chop     = 1'b0,
    input  logic       chop_clk = 1'b0,
    output real        idd
);

    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Parameter table
    // ------------------------------------------------------------------------

    // Every entry holds its value at the two working points of the file
    // (inputs of 1.0 V and 1.2 V) and is interpolated linearly in vin.
    localparam int ENTRIES = 54;

    string names [0:ENTRIES-1];
    real   table_low  [0:ENTRIES-1];
    real   table_high [0:ENTRIES-1];
    bit    table_seen [0:ENTRIES-1];
    real   vin_low, vin_high;

    initial begin
        names[0]  = "vdd";            names[1]  = "v_n1";           names[2]  = "v_n2";
        names[3]  = "gm1";            names[4]  = "i_tail";         names[5]  = "f_fold";
        names[6]  = "f_mirror";       names[7]  = "q_mirror";       names[8]  = "g_n1";
        names[9]  = "c_n1";           names[10] = "c_n1_s2";        names[11] = "tau_n1_s2";
        names[12] = "c_n1_cascode";   names[13] = "tau_n1_cascode"; names[14] = "c_miller";
        names[15] = "tau_x1";         names[16] = "c_n1_bus";       names[17] = "gm_f1";
        names[18] = "gm_s2";          names[19] = "g_n2";           names[20] = "c_n2";
        names[21] = "c_n2h";          names[22] = "r_hold";         names[23] = "gm_n2h";
        names[24] = "tau_n3";         names[25] = "g_bus";          names[26] = "c_bus";
        names[27] = "i_source_max";   names[28] = "i_sink_max";     names[29] = "offset_reset";
        names[30] = "bit_weight_0";   names[31] = "bit_weight_1";   names[32] = "bit_weight_2";
        names[33] = "bit_weight_3";   names[34] = "bit_weight_4";   names[35] = "offset_extra";
        names[36] = "cmp_delay";      names[37] = "unit_sigma";     names[38] = "offset_sigma";
        names[39] = "vin";            names[40] = "c_hold";         names[41] = "tau_loop";
        names[42] = "cmp_offset";     names[43] = "cmp_offset_sigma"; names[44] = "cmp_noise";
        names[45] = "i_run";          names[46] = "i_sleep";        names[47] = "t_wake";
        names[48] = "chop_share";     names[49] = "chop_residual";  names[50] = "chop_ripple_share";
        names[51] = "v_n1_wake";      names[52] = "t_kick";         names[53] = "tail_wake_share";
    end

    function automatic int entry(input string name);
        for (int index = 0; index < ENTRIES; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    // The network follows the bus level, where the MOSCAP gate sits, and the
    // offset and trim entries follow vin.
    real network_level;

    function automatic real at_level(input string name, input real level);
        int  index;
        real share;

        index = entry(name);
        share = (vin_high > vin_low) ? (level - vin_low) / (vin_high - vin_low) : 0.0;
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return table_low[index] + share * (table_high[index] - table_low[index]);
    endfunction

    function automatic real at_input(input string name);
        return at_level(name, network_level);
    endfunction

    // The file is written by benches/model.py, one "name low high" line per
    // entry. Lines starting with # are comments.
    task automatic read_parameters;
        string path, line, name;
        int    handle, count, index;
        real   low, high;

        path = PARAMETERS;
        if (path == "" && !$value$plusargs("arbquad_params=%s", path))
            $fatal(1, "arbquad_model: no parameter file; give +arbquad_params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "arbquad_model: cannot open %s", path);
        while ($fgets(line, handle) != 0) begin
            count = $sscanf(line, "%s %f %f", name, low, high);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            index = entry(name);
            if (count != 3 || index < 0)
                $fatal(1, "arbquad_model: %s: cannot read line '%s'", path, line);
            table_low[index]  = low;
            table_high[index] = high;
            table_seen[index] = 1'b1;
        end
        $fclose(handle);
        for (int check = 0; check < ENTRIES; check++)
            if (!table_seen[check])
                $fatal(1, "arbquad_model: %s lacks %s", path, names[check]);
        vin_low  = table_low[entry("vin")];
        vin_high = table_high[entry("vin")];
    endtask

    // ------------------------------------------------------------------------
    // Working point
    // ------------------------------------------------------------------------

    // supply and the working levels of n1 and n2, for their swing limits
    real vdd, v_n1, v_n2;

    // input pair: transconductance, tail current, fold pole, mirror poles
    real gm1, i_tail, f_fold, f_mirror, q_mirror;

    // n1: conductance, capacitance, S2 Miller and cascode-bias terms
    real g_n1, c_n1, c_n1_s2, tau_n1_s2, c_n1_cascode, tau_n1_cascode;

    // Miller path: MOSCAP through the x1 current buffer, and n1 to bus
    real c_miller, tau_x1, c_n1_bus;

    // four-stage path: S2 into n2, hold gate into n2h, S3 and S4 to the bus
    real gm_s2, g_n2, c_n2, c_n2h, r_hold, c_hold, gm_n2h, tau_n3;

    // bus: XMf1, output conductance, bus capacitance, drive limits, and the
    // loop gate into the pair gate at inn
    real gm_f1, g_bus, c_bus, i_source_max, i_sink_max, tau_loop;

    // trim: offset at the reset code, bit weights, extra unit, comparator
    real offset_reset, bit_weight [0:4], offset_extra, cmp_delay;

    // power-down: supply current awake and asleep, bias start after ena,
    // the level and time of the n1 kick that the start leaves, and the
    // share of its tail current that the pair has when the kick ends
    real i_run, i_sleep, t_wake, v_n1_wake, t_kick, tail_wake_share;

    // chop mode: share of the offset inside the chopper, the offset left
    // with the chopper running, and the share of the chopped offset that
    // the ripple reduction leaves on the bus
    real chop_share, chop_residual, chop_ripple_share;

    // Mismatch set by a testbench: input offset at the reset code, and the
    // relative error of each DAC unit (0 is bit 0, 1 and 2 are bit 1, and
    // so on up to 30; 31 is the extra unit).
    real input_offset = 0.0;
    real unit_error [0:31];

    // Comparator error set by a testbench: its threshold referred to the
    // input, and the noise of the decision on each bit (index 4 is the MSB).
    real comparator_offset = 0.0;
    real decision_noise [0:4];

    initial begin
        for (int unit = 0; unit < 32; unit++)
            unit_error[unit] = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            decision_noise[bit_index] = 0.0;
    end

    // During the search the lowest set bit of the code is the trial bit.
    function automatic real comparator_error(input logic [4:0] value);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (value[bit_index])
                return comparator_offset + decision_noise[bit_index];
        return comparator_offset;
    endfunction

    task automatic update_working_point;
        network_level  = vin;
        update_network();
        offset_reset   = at_level("offset_reset", vin);
        bit_weight[0]  = at_level("bit_weight_0", vin);
        bit_weight[1]  = at_level("bit_weight_1", vin);
        bit_weight[2]  = at_level("bit_weight_2", vin);
        bit_weight[3]  = at_level("bit_weight_3", vin);
        bit_weight[4]  = at_level("bit_weight_4", vin);
        offset_extra   = at_level("offset_extra", vin);
        cmp_delay      = at_level("cmp_delay", vin);
        i_run          = at_level("i_run", vin);
        i_sleep        = at_level("i_sleep", vin);
        t_wake         = at_level("t_wake", vin);
        v_n1_wake      = at_level("v_n1_wake", vin);
        t_kick         = at_level("t_kick", vin);
        tail_wake_share = at_level("tail_wake_share", vin);
        chop_share     = at_level("chop_share", vin);
        chop_residual  = at_level("chop_residual", vin);
        chop_ripple_share = at_level("chop_ripple_share", vin);
    endtask

    task automatic update_network;
        vdd            = at_input("vdd");
        v_n1           = at_input("v_n1");
        v_n2           = at_input("v_n2");
        gm1            = at_input("gm1");
        i_tail         = at_input("i_tail");
        f_fold         = at_input("f_fold");
        f_mirror       = at_input("f_mirror");
        q_mirror       = at_input("q_mirror");
        g_n1           = at_input("g_n1");
        c_n1           = at_input("c_n1");
        c_n1_s2        = at_input("c_n1_s2");
        tau_n1_s2      = at_input("tau_n1_s2");
        c_n1_cascode   = at_input("c_n1_cascode");
        tau_n1_cascode = at_input("tau_n1_cascode");
        c_miller       = at_input("c_miller");
        tau_x1         = at_input("tau_x1");
        c_n1_bus       = at_input("c_n1_bus");
        gm_f1          = at_input("gm_f1");
        gm_s2          = at_input("gm_s2");
        g_n2           = at_input("g_n2");
        c_n2           = at_input("c_n2");
        c_n2h          = at_input("c_n2h");
        r_hold         = at_input("r_hold");
        c_hold         = at_input("c_hold");
        gm_n2h         = at_input("gm_n2h");
        tau_n3         = at_input("tau_n3");
        g_bus          = at_input("g_bus");
        c_bus          = at_input("c_bus");
        i_source_max   = at_input("i_source_max");
        i_sink_max     = at_input("i_sink_max");
        tau_loop       = at_input("tau_loop");
        build_network();
    endtask

    // ------------------------------------------------------------------------
    // Offset and trim DAC
    // ------------------------------------------------------------------------

    // Offset (vout - vin) at a code. Each bit moves the offset by its own
    // weight, scaled by the mean error of its units, and the offset is
    // counted from the reset code 10000.
    function automatic real offset_at(input logic [4:0] value);
        real total, error;
        int  first;

        total = offset_reset + input_offset;
        first = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            error = 0.0;
            for (int unit = first; unit < first + (1 << bit_index); unit++)
                error += unit_error[unit];
            error = error / (1 << bit_index);
            total += (real'(value[bit_index]) - (bit_index == 4 ? 1.0 : 0.0))
                     * bit_weight[bit_index] * (1.0 + error);
            first += 1 << bit_index;
        end
        return total;
    endfunction

    // Offset on the bus. In chop mode the share of the offset inside the
    // chopper changes sign with chop_clk, scaled by what the ripple
    // reduction leaves, and the residual of the chopper is added.
    function automatic real bus_offset(input logic [4:0] value);
        real chopped;

        if (chop !== 1'b1)
            return offset_at(value);
        chopped = chop_share * offset_at(value);
        return offset_at(value) - chopped + chop_residual
               + (chop_clk === 1'b1 ? -1.0 : 1.0) * chop_ripple_share * chopped;
    endfunction

    // The extra unit sinks from trimb during the search, so the comparator
    // sees the offset half a step below the trial code.
    function automatic real trial_offset(input logic [4:0] value);
        return offset_at(value) + offset_extra * (1.0 + unit_error[31]);
    endfunction

    // ------------------------------------------------------------------------
    // Small-signal network
    // ------------------------------------------------------------------------

    // Nodes and states: C dx/dt + G x = u, all deviations from the
    // working point, the bus counted from vin plus the offset.
    localparam int N1          = 0;   // n1 (V)
    localparam int BUS         = 1;   // vout (V)
    localparam int N2          = 2;   // n2 (V)
    localparam int N2H         = 3;   // n2h, gates of XMs3 and XMf2 (V)
    localparam int N3          = 4;   // n3 and the n2 mirror, one lag (V)
    localparam int FOLD        = 5;   // direct half of the pair current (A)
    localparam int MIRROR      = 6;   // mirrored half, second order (A)
    localparam int MIRROR_RATE = 7;   // its rate over the mirror frequency (A)
    localparam int X1          = 8;   // mirrored half through x1 (A)
    localparam int MILLER      = 9;   // bus voltage lagged by the x1 pole (V)
    localparam int N1_S2       = 10;  // n1 lagged by the n2 pole (V)
    localparam int N1_CASCODE  = 11;  // n1 lagged by the cascode-bias pole (V)
    localparam int INN         = 12;  // inn, the bus through the loop gate (V)
    localparam int STATES      = 13;

    real g_matrix [0:STATES-1][0:STATES-1];
    real c_matrix [0:STATES-1][0:STATES-1];

    task automatic build_network;
        real w_mirror;

        for (int row = 0; row < STATES; row++)
            for (int column = 0; column < STATES; column++) begin
                g_matrix[row][column] = 0.0;
                c_matrix[row][column] = 0.0;
            end
        w_mirror = 2.0 * PI * f_mirror;

        // loop gate into the pair gate
        c_matrix[INN][INN]                 = tau_loop;
        g_matrix[INN][INN]                 = 1.0;
        g_matrix[INN][BUS]                 = -1.0;

        // input pair, i = gm1 (inn - vin - offset) into n1
        c_matrix[FOLD][FOLD]               = 1.0 / (2.0 * PI * f_fold);
        g_matrix[FOLD][FOLD]               = 1.0;
        g_matrix[FOLD][INN]                = -gm1 / 2.0;

        c_matrix[MIRROR][MIRROR]           = 1.0 / w_mirror;
        g_matrix[MIRROR][MIRROR_RATE]      = -1.0;
        c_matrix[MIRROR_RATE][MIRROR_RATE] = 1.0 / w_mirror;
        g_matrix[MIRROR_RATE][MIRROR_RATE] = 1.0 / q_mirror;
        g_matrix[MIRROR_RATE][MIRROR]      = 1.0;
        g_matrix[MIRROR_RATE][INN]         = -gm1 / 2.0;

        c_matrix[X1][X1]                   = tau_x1;
        g_matrix[X1][X1]                   = 1.0;
        g_matrix[X1][MIRROR]               = -1.0;

        // n1, currents leaving the node
        g_matrix[N1][N1]                   = g_n1 + c_n1_s2 / tau_n1_s2 + c_n1_cascode / tau_n1_cascode;
        g_matrix[N1][N1_S2]                = -c_n1_s2 / tau_n1_s2;
        g_matrix[N1][N1_CASCODE]           = -c_n1_cascode / tau_n1_cascode;
        g_matrix[N1][FOLD]                 = -1.0;
        g_matrix[N1][X1]                   = -1.0;
        g_matrix[N1][BUS]                  = -c_miller / tau_x1;
        g_matrix[N1][MILLER]               = c_miller / tau_x1;
        c_matrix[N1][N1]                   = c_n1 + c_n1_bus;
        c_matrix[N1][BUS]                  = -c_n1_bus;

        c_matrix[N1_S2][N1_S2]             = tau_n1_s2;
        g_matrix[N1_S2][N1_S2]             = 1.0;
        g_matrix[N1_S2][N1]                = -1.0;
        c_matrix[N1_CASCODE][N1_CASCODE]   = tau_n1_cascode;
        g_matrix[N1_CASCODE][N1_CASCODE]   = 1.0;
        g_matrix[N1_CASCODE][N1]           = -1.0;

        // MOSCAP current into n1 through the x1 buffer: c_miller s vout / (1 + s tau_x1)
        c_matrix[MILLER][MILLER]           = tau_x1;
        g_matrix[MILLER][MILLER]           = 1.0;
        g_matrix[MILLER][BUS]              = -1.0;

        // n2, n2h and n3
        g_matrix[N2][N2]                   = g_n2 + 1.0 / r_hold;
        g_matrix[N2][N2H]                  = -1.0 / r_hold;
        g_matrix[N2][N1]                   = gm_s2;
        c_matrix[N2][N2]                   = c_n2 + c_hold;
        c_matrix[N2][N2H]                  = -c_hold;
        g_matrix[N2H][N2H]                 = 1.0 / r_hold;
        g_matrix[N2H][N2]                  = -1.0 / r_hold;
        c_matrix[N2H][N2H]                 = c_n2h + c_hold;
        c_matrix[N2H][N2]                  = -c_hold;
        c_matrix[N3][N3]                   = tau_n3;
        g_matrix[N3][N3]                   = 1.0;
        g_matrix[N3][N2H]                  = -1.0;

        // bus: XMf1 sinks on n1, S4 and the n2 branch source on n3
        g_matrix[BUS][BUS]                 = g_bus;
        g_matrix[BUS][N1]                  = gm_f1;
        g_matrix[BUS][N3]                  = -gm_n2h;
        c_matrix[BUS][BUS]                 = c_bus + c_n1_bus;
        c_matrix[BUS][N1]                  = -c_n1_bus;
        forget_factors();
    endtask

    // ------------------------------------------------------------------------
    // Linear solvers
    // ------------------------------------------------------------------------

    // Working arrays of the solvers: a_real + j a_imag times x equals b.
    real a_real [0:STATES-1][0:STATES-1];
    real a_imag [0:STATES-1][0:STATES-1];
    real b_real [0:STATES-1];
    real b_imag [0:STATES-1];
    real x_real [0:STATES-1];
    real x_imag [0:STATES-1];

    // Gaussian elimination with partial pivoting, in complex arithmetic.
    task automatic solve_network;
        int  pivot;
        real best, weight, factor_real, factor_imag, denominator, swap, sum_real, sum_imag;

        for (int column = 0; column < STATES; column++) begin
            pivot = column;
            best  = 0.0;
            for (int row = column; row < STATES; row++) begin
                weight = a_real[row][column] * a_real[row][column] + a_imag[row][column] * a_imag[row][column];
                if (weight > best) begin
                    best  = weight;
                    pivot = row;
                end
            end
            if (best == 0.0)
                $fatal(1, "arbquad_model: singular network at column %0d", column);
            if (pivot != column) begin
                for (int k = 0; k < STATES; k++) begin
                    swap = a_real[column][k]; a_real[column][k] = a_real[pivot][k]; a_real[pivot][k] = swap;
                    swap = a_imag[column][k]; a_imag[column][k] = a_imag[pivot][k]; a_imag[pivot][k] = swap;
                end
                swap = b_real[column]; b_real[column] = b_real[pivot]; b_real[pivot] = swap;
                swap = b_imag[column]; b_imag[column] = b_imag[pivot]; b_imag[pivot] = swap;
            end
            denominator = best;
            for (int row = column + 1; row < STATES; row++) begin
                if (a_real[row][column] == 0.0 && a_imag[row][column] == 0.0)
                    continue;
                factor_real = (a_real[row][column] * a_real[column][column] + a_imag[row][column] * a_imag[column][column]) / denominator;
                factor_imag = (a_imag[row][column] * a_real[column][column] - a_real[row][column] * a_imag[column][column]) / denominator;
                for (int k = column; k < STATES; k++) begin
                    a_real[row][k] -= factor_real * a_real[column][k] - factor_imag * a_imag[column][k];
                    a_imag[row][k] -= factor_real * a_imag[column][k] + factor_imag * a_real[column][k];
                end
                b_real[row] -= factor_real * b_real[column] - factor_imag * b_imag[column];
                b_imag[row] -= factor_real * b_imag[column] + factor_imag * b_real[column];
            end
        end
        for (int row = STATES - 1; row >= 0; row--) begin
            sum_real = b_real[row];
            sum_imag = b_imag[row];
            for (int k = row + 1; k < STATES; k++) begin
                sum_real -= a_real[row][k] * x_real[k] - a_imag[row][k] * x_imag[k];
                sum_imag -= a_real[row][k] * x_imag[k] + a_imag[row][k] * x_real[k];
            end
            denominator = a_real[row][row] * a_real[row][row] + a_imag[row][row] * a_imag[row][row];
            x_real[row] = (sum_real * a_real[row][row] + sum_imag * a_imag[row][row]) / denominator;
            x_imag[row] = (sum_imag * a_real[row][row] - sum_real * a_imag[row][row]) / denominator;
        end
    endtask

    // ------------------------------------------------------------------------
    // Follower loop gain
    // ------------------------------------------------------------------------

    // Return ratio with the loop broken at the pair gate: a unit signal
    // there drives the pair, and the loop gain is minus the voltage that
    // returns to inn.
    task automatic loop_gain(input real frequency, output real gain_real, output real gain_imag);
        real omega;

        omega = 2.0 * PI * frequency;
        for (int row = 0; row < STATES; row++) begin
            for (int column = 0; column < STATES; column++) begin
                a_real[row][column] = g_matrix[row][column];
                a_imag[row][column] = omega * c_matrix[row][column];
            end
            b_real[row] = 0.0;
            b_imag[row] = 0.0;
        end
        a_real[FOLD][INN]        = 0.0;
        a_real[MIRROR_RATE][INN] = 0.0;
        b_real[FOLD]             = gm1 / 2.0;
        b_real[MIRROR_RATE]      = gm1 / 2.0;
        solve_network();
        gain_real = -x_real[INN];
        gain_imag = -x_imag[INN];
    endtask

    // ------------------------------------------------------------------------
    // Normal mode: follower transient
    // ------------------------------------------------------------------------

    // Backward Euler. The step is STEP_MIN times a power of two, doubled
    // while the bus moves little and halved while it moves much, and each
    // step size keeps its LU factors until the working point moves. The
    // pair saturates at its tail current and the drivers at their limits,
    // both applied from the last step. Stepping stops once the bus has
    // settled, so an idle model costs nothing.
    localparam real STEP_MIN    = 0.1e-9;
    localparam int  STEP_LEVELS = 14;
    localparam real STEP_TARGET = 0.5e-3;
    localparam real SETTLED     = 0.1e-6;

    real state [0:STATES-1];
    real target;
    real held_bus;
    int  level   = 0;
    bit  settled = 1'b1;
    bit  ready   = 1'b0;
    bit  awake   = 1'b1;
    bit  kicked  = 1'b0;
    real tail_scale = 1.0;
    realtime kick_end;

    real lu       [0:STEP_LEVELS-1][0:STATES-1][0:STATES-1];
    int  order    [0:STEP_LEVELS-1][0:STATES-1];
    bit  factored [0:STEP_LEVELS-1];

    function automatic real step_of(input int value);
        return STEP_MIN * real'(1 << value);
    endfunction

    function automatic real limit(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real tanh_of(input real value);
        real e;

        if (value > 20.0) return 1.0;
        if (value < -20.0) return -1.0;
        e = $exp(2.0 * value);
        return (e - 1.0) / (e + 1.0);
    endfunction

    task automatic clear_states;
        for (int index = 0; index < STATES; index++)
            state[index] = 0.0;
    endtask

    task automatic forget_factors;
        for (int value = 0; value < STEP_LEVELS; value++)
            factored[value] = 1'b0;
    endtask

    // LU factors of G + C / step, rows in pivot order
    task automatic factor(input int value);
        int  pivot, swap;
        real best, weight, factor_value, copy;

        for (int row = 0; row < STATES; row++) begin
            order[value][row] = row;
            for (int column = 0; column < STATES; column++)
                lu[value][row][column] = g_matrix[row][column] + c_matrix[row][column] / step_of(value);
        end
        for (int column = 0; column < STATES; column++) begin
            pivot = column;
            best  = 0.0;
            for (int row = column; row < STATES; row++) begin
                weight = lu[value][row][column] < 0.0 ? -lu[value][row][column] : lu[value][row][column];
                if (weight > best) begin
                    best  = weight;
                    pivot = row;
                end
            end
            if (best == 0.0)
                $fatal(1, "arbquad_model: singular network at column %0d", column);
            if (pivot != column) begin
                for (int k = 0; k < STATES; k++) begin
                    copy = lu[value][column][k]; lu[value][column][k] = lu[value][pivot][k]; lu[value][pivot][k] = copy;
                end
                swap = order[value][column]; order[value][column] = order[value][pivot]; order[value][pivot] = swap;
            end
            for (int row = column + 1; row < STATES; row++) begin
                factor_value = lu[value][row][column] / lu[value][column][column];
                lu[value][row][column] = factor_value;
                if (factor_value != 0.0)
                    for (int k = column + 1; k < STATES; k++)
                        lu[value][row][k] -= factor_value * lu[value][column][k];
            end
        end
        factored[value] = 1'b1;
    endtask

    task automatic integrate;
        real pair_linear, pair_current, drive_linear, drive_current, moved, sum;
        real right [0:STATES-1];
        real next  [0:STATES-1];

        if (!factored[level])
            factor(level);

        // large-signal corrections from the last step
        pair_linear   = gm1 * state[INN];
        pair_current  = tail_scale * i_tail * tanh_of(pair_linear / (tail_scale * i_tail));
        drive_linear  = -gm_f1 * state[N1] + gm_n2h * state[N3];
        drive_current = limit(drive_linear, -i_sink_max, i_source_max);

        for (int row = 0; row < STATES; row++) begin
            right[row] = 0.0;
            for (int column = 0; column < STATES; column++)
                if (c_matrix[row][column] != 0.0)
                    right[row] += c_matrix[row][column] / step_of(level) * state[column];
        end
        right[FOLD]        += (pair_current - pair_linear) / 2.0;
        right[MIRROR_RATE] += (pair_current - pair_linear) / 2.0;
        right[BUS]         += drive_current - drive_linear;

        for (int row = 0; row < STATES; row++) begin
            sum = right[order[level][row]];
            for (int k = 0; k < row; k++)
                sum -= lu[level][row][k] * next[k];
            next[row] = sum;
        end
        for (int row = STATES - 1; row >= 0; row--) begin
            sum = next[row];
            for (int k = row + 1; k < STATES; k++)
                sum -= lu[level][row][k] * next[k];
            next[row] = sum / lu[level][row][row];
        end

        moved = next[BUS] - state[BUS];
        for (int index = 0; index < STATES; index++)
            state[index] = next[index];

        // the bus, n1 and n2 stay between the rails
        state[BUS] = limit(state[BUS], -target, vdd - target);
        state[N1]  = limit(state[N1], -v_n1, vdd - v_n1);
        if (kicked)
            end_kick();
        state[N2]  = limit(state[N2], -v_n2, vdd - v_n2);
        state[N2H] = limit(state[N2H], -v_n2, vdd - v_n2);
        state[N3]  = limit(state[N3], -v_n2, vdd - v_n2);

        if (moved < 0.0)
            moved = -moved;
        if (moved < STEP_TARGET / 4.0 && level < STEP_LEVELS - 1)
            level++;
        else if (moved > STEP_TARGET && level > 0)
            level--;

        if (level == STEP_LEVELS - 1 && moved < SETTLED / 10.0 && state[BUS] < SETTLED && state[BUS] > -SETTLED) begin
            clear_states();
            settled    = 1'b1;
            tail_scale = 1.0;
        end
    endtask

    // Puts the bus at its settled level at once, for studies of the trim
    // alone that need no bus transient.
    task automatic settle;
        clear_states();
        vout    = target;
        settled = 1'b1;
    endtask

    // The network is rebuilt at the bus level whenever the bus has moved
    // by LEVEL_STEP in a transient, and at vin once the bus has settled.
    localparam real LEVEL_STEP = 5.0e-3;

    always begin
        wait (ready && awake && !settled && !trim_en);
        #(step_of(level) * 1.0e9);
        if (awake && !trim_en && !settled) begin
            integrate();
            vout = target + state[BUS];
            if (settled || vout - network_level > LEVEL_STEP || network_level - vout > LEVEL_STEP) begin
                network_level = settled ? vin : vout;
                update_network();
            end
        end
    end

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------

    // A new target keeps the bus where it is and moves its deviation, and
    // the lagged bus voltages of the Miller path and of inn with it.
    task automatic retarget;
        real moved;

        moved  = vin + bus_offset(code) - target;
        target = target + moved;
        if (!trim_en && awake) begin
            state[BUS]    -= moved;
            state[MILLER] -= moved;
            state[INN]    -= moved;
            level      = 0;
            settled    = 1'b0;
        end
    endtask

    task automatic update_comparator;
        logic decision;

        // In normal mode and in power-down the sense chain holds cmp high.
        // Parked, n2 sits at the inverter threshold and cmp has no meaning.
        if (!trim_en || !awake)
            decision = 1'b1;
        else if (park)
            decision = 1'bx;
        else
            decision = trial_offset(code) > comparator_error(code);
        cmp <= #(cmp_delay * 1.0e9) decision;
    endtask

    // Testbenches call this after writing input_offset or unit_error.
    task automatic update_trim;
        if (ready) begin
            retarget();
            update_comparator();
        end
    endtask

    initial begin
        read_parameters();
        #0;
        update_working_point();
        clear_states();
        target = vin + bus_offset(code);
        vout   = target;
        cmp    = 1'b1;
        awake  = ena !== 1'b0;
        idd    = awake ? i_run : i_sleep;
        ready  = 1'b1;
    end

    always @(vin) begin
        if (ready) begin
            update_working_point();
            retarget();
            update_comparator();
        end
    end

    always @(code or park or chop) begin
        if (ready) begin
            retarget();
            update_comparator();
        end
    end

    // chop_clk moves the offset only in chop mode. In the plain mode it must
    // not restart a comparator decision that is under way.
    always @(chop_clk) begin
        if (ready && chop === 1'b1) begin
            retarget();
            update_comparator();
        end
    end

    // Entering trim mode frees the bus, which holds its charge. On the exit
    // the drivers return on parked and held gates, at their working levels.
    always @(trim_en) begin
        if (ready && awake) begin
            retarget();
            if (trim_en) begin
                held_bus = vout;
            end else begin
                clear_states();
                state[BUS]    = held_bus - target;
                state[MILLER] = state[BUS];
                state[INN]    = state[BUS];
                level         = 0;
                settled       = 1'b0;
            end
            update_comparator();
        end
    end

    // ------------------------------------------------------------------------
    // Power-down
    // ------------------------------------------------------------------------

    // With ena low the drivers are off and the bus holds its charge, as in
    // trim mode. After ena rises the drivers stay off for t_wake, until
    // bias_wait falls, and return with n1 at its working level as at a trim
    // exit. A kick (n1 held at v_n1_wake for t_kick) and a slew on a share
    // of the tail current are kept for the case that the return finds the
    // bias unsettled, and are off when t_kick is 0 and tail_wake_share 1.
    // The trim logic keeps trim_en low in power-down.
    int wake_count = 0;

    task automatic end_kick;
        if ($realtime < kick_end) begin
            state[N1] = limit(v_n1_wake - v_n1, -v_n1, vdd - v_n1);
        end else begin
            kicked = 1'b0;
            for (int index = 0; index < STATES; index++)
                if (index != BUS && index != MILLER && index != INN)
                    state[index] = 0.0;
            level = 0;
        end
    endtask

    // Another driver on the bus during power-down, set by a testbench
    task automatic hold_bus(input real bus_level);
        if (!awake) begin
            held_bus = bus_level;
            vout     = bus_level;
        end
    endtask

    always @(ena) begin
        if (ready) begin
            wake_count++;
            if (ena !== 1'b1) begin
                if (awake)
                    held_bus = vout;
                awake   = 1'b0;
                settled = 1'b1;
                clear_states();
                idd     = i_sleep;
                update_comparator();
            end else begin
                fork
                    wake_up(wake_count);
                join_none
            end
        end
    end

    task automatic wake_up(input int count);
        #(t_wake * 1.0e9);
        if (count == wake_count && ena === 1'b1 && !awake) begin
            awake = 1'b1;
            idd   = i_run;
            retarget();
            clear_states();
            state[BUS]    = held_bus - target;
            state[MILLER] = state[BUS];
            state[INN]    = state[BUS];
            kicked        = t_kick > 0.0;
            state[N1]     = kicked ? limit(v_n1_wake - v_n1, -v_n1, vdd - v_n1) : 0.0;
            tail_scale    = tail_wake_share > 0.0 && tail_wake_share < 1.0 ? tail_wake_share : 1.0;
            kick_end      = $realtime + t_kick * 1.0e9;
            level         = 0;
            settled       = 1'b0;
            update_comparator();
        end
    endtask

endmodule
