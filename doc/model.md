# Arbquad real-number model

## 1. Design

The real-number model rtl/model/arbquad_model.sv stands in for the analog top cells/arbquad.spice in logic simulation. It is a nodal small-signal network of the follower around its working point, with the large-signal limits of the input pair and the bus drivers, the offset and five-bit trim DAC, and the comparator of trim mode. Its parameters come from block benches at one corner and are read from a parameter file at time zero, so the same model serves every corner. It runs in Icarus Verilog (`iverilog -g2012`); Verilator lints it (`verilator --lint-only --timing -Wall`) with eleven warnings and no errors, and it has not been run there. It covers the plain mode, the power-down mode and the chop mode.

The pins follow the analog top, as listed below.

| Pin | Direction | Type | Function |
|---|---|---|---|
| vin | input | real | reference input (V) |
| vout | output | real | reference bus (V) |
| code[4:0] | input | logic | trim DAC code |
| trim_en | input | logic | trim mode: bus drivers off, amplifier as comparator |
| park | input | logic | parks n1 in the last cycle of a trim |
| cmp | output | logic | comparator, high when the trial code is too high |
| ena | input | logic | high to run, low for power-down; 1 when left open |
| chop | input | logic | chop mode; 0 when left open |
| chop_clk | input | logic | chopper clock, the trim clock divided by two; 0 when left open |
| idd | output | real | supply current (A) |

The parameter file is given by the module parameter PARAMETERS or by `+arbquad_params=FILE`. Each line holds a name and its values at inputs of 1.0 V and 1.2 V, and the model interpolates linearly in vin between them and holds the end values outside. A missing or unreadable entry stops the simulation.

## 2. Equations

### 2.1 Network

The network is written as C dx/dt + G x = u on the 13 states listed below. Every state is a deviation from the working point, and the bus, its lag on the Miller path and inn are counted from the target vin + offset(code).

| State | Quantity |
|---|---|
| N1 | n1 |
| BUS | vout |
| INN | inn, the bus through the loop gate |
| FOLD | direct half of the pair current, into n1 |
| MIRROR, MIRROR_RATE | mirrored half of the pair current and its rate |
| X1 | mirrored half through the x1 pole, into n1 |
| MILLER | bus voltage behind the x1 pole |
| N1_S2, N1_CASCODE | n1 behind the n2 pole and behind the cascode-bias pole |
| N2, N2H, N3 | n2, n2h and the n3 lag |

In the Laplace domain the network reads as below, with vd = vin + offset - v_inn.

    v_inn = v_bus / (1 + s tau_loop)

    i_pair = -gm1 vd [ 1/2 / (1 + s / w_fold)
                     + 1/2 / ((1 + s / (w_mirror q_mirror) + s^2 / w_mirror^2) (1 + s tau_x1)) ]

    (g_n1 + s c_n1 + s c_n1_s2 / (1 + s tau_n1_s2) + s c_n1_cascode / (1 + s tau_n1_cascode)) v_n1
        = i_pair + s c_miller v_bus / (1 + s tau_x1) + s c_n1_bus (v_bus - v_n1)

    (g_n2 + s c_n2) v_n2 + (v_n2 - v_n2h) (1 / r_hold + s c_hold) = -gm_s2 v_n1
    s c_n2h v_n2h = (v_n2 - v_n2h) (1 / r_hold + s c_hold)
    v_n3 = v_n2h / (1 + s tau_n3)

    (g_bus + s c_bus) v_bus + s c_n1_bus (v_bus - v_n1) = -gm_f1 v_n1 + gm_n2h v_n3

The first line of i_pair is the side of the pair that folds straight into n1 through XMpc1, the second the side that passes the NMOS mirror and enters x1, where the current buffer XMcb1 carries it into n1 with the x1 pole. The MOSCAP current reaches n1 through the same buffer, so it carries the same pole. c_n1_s2 is the Miller capacitance of S2, which falls away above the n2 pole, and c_n1_cascode is the coupling of n1 through the cascode bias vcb, whose gate capacitance follows x1 and x2 above its own pole. The four-stage path runs from n1 through S2 into n2, through the hold gate into n2h, and through S3, S4 and the n2 branch of the DCB onto the bus, so at low frequency the bus current per volt on n1 is gm_f1 + gm_s2 gm_n2h / g_n2, and above the n2 and n2h poles it falls towards gm_f1 alone, which gives the doublet of doc/architecture.md. c_bus holds the 100 pF load, the bus side of the MOSCAP and the wiring.

### 2.2 Loop figures

The follower loop is broken at the pair gate: a unit signal there drives i_pair, the network is solved at s = j 2 pi f in complex arithmetic, and the loop gain is minus the voltage that returns to inn. At DC it is gm1 (gm_f1 + gm_s2 gm_n2h / g_n2) / (g_n1 g_bus). The testbench benches/model_figures.sv writes the loop gain at each input on a sweep of 40 points a decade from 10 mHz to 1 GHz, in the column order of ngspice's wrdata, and the model bench takes the gain, unity-gain frequency and phase margin from it with loop_margins of benches/measure.py, the function that the loop bench applies to the transistors. That function refuses a loop whose phase at the lowest frequency lies more than 30 degrees from zero, so a model with positive feedback at DC stops the bench instead of printing a margin. Near the crossing the loop is the Miller integrator gm1 / (s c_miller), shaped by the bus pole near gm_f1 / c_bus, the x1 pole 1 / tau_x1 and the doublet.

### 2.3 Normal mode

In normal mode the network is integrated by backward Euler. The step is 0.1 ns times a power of two up to 0.82 us, doubled while the bus moves by less than 0.125 mV a step and halved above 0.5 mV, and the LU factors of G + C / step are kept for each step size until the working point moves. The pair current saturates as i_tail tanh(gm1 vd / i_tail), the bus drive -gm_f1 v_n1 + gm_n2h v_n3 is held between -i_sink_max and i_source_max, and n1, n2, n2h and n3 are held between the rails; these corrections are taken from the last step. Once the step has reached its largest size, the bus moves by less than 10 nV a step and lies within 0.1 uV of its target, the states are cleared and stepping stops until vin, the code, trim_en or the mismatch changes. The slew rates of section 4 therefore follow from the tail current into the MOSCAP against the drive limits.

During a transient the network entries are interpolated at the bus level rather than at vin, because the MOSCAP gate sits on the bus. The network is rebuilt whenever the bus has moved by 5 mV and returns to vin once the bus has settled. The offset and trim entries always follow vin (doc/notes/model-slew-asymmetry.md).

### 2.4 Offset and trim

The offset (vout - vin) at a code is

    offset(code) = offset_reset + input_offset + sum over k of (b_k - r_k) bit_weight_k (1 + e_k)

where b_k are the code bits, r_k those of the reset code 10000, and e_k the mean relative error of the 2^k units of bit k. input_offset and the 32 unit errors (31 steered units and the extra unit) are zero unless a testbench sets them and calls update_trim(). The settled bus is vin + offset(code).

### 2.5 Trim mode

When trim_en rises the bus drivers are off and the bus holds its charge. The comparator decides on

    trial_offset(code) = offset(code) + offset_extra (1 + e_extra)

and cmp follows (trial_offset > c) after cmp_delay, with every change of code, vin or mismatch scheduled as a transport delay. The threshold c is comparator_offset plus decision_noise[k], where k is the lowest set bit of the code, which during the search is the bit under trial. Both are zero unless a testbench sets them; the trim-yield sweep draws them from the comparator bench of section 3.1. The extra unit's offset_extra is negative, about half a step, so each trial compares half a step below its code and the search rounds. While park is high in trim mode n1 sits at its working level, the sense chain is at its threshold and cmp is unknown. In normal mode cmp is high, as the sense chain holds it. When trim_en falls the drivers return on parked and held gates, so every internal state starts at its working level and the bus settles from its held charge to the new target. The trim mode costs one event per code change, and settle() puts the bus at its target at once for studies of the trimmed offset alone.

### 2.6 Power-down

When ena falls the drivers are off and the bus holds its charge, as in trim mode, and idd drops from i_run to i_sleep. Another driver of the chip may set the bus meanwhile, which a testbench stands for with hold_bus(level). The trim logic keeps trim_en low in power-down, and cmp is high as in normal mode.

After ena rises the drivers stay off for t_wake, until bias_wait falls, and S2 stays parked, so n1 sits at its working level meanwhile. The model then puts every internal state at its working level, as at the end of a trim, and lets the bus settle from its held level with the full tail current. A second fall of ena before t_wake has passed cancels the wake-up.

Two further entries remain for a return that finds the bias unsettled: n1 held at v_n1_wake for t_kick after the return, and a slew on the share tail_wake_share of the tail current until the bus has settled. The wake-up runs of section 5.1 give t_kick = 0 and a tail current at or above its final value when the drivers return, so neither acts in their figures.

### 2.7 Chop mode

In chop mode the offset on the bus becomes

    bus_offset(code) = (1 - chop_share) offset(code) + chop_residual +/- chop_ripple_share chop_share offset(code)

with the sign changing at every edge of chop_clk (minus while chop_clk is high). chop_share is the share of the offset that the chopper modulates, signed so that the phase with chop_clk low carries +chop_share offset(code), chop_residual the offset that the chopper leaves, and chop_ripple_share the share of the chopped offset that the ripple reduction leaves on the bus. The bus follows each step of the target through the network of section 2.3, so the ripple keeps the edges of the follower's settling. Without ripple reduction and with the whole offset inside the chopper, the ripple is twice the trimmed offset peak to peak and the mean offset is zero. The comparator of trim mode still decides on offset(code).

The model carries no noise. An estimate of the chop-mode noise, from the plain-mode .noise with the flicker noise of the chopped devices held below the chopper frequency at its level there, is printed by the noise bench and described in doc/notes/noise.md.

## 3. Parameters

### 3.1 Block benches

The model bench (`signoff sim signoff/arbquad.toml model --corner X`, benches/model.py with benches/model_blocks.py) runs the block benches below at the corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the amplifier core as its extraction. Every probe is on a labelled net or a replica device. A node is held at AC ground by 1 F to a 0 V sense source, which leaves its level alone.

| Bench | Circuit | Reading | Parameters |
|---|---|---|---|
| core, port n1 | follower at 1.0 V and 1.2 V, code 10000; n1 driven, bus held | n1 admittance; bus current | g_n1, c_n1, c_n1_s2, tau_n1_s2, c_n1_cascode, tau_n1_cascode; four-stage DC transconductance |
| core, port bus | bus driven, n1 held, inn following through the loop gate | current into n1 less the pair's share; bus admittance; inn over vout | c_miller, tau_x1, c_n1_bus; g_bus, c_bus; tau_loop |
| core, port inn | series source between loop and inn, n1 and bus held | current into n1 per volt on inn | gm1, f_fold, f_mirror, q_mirror |
| core, XMf1 | n1 driven, n2 and bus held | bus current | gm_f1 |
| core, n2 | current into n2, n1 and bus held | n2 and n2h voltages, bus current | g_n2, c_n2, c_n2h, r_hold, c_hold, gm_n2h, tau_n3; gm_s2 with the four-stage transconductance |
| core, operating point | follower, codes 10000, 00000, 11111 | offsets, n1 and n2 levels, tail replica | offset_reset, v_n1, v_n2, i_tail |
| core, follower loop | Tian probe at inn, as the loop bench | return ratio | transistor unity-gain frequency, margin and gain |
| drive | bus held at its level, n1g swept from 0 V to vdd | bus current against its value at the n1 level | i_source_max, i_sink_max |
| trim DAC | bias and DAC alone, trima and trimb held at their follower levels | sink currents at codes 0, 1, 2, 4, 8, 16 and 31 and with trim_en | bit_weight_0 to bit_weight_4, offset_extra, each over gm1 |
| comparator | whole buffer at 1.1 V in trim mode, code 14, then 18 at 4 us, 14 at 9 us | delay of cmp after each code step | cmp_delay, the longer of the two |
| unit matching | 200 unit cells at the DAC's unit_gate and trim levels, kit mismatch on | spread of the unit currents | unit_sigma |
| step | follower at code 10000, input 1.0 V to 1.2 V at 5 us and back at 15 us through 1 kohm, 10 ns edges | bus slope from 20 % to 80 % of each step | transistor slew rates |
| offset samples | 48 runs of the follower at 1.1 V, code 10000, kit mismatch on, seeds 1 to 48 | vout - vin of each | offset_sigma |
| comparator threshold | 4 runs in trim mode at 1.1 V, code 10000, seeds 1 to 4, a probe current out of trimb swept by 40 nA and then by 2 nA across the fall of cmp; the same probe in normal mode at 0, 100 nA and 200 nA | follower offset at the probe current where cmp falls, plus offset_extra | cmp_offset, cmp_offset_sigma |
| noise | follower at 1.1 V, code 10000, source resistor noiseless, .noise from 100 Hz to 100 MHz | input-referred density, weighted by sinc^2(pi f cmp_delay) above 1 / 110 us | cmp_noise |
| wake-up | the deck of the wakeup bench (benches/wakeup.sp): supply and 1.2 V input ramp up, ena falls at 30 us and rises at 90 us, a keeper holds the bus at 1.0 V through 20 kohm; a tail replica, n1 and bias_wait are written too | supply current before ena falls and in power-down; fall of bias_wait, n1 and tail current after ena rises; the wakeup bench's own figures | i_run, i_sleep, t_wake, v_n1_wake, t_kick, tail_wake_share; transistor wake-up time and bus levels |
| chop | the deck of the chop bench (benches/chop.sp) at the corner's temperature, input 1.1 V, code 10000, chop from 2 us, chop_clk at 100 kHz, six periods to settle and two to read, 82 us | bus offset before chop rises, in each phase of the first period and over the last two periods | chop_share, chop_residual, chop_ripple_share; transistor chop-mode ripple and offset |

Each port is driven with the other two held, so the three port runs together describe the linear core exactly; rebuilt from the raw port data, the follower loop lies within 0.1 % of the Tian probe at every corner (1.0 V input). The fits use a least-squares solve for the coefficients that enter linearly and a simplex search for the time constants, and a fit that leaves more than 15 % rms relative error stops the bench. A unit moved onto trima acts as the inp device carrying more current, so each bit weight is its change of differential sink current over gm1; the sum of the weights agrees with the transistor follower's offsets at codes 00000 and 11111 within 0.26 % at every corner. offset_sigma is the spread of the untrimmed offset at the reset code over the 48 offset samples of the same run. Each sample's header is the corner's header with the kit's mismatch switched on and the sample's seed in place, as signoff writes it for a mismatch sample (doc/notes/model-offset-samples.md). The sigma of 48 samples has a relative standard error of about 10 %.

The comparator threshold is referred to the follower input. In trim mode the probe current out of trimb moves the trial offset as a DAC unit does, and cmp falls where the trial offset meets the comparator's threshold; the follower offset at that current, measured with the same probe in normal mode, plus the extra unit's half step gives the threshold that the search actually applies, zero for an ideal comparator. The held nodes of trim mode float at DC, so that deck gives every node a 1 Tohm shunt. The noise of a decision is an estimate from .noise, since ngspice's devices are silent in transient: the comparator settles for cmp_delay after each code step, which weights the input noise by sinc^2(pi f cmp_delay), and noise slower than one trim (110 us with trim_en high) acts on every decision and on the trimmed follower alike and is left out.

The wake-up entries are read from the wake-up run as follows. i_run is the mean supply current over the 5 us before ena falls, and i_sleep the wakeup bench's sleep_idd_na. t_wake runs from the rise of ena to the last fall of bias_wait through half its high level, where the drivers return. v_n1_wake is the highest n1 level within 0.3 us of that return and t_kick the time from the return until n1 first falls back below its final level, both taken only where n1 rises more than 50 mV above its final level (otherwise v_n1_wake is that level and t_kick is 0). tail_wake_share is the tail current at the end of the kick over its final value, and a share above one is taken as one. The deck is the wakeup bench's own, with lines added, so its transistor figures are those of that bench; a change to the bench that removes a line the model bench edits stops the model bench.

The chop entries are read from the chop run as follows, with O the bus offset before chop rises (mean of vout - vin from 1.0 us to 1.9 us) and the first period taken from the first rise of chop_clk. The chopper modulates m, half of the mean offset over the last 2.5 us of the phase with chop_clk low less that over the last 2.5 us of the following phase, and chop_share is m / O. chop_residual is the mean offset over the last two whole periods less (1 - chop_share) O, so the model's mean offset in chop mode is that of the transistors. chop_ripple_share is the peak-to-peak bus over the same two periods, spikes at the edges included, over 2 |m|. The last two periods are read by the functions of the chop bench (benches/chop.py). The correction already acts during the first period, so m is a lower bound of the modulated offset and the ripple share is counted against it. The deck is the chop bench's own with its control section replaced by one transient at the corner's temperature; a change to the lines that the model bench edits stops the model bench. The entries are written at both inputs.

The logic bench takes its parameters from the same block benches without the step, the mismatch samples and the noise run, which its testbench does not use, and writes offset_sigma, cmp_offset, cmp_offset_sigma and cmp_noise as zero with a note in the file.

The bench writes arbquad_params.txt in its run folder and never reads one back. Parameter files are not committed.

### 3.2 Values per corner

The values below are from the five model runs of section 5. For each corner the first column is the 1.0 V input and the second the 1.2 V input.

| Parameter | Unit | tt 1.0 V | tt 1.2 V | slow_cold 1.0 V | slow_cold 1.2 V | slow_hot 1.0 V | slow_hot 1.2 V | fast_hot 1.0 V | fast_hot 1.2 V | fast_hot_low 1.0 V | fast_hot_low 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1 | uS | 98.87 | 101.2 | 83.46 | 85.62 | 82.71 | 84.65 | 115 | 117.5 | 111.2 | 113.6 |
| i_tail | uA | 10.65 | 10.83 | 7.514 | 7.671 | 11.16 | 11.33 | 15.81 | 16.07 | 15.27 | 15.51 |
| f_fold | MHz | 50.48 | 51.11 | 36.61 | 37.09 | 40.75 | 41.54 | 57.47 | 58.73 | 47.44 | 48.38 |
| f_mirror | MHz | 15.21 | 14.85 | 12.39 | 12.19 | 13.37 | 13.04 | 18.18 | 17.71 | 16.96 | 16.53 |
| q_mirror |  | 0.599 | 0.6095 | 0.6271 | 0.6346 | 0.5962 | 0.6093 | 0.5521 | 0.5644 | 0.564 | 0.5759 |
| g_n1 | nS | 78.82 | 78.9 | 75.44 | 75.4 | 110.6 | 110.8 | 204.3 | 205.2 | 215.9 | 217 |
| c_n1 | pF | 1.989 | 2.03 | 0.7764 | 0.7818 | 2.056 | 2.098 | 2.529 | 2.645 | 2.416 | 2.508 |
| c_n1_s2 | pF | 1.068 | 1.072 | 0.3082 | 0.4252 | 1.013 | 0.999 | 1.015 | 1.03 | 0.7933 | 0.7375 |
| tau_n1_s2 | us | 2.071 | 2.068 | 0.6665 | 7.076 | 2.307 | 2.249 | 1.494 | 1.456 | 1.279 | 1.053 |
| c_n1_cascode | pF | -0.4924 | -0.5262 | 1.461 | 1.49 | -0.5554 | -0.6069 | -0.8968 | -1.015 | -0.832 | -0.9565 |
| tau_n1_cascode | ns | 154.3 | 157.3 | 6.333 | 6.484 | 187.1 | 192.6 | 134.8 | 138.5 | 140.1 | 147 |
| c_miller | pF | 5.066 | 5.58 | 5.407 | 5.759 | 4.737 | 5.368 | 4.516 | 5.255 | 4.628 | 5.314 |
| tau_x1 | ns | 6.484 | 6.947 | 8.257 | 8.646 | 7.028 | 7.795 | 4.59 | 5.21 | 4.862 | 5.455 |
| c_n1_bus | fF | 15.86 | 6.869 | -53 | -56.3 | -8.703 | -5.545 | 45.27 | 47.83 | 14.85 | 19.18 |
| gm_f1 | mS | 4.347 | 4.429 | 3.765 | 3.848 | 3.461 | 3.504 | 4.846 | 4.919 | 4.583 | 4.633 |
| gm_s2 | uS | 54.36 | 54.33 | 46.57 | 46.67 | 43.29 | 43.23 | 61.07 | 61.02 | 57.98 | 57.78 |
| g_n2 | nS | 452.5 | 452 | 371.2 | 371.2 | 399.4 | 409.9 | 576 | 576.4 | 727.6 | 840 |
| c_n2 | fF | 61.62 | 61.84 | 60.63 | 60.48 | 60.87 | 58.01 | 63.48 | 63.33 | 46.02 | 37.11 |
| c_n2h | pF | 0.9074 | 0.9152 | 1.025 | 1.055 | 0.9478 | 0.9737 | 0.8948 | 0.8989 | 1.032 | 1.074 |
| r_hold | kohm | 134.1 | 135.9 | 8958 | 5322 | 30.62 | 24.67 | 15.24 | 15.33 | 14.65 | 12.13 |
| c_hold | fF | 4.283 | 4.225 | 4.52 | 4.672 | 6.332 | 8.296 | 3.616 | 3.743 | 15.43 | 21.29 |
| gm_n2h | uS | 237.9 | 243.9 | 239.4 | 233.6 | 158.3 | 151.6 | 211.2 | 216.6 | 150.6 | 138.6 |
| tau_n3 | ns | 4.416 | 4.266 | 7.328 | 6.839 | 6.166 | 6.31 | 4.786 | 4.624 | 6.31 | 6.607 |
| g_bus | uS | 36.22 | 37.22 | 29.92 | 32.17 | 30.25 | 35.82 | 45.77 | 46.1 | 47.3 | 57.71 |
| c_bus | pF | 105.8 | 106.2 | 106.9 | 107.3 | 105.7 | 106.3 | 105.2 | 105.9 | 105.6 | 106.2 |
| tau_loop | ns | 0.1365 | 0.05821 | 2.042 | 0.1072 | 0.1012 | 0.0507 | 0.02692 | 0.03311 | 0.05821 | 0.03631 |
| i_source_max | uA | 370.6 | 369.1 | 240.2 | 240.6 | 293.3 | 291.1 | 483.2 | 481 | 366.5 | 360.9 |
| i_sink_max | mA | 24.48 | 24.68 | 13.85 | 13.94 | 13.15 | 13.24 | 27.82 | 28.43 | 16.91 | 17.07 |
| offset_reset | mV | 0.394 | 0.3849 | 0.3339 | 0.3253 | 0.5534 | 0.5401 | 0.5264 | 0.5144 | 0.4793 | 0.4678 |
| bit_weight_0 | mV | 0.8962 | 0.8758 | 0.7337 | 0.7152 | 1.076 | 1.051 | 1.174 | 1.149 | 1.144 | 1.12 |
| bit_weight_4 | mV | 14.34 | 14.01 | 11.74 | 11.44 | 17.21 | 16.82 | 18.78 | 18.39 | 18.3 | 17.91 |
| offset_extra | mV | -0.4481 | -0.4379 | -0.3669 | -0.3576 | -0.5379 | -0.5255 | -0.5871 | -0.5748 | -0.5718 | -0.5598 |
| cmp_delay | us | 1.539 | 1.539 | 1.933 | 1.933 | 1.582 | 1.582 | 1.155 | 1.155 | 1.124 | 1.124 |
| unit_sigma | % | 2.187 | 2.187 | 2.757 | 2.757 | 1.672 | 1.672 | 1.656 | 1.656 | 1.657 | 1.657 |
| offset_sigma | mV | 2.208 | 2.208 | 2.394 | 2.394 | 2.269 | 2.269 | 2.066 | 2.066 | 2.078 | 2.078 |
| cmp_offset | uV | 11.79 | 11.79 | 13.75 | 13.75 | 9.005 | 9.005 | 6.759 | 6.759 | -0.2783 | -0.2783 |
| cmp_offset_sigma | uV | 21.87 | 21.87 | 27.03 | 27.03 | 26.6 | 26.6 | 22.61 | 22.61 | 18.62 | 18.62 |
| cmp_noise | uV | 66.7 | 66.7 | 58.45 | 58.45 | 82.78 | 82.78 | 80.05 | 80.05 | 81.96 | 81.96 |

At slow_cold the hold gate is about 9 Mohm, so the n2h pole falls to 17 kHz, and the n1 admittance fits there with its second lag near 25 MHz rather than 1 MHz. The model then reproduces the loop as well as at the other corners, but its n1 lags at 1.1 V are an interpolation between two different fits.

## 4. Figures

The model bench prints the figures below. The loop figures are the worst of the 1.0 V and 1.2 V inputs, taken from the model's loop sweep by the transistors' margin function. The slew rates are the 20 % to 80 % slopes of a step between 1.0 V and 1.2 V at code 10000, counted from the bus level at the edge over the 0.2 V input step, by the same rule in the model and on the transistor step of the same run. The trim figures are at 1.1 V without mismatch. model_residual_mv is the worst offset after a trim by rtl/arbquad_trim.sv around the model, from reset, over input offsets from -8 mV to 8 mV in steps of 0.5 mV and 5 uV either side of every decision level in that span. Each row of signoff/arbquad.toml holds its figure at every corner; model_ugf is a locked row, and the other rows named in the table are the project's own.

| Figure | Row | Limit | tt | slow_cold | slow_hot | fast_hot | fast_hot_low |
|---|---|---|---|---|---|---|---|
| ugf_error_pct | model_ugf | at most 15 % | 0.74 | 1.47 | 1.12 | 0.54 | 0.74 |
| gain_error_db | model_gain_error | at most 1 dB | 0.011 | 0.057 | 0.009 | 0.003 | 0.026 |
| pm_error_deg | model_pm_error | at most 3 deg | 0.56 | 0.02 | 0.88 | 0.99 | 0.94 |
| slew_rise_error_pct | model_slew_rise_error | at most 15 % | 4.0 | 2.0 | 0.5 | 5.9 | 6.5 |
| slew_fall_error_pct | model_slew_fall_error | at most 15 % | 9.1 | 9.6 | 8.8 | 6.9 | 6.2 |
| model_gain_db | model_gain | at least 100 dB | 121.1 | 121.4 | 112.4 | 110.5 | 102.2 |
| model_ugf_mhz | model_ugf_min | at least 2 MHz | 2.934 | 2.339 | 2.548 | 3.589 | 3.404 |
| model_pm_deg | model_phase_margin | at least 55 deg | 71.0 | 70.9 | 68.1 | 62.1 | 63.3 |
| model_slew_rise_v_per_us |  |  | 1.587 | 1.127 | 1.616 | 2.412 | 2.268 |
| model_slew_fall_v_per_us |  |  | 1.581 | 1.127 | 1.599 | 2.352 | 2.221 |
| transistor_slew_rise_v_per_us |  |  | 1.654 | 1.151 | 1.624 | 2.276 | 2.129 |
| transistor_slew_fall_v_per_us |  |  | 1.449 | 1.028 | 1.470 | 2.201 | 2.092 |
| model_lsb_mv |  |  | 0.886 | 0.724 | 1.063 | 1.162 | 1.132 |
| model_range_low_mv | model_range_low | at most -8 mV | -13.79 | -11.26 | -16.47 | -18.07 | -17.63 |
| model_range_high_mv | model_range_high | at least 8 mV | 13.68 | 11.20 | 16.50 | 17.95 | 17.45 |
| model_residual_mv | model_residual | within 1.0 mV | 0.438 | 0.360 | 0.527 | 0.576 | 0.561 |
| transistor_ugf_mhz |  |  | 2.954 | 2.372 | 2.577 | 3.608 | 3.429 |
| dac_span_error_pct |  |  | 0.05 | 0.25 | 0.25 | 0.09 | 0.55 |
| cmp_delay_us |  |  | 1.54 | 1.93 | 1.58 | 1.15 | 1.12 |
| unit_sigma_pct |  |  | 2.19 | 2.76 | 1.67 | 1.66 | 1.66 |
| offset_sigma_mv |  |  | 2.21 | 2.39 | 2.27 | 2.07 | 2.08 |

## 5. Agreement with the transistors

The model's unity-gain frequency, DC gain and follower phase margin are compared with the transistor follower loop of the same run at each input, and its slew on each edge with the transistor step of the same run; each error is the worse of the two inputs. The runs were the model benches of `make trim-yield` on commit 1606618, on 2026-12-25 (doc/trim-yield.md), with the extracted core and the other blocks as schematics. The bench took 221 s at tt, 232 s at slow_cold, 254 s at slow_hot, 233 s at fast_hot and 248 s at fast_hot_low, counted from the run's header to the end of its log, of which the 48 offset samples take about 70 s and the four comparator samples about 75 s.

| Corner | Input | Model UGF (MHz) | Transistor UGF (MHz) | Error (%) | Model PM (deg) | Transistor PM (deg) | Model gain (dB) | Transistor gain (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 V | 3.146 | 3.170 | -0.74 | 71.0 | 70.4 | 121.1 | 121.2 |
| tt | 1.2 V | 2.934 | 2.954 | -0.69 | 73.6 | 73.1 | 121.3 | 121.3 |
| slow_cold | 1.0 V | 2.412 | 2.449 | -1.47 | 70.9 | 70.9 | 121.9 | 122.0 |
| slow_cold | 1.2 V | 2.339 | 2.372 | -1.41 | 73.8 | 73.8 | 121.4 | 121.4 |
| slow_hot | 1.0 V | 2.814 | 2.840 | -0.92 | 68.1 | 67.2 | 114.1 | 114.2 |
| slow_hot | 1.2 V | 2.548 | 2.577 | -1.12 | 71.9 | 71.1 | 112.4 | 112.4 |
| fast_hot | 1.0 V | 4.028 | 4.036 | -0.20 | 62.1 | 61.1 | 110.5 | 110.5 |
| fast_hot | 1.2 V | 3.589 | 3.608 | -0.54 | 67.4 | 66.4 | 110.8 | 110.8 |
| fast_hot_low | 1.0 V | 3.794 | 3.810 | -0.42 | 63.3 | 62.3 | 105.1 | 105.1 |
| fast_hot_low | 1.2 V | 3.404 | 3.429 | -0.74 | 68.0 | 67.0 | 102.2 | 102.2 |

The table below gives the slew on each edge.

| Corner | Model rise (V/us) | Transistor rise (V/us) | Error (%) | Model fall (V/us) | Transistor fall (V/us) | Error (%) |
|---|---|---|---|---|---|---|
| tt | 1.587 | 1.654 | 4.0 | 1.581 | 1.449 | 9.1 |
| slow_cold | 1.127 | 1.151 | 2.0 | 1.127 | 1.028 | 9.6 |
| slow_hot | 1.616 | 1.624 | 0.5 | 1.599 | 1.470 | 8.8 |
| fast_hot | 2.412 | 2.276 | 5.9 | 2.352 | 2.201 | 6.9 |
| fast_hot_low | 2.268 | 2.129 | 6.5 | 2.221 | 2.092 | 6.2 |

The transistors slew faster on the rising edge than on the falling one, by 10 % to 14 % at tt, slow_cold and slow_hot and by 2 % to 3 % at the fast corners, while the model is within 3 % of symmetric everywhere. The falling edge therefore carries the larger error at the slow corners and at tt. That lean of the transistors is not explained yet (doc/notes/model-slew-asymmetry.md).

The characteristic frequencies below follow from the parameters at the 1.0 V input. The crossing of the four-stage path is where its bus current per volt on n1 falls to gm_f1; the raw port data at tt put it between 0.45 MHz and 0.50 MHz as well. An earlier estimate placed that crossing near 1.5 MHz; these runs put it lower at every corner, and doc/architecture.md now gives their figures. The x1 pole lies below gm(XMcb1) / Cc because x1 carries capacitance of its own besides the MOSCAP, and the bus pole lies below gm(XMf1) / 100 pF because c_bus also holds the bus side of the MOSCAP and the wiring.

| Corner | gm1 / (2 pi c_miller) (MHz) | Bus pole gm_f1 / (2 pi c_bus) (MHz) | x1 pole (MHz) | Four-stage path below XMf1 (MHz) | n2h pole (MHz) | DC gain (dB) |
|---|---|---|---|---|---|---|
| tt | 3.11 | 6.54 | 24.5 | 0.46 | 1.3 | 121.1 |
| slow_cold | 2.46 | 5.60 | 19.3 | 0.10 | 0.017 | 121.9 |
| slow_hot | 2.78 | 5.21 | 22.6 | 0.30 | 5.45 | 114.1 |
| fast_hot | 4.05 | 7.33 | 34.7 | 0.43 | 11.6 | 110.5 |

These frequencies were taken from the parameters of the runs of commit 3a466f3, which the runs of this section reproduce at those four corners.

The statistical entries of the same runs are given below.

| Corner | Offset sigma, 48 samples (mV) | Comparator threshold mean (uV) | Comparator threshold sigma, 4 samples (uV) | Decision noise (uV rms) |
|---|---|---|---|---|
| tt | 2.21 | 11.8 | 21.9 | 66.7 |
| slow_cold | 2.39 | 13.8 | 27.0 | 58.5 |
| slow_hot | 2.27 | 9.0 | 26.6 | 82.8 |
| fast_hot | 2.07 | 6.8 | 22.6 | 80.0 |
| fast_hot_low | 2.08 | -0.3 | 18.6 | 82.0 |

The offset sigma of 48 samples is compared once with `make offset-mc`, which took 200 samples of the trim_range bench with the same extracted core (doc/offset-mc.md): 2.06 mV there against 2.21 mV here at tt, and 2.23 mV against 2.39 mV at slow_cold. The sigma of 48 samples has a relative standard error of about 10 % and that of 200 samples about 5 %, so the two agree within their spread; the samples of the two runs are different draws. The comparator threshold lies within 41 uV of the follower's trial offset on each of the 20 samples (4 at each corner), as the gain of the first stage and S2 (about 100 dB) leaves the sense-chain threshold at a few microvolts. What remains is of the size of the 2 nA step of the sweep (about 20 uV) and of the extra unit's own mismatch (about 10 uV), which each draw of the trim yield also takes from the unit sigma.

The logic bench (`signoff sim signoff/arbquad.toml logic --corner tt --out /tmp/wtm/logic-tt -j 1`, commit 1606618, on 2026-12-25 from 07:27:34 UTC for 68.5 s) simulated the blocks at tt and ran tests/logic/tb_arbquad_model.sv around the model: 237 trims from reset, from trim_start edges, restarted in the first wait, restarted and reset in the middle of a search, and 24 with a random cmp, 17967 checks, failures = 0, and reset_unknowns = 0 from the reset test. A reference of the sequence in the testbench predicts code, trim_en, park and trim_done at every clock edge from trim_start and cmp as sampled at each rising edge, and the outputs are compared with it a nanosecond after every clock edge. In the random-cmp trims the comparator input of the logic is forced to a new level at every falling edge, so that the code shows which edge each decision samples. Three sequence slips are kept as patches in tests/logic/slips/ and tests/test_logic_slips.py applies each to a copy and runs the testbench on tests/cases/model_params.txt, where each must fail it. The table gives the failed checks of each, against 0 of 17973 for the unpatched logic on that case.

| Patch | Slip | Failed checks |
|---|---|---|
| wait_code.patch | code 10000 during the wait instead of 00000 | 1824 |
| restart_keeps_code.patch | a restart keeps the old code during its wait | 492 |
| cmp_one_flop.patch | cmp through one flop instead of two | 943 |
| tests/faults/trim_decision_sense.patch | the decision of every bit inverted | 11296 |

### 5.1 Power-down and chop mode

The model bench compares the model's wake-up with the transistors' wake-up run of the same bench, both read by the same rule: the time from the rise of ena until the bus stays within 1 mV of its value at the end of the run, the rise above that value, and the lowest bus level after ena rises. The model wakes from the bus level that the transistors reach in power-down (1.0 V, set by the keeper), passed to its testbench. The chop-mode figures are at 1.1 V and code 10000 without mismatch, with chop_clk at 100 kHz, over six chopper periods after four periods of settling.

The runs below were made on 2026-12-25 at commit c385842 with the amplifier core as its schematic: `signoff sim signoff/arbquad.toml model --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_low --schematic -j 2 --out /tmp/m2/sch`, from 14:02 UTC. Under the load of the machine at the time, tt took 10 min 53 s and slow_cold 10 min 4 s of wall time, of which the chop deck took 33 s and 34 s, and the wake-up deck about as long. At slow_hot the model testbench stopped in the wake-up (the bus had not settled within 80 % of the run), after it had printed slews of 0.124 V/us rising and 1192 V/us falling, so that corner has no figures. Its parameter file holds ordinary values (t_wake = 2.984 us, chop_share = -1.18), and the cause was not found. fast_hot and fast_hot_low had not finished when these figures were written and are marked not run.

The table below gives the figures of that run.

| Figure | Row | Limit | tt | slow_cold | slow_hot | fast_hot | fast_hot_low |
|---|---|---|---|---|---|---|---|
| model_wake_us |  |  | 2.243 | 2.698 | not run | not run | not run |
| transistor_wake_us |  |  | 2.295 | 2.829 | not run | not run | not run |
| wake_error_pct | model_wake_error | at most 20 % | 2.2 | 4.6 | not run | not run | not run |
| model_wake_low_v |  |  | 1.0000 | 1.0000 | not run | not run | not run |
| transistor_wake_low_v |  |  | 0.9996 | 0.9997 | not run | not run | not run |
| model_wake_overshoot_mv |  |  | 0.000 | 0.000 | not run | not run | not run |
| transistor_wake_overshoot_mv |  |  | 0.816 | 0.000 | not run | not run | not run |
| model_run_idd_ua |  |  | 471.6 | 337.9 | not run | not run | not run |
| model_sleep_idd_na |  |  | 6.24 | 2.3 | not run | not run | not run |
| model_chop_ripple_mv |  |  | 0.269 | 0.341 | not run | not run | not run |
| transistor_chop_ripple_mv |  |  | 0.268 | 0.341 | not run | not run | not run |
| chop_ripple_error_pct | model_chop_ripple_error | at most 25 % | 0.09 | 0.09 | not run | not run | not run |
| model_chop_residual_mv |  |  | -0.058 | -0.031 | not run | not run | not run |
| transistor_chop_offset_mv |  |  | -0.059 | -0.032 | not run | not run | not run |
| ugf_error_pct |  |  | 0.36 | 0.53 | not run | not run | not run |
| gain_error_db |  |  | 0.012 | 0.008 | not run | not run | not run |
| pm_error_deg |  |  | 0.50 | 1.17 | not run | not run | not run |
| slew_rise_error_pct |  |  | 9.5 | 9.5 | not run | not run | not run |
| slew_fall_error_pct |  |  | 3.8 | 0.9 | not run | not run | not run |
| model_residual_mv |  |  | 0.449 | 0.454 | not run | not run | not run |

The wake-up and chop entries of the same runs are given below.

| Corner | t_wake (us) | t_kick (us) | tail_wake_share | chop_share | chop_residual (mV) | chop_ripple_share |
|---|---|---|---|---|---|---|
| tt | 1.900 | 0.000 | 1.032 | -0.916 | -0.807 | 0.375 |
| slow_cold | 2.344 | 0.000 | 1.149 | -0.949 | -0.842 | 0.432 |
| slow_hot | not run | | | | | |
| fast_hot | not run | | | | | |
| fast_hot_low | not run | | | | | |

The drivers return on the fall of bias_wait, and the wait is most of the wake-up time at every corner that was run. The bound of 20 % on the wake-up time is counted against the larger of the transistor time and 0.5 us, so that a wake-up time near zero cannot blow the error up. It separates this view from the earlier ones of doc/notes/model-wake.md and from a model without the wait (section 6, 71.6 % at tt).

The row model_chop_ripple_error compares the model ripple with the transistors' ripple in the same run, in percent of the larger of the transistor ripple and 0.05 mV (a quarter of the 0.2 mV peak-to-peak ripple that the chop mode is designed for), at most 25 %. The bound is kept as written. Because chop_ripple_share is taken from the same chop run, the row measures what the model loses between its entries and its bus (settling of the network between the levels, the interpolation of offset(code) in vin, and the sign of the phase), not a prediction. chop_share comes out negative at every corner that was run because the phase with chop_clk low carries the offset reversed (doc/notes/model-chop.md), and chop_residual then holds the plain offset twice over as well as the residual of the chopper. The model's mean offset in chop mode, model_chop_residual_mv, differs from the transistors' transistor_chop_offset_mv by the difference between the plain offset read in the chop deck and offset_reset interpolated to 1.1 V.

The bench was first run on the drawn core, once the core with the chopper switches was drawn on main (`signoff sim signoff/arbquad.toml model --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_low -j 2 --out /tmp/m2/all`, commit 61014c9, 2026-12-25 from 13:41 UTC). On the extracted core a corner takes about five times as long as on the schematic. The drive deck alone took 3 min 38 s per input at tt, and tt was stopped by the bench's 20-minute limit during its comparator threshold runs. slow_cold completed in 15 min 43 s, of which the chop deck took 58 s. It met every model row, with wake_error_pct 7.7 % (model 2.605 us, transistors 2.823 us) and chop_ripple_error_pct 1.3 %. Its transistor ripple, however, was 8.39 mV, against 0.268 mV at tt on the schematic. Between the edges the two phase levels lie 0.08 mV apart, as on the schematic, but each edge of chop_clk leaves a spike on the bus that spans the 8.39 mV, and a larger kick on vin through its 1 kohm source (vout - vin from -11.3 mV to 22.0 mV). chop_ripple_share (10.7) folds those spikes into the two levels, so the model then steps by 8.5 mV where the transistors step by 0.08 mV. The run was stopped after slow_cold to make the schematic run above within the time available, and slow_hot, fast_hot and fast_hot_low were not completed on the extracted core.

The logic bench (`signoff sim signoff/arbquad.toml logic --corner tt --out /tmp/wtm/logic-tt -j 1`, commit 1606618, on 2026-12-25 from 07:27:34 UTC for 68.5 s) simulated the blocks at tt and ran tests/logic/tb_arbquad_model.sv around the model: 237 trims from reset, from trim_start edges, restarted in the first wait, restarted and reset in the middle of a search, and 24 with a random cmp, 17967 checks, failures = 0, and reset_unknowns = 0 from the reset test. A reference of the sequence in the testbench predicts code, trim_en, park and trim_done at every clock edge from trim_start and cmp as sampled at each rising edge, and the outputs are compared with it a nanosecond after every clock edge. In the random-cmp trims the comparator input of the logic is forced to a new level at every falling edge, so that the code shows which edge each decision samples. Three sequence slips are kept as patches in tests/logic/slips/ and tests/test_logic_slips.py applies each to a copy and runs the testbench on tests/cases/model_params.txt, where each must fail it. The table gives the failed checks of each, against 0 of 17973 for the unpatched logic on that case.

| Patch | Slip | Failed checks |
|---|---|---|
| wait_code.patch | code 10000 during the wait instead of 00000 | 1824 |
| restart_keeps_code.patch | a restart keeps the old code during its wait | 492 |
| cmp_one_flop.patch | cmp through one flop instead of two | 943 |
| tests/faults/trim_decision_sense.patch | the decision of every bit inverted | 11296 |

### 5.1 Power-down and chop mode

The model bench compares the model's wake-up with the transistors' wake-up run of the same bench, both read by the same rule: the time from the rise of ena until the bus stays within 1 mV of its value at the end of the run, the rise above that value, and the lowest bus level after ena rises. The model wakes from the bus level that the transistors reach in power-down (1.0 V, set by the keeper), passed to its testbench. The chop-mode figures are at 1.1 V and code 10000 without mismatch, with chop_clk at 100 kHz, over six chopper periods after four periods of settling.

The runs below were made on 2026-12-25 at commit 29db039 with the amplifier core as its schematic, because the drawn core of this branch does not hold the power-down devices: `signoff sim signoff/arbquad.toml model --corner tt,slow_cold,slow_hot --schematic -j 1` and `--corner fast_hot,fast_hot_low`, both from 12:08 UTC. One corner took 2 min 46 s to 3 min 21 s, of which the wake-up deck takes about 13 s and the power-down and chop runs of the model testbench less than 1 s. On the schematic the same runs met every earlier model row, with unity-gain frequency errors of 0.34 % to 1.37 %, gain errors of 0.054 dB at most, margin errors of 0.99 deg at most and slew errors of 10.5 % at most (rising, slow_cold). slow_cold first failed in the hold-gate fit on the schematic, whose hold gate shows no overlap share within the fit band (the ratio falls as a single pole to 100 MHz); the fit now starts the zero four decades above the pole when its linear estimate finds none.

| Figure | Row | Limit | tt | slow_cold | slow_hot | fast_hot | fast_hot_low |
|---|---|---|---|---|---|---|---|
| model_wake_us | | | 1.529 | 2.018 | 2.257 | 1.411 | 1.926 |
| transistor_wake_us | | | 1.453 | 1.784 | 2.153 | 1.384 | 1.868 |
| wake_error_pct | model_wake_error | at most 20 % | 5.3 | 13.1 | 4.8 | 1.9 | 3.1 |
| model_wake_low_v | | | 0 | 0 | 0 | 0 | 0 |
| transistor_wake_low_v | | | 0.0039 | 0.0053 | 0.0047 | 0.0043 | 0.0043 |
| model_wake_overshoot_mv | | | 0 | 0.001 | 0 | 0 | 0 |
| transistor_wake_overshoot_mv | | | 0.006 | 0.000 | 0.837 | 0.474 | 0.978 |
| model_run_idd_ua | | | 471.5 | 337.8 | 479.3 | 696.8 | 667.7 |
| model_sleep_idd_na | | | 2.61 | 1.90 | 37.9 | 1377 | 712 |
| model_chop_ripple_mv | model_chop_ripple_error | at most 25 % | 0.802 | 0.844 | 0.743 | 0.642 | 0.572 |
| model_chop_residual_mv | | | 0 | 0 | 0 | 0 | 0 |

The wake-up parameters of the same runs are given below.

| Corner | t_wake (us) | v_n1_wake (V) | t_kick (us) | tail_wake_share |
|---|---|---|---|---|
| tt | 0.350 | 1.728 | 0.218 | 0.963 |
| slow_cold | 0.469 | 1.550 | 0.199 | 1.201 |
| slow_hot | 0.534 | 1.570 | 0.421 | 0.576 |
| fast_hot | 0.299 | 1.911 | 0.278 | 0.697 |
| fast_hot_low | 0.445 | 1.565 | 0.389 | 0.464 |

A tail share above one, as at slow_cold where the tail current overshoots its final value at the end of the kick, is taken as one. The bound of 20 % on the wake-up time is counted against the larger of the transistor time and 0.5 us, so that a wake-up time near zero cannot blow the error up. It separates the models of doc/notes/model-wake.md that left out the kick (50 % at tt) or marked the bias start too late (266 % at fast_hot_low) from this one, whose worst corner is slow_cold at 13 %.

With chop_share, chop_residual and chop_ripple_share at 1, 0 and 1 the ripple is twice the offset at the reset code, and the residual is zero. The row model_chop_ripple_error compares the model ripple with the transistors' ripple in the same run, in percent of the larger of the transistor ripple and 0.05 mV (a quarter of the 0.2 mV peak-to-peak ripple that the chop mode is designed for), at most 25 %. The chopped input stage is not in this circuit yet, so the bench prints no chop_ripple_error_pct and the row has no figure at any corner. The comparison is made once the chopper's transistor ripple bench and its parameters are merged, by giving compare() the transistor ripple and the model its three chop entries from the same run.

The logic bench (`signoff sim signoff/arbquad.toml logic --corner tt --schematic --out /tmp/nzrun/final-logic -j 1`, commit 29db039, 2026-12-25 from 12:15 UTC for 3 min 16 s) ran the testbench below, extended with power-down sequences of the trim logic and with the two modes of the model: 284 trims, 25877 checks, failures = 0, reset_unknowns = 0, power_down_cuts = 62 and power_down_requests = 76. After the power-down sequences of the logic the testbench trims twice and runs chop mode, with chop_clk made from the trim clock divided by two in the testbench until the trim logic gives it, and checks the bus at the end of every half period against vin + bus_offset(code) within 10 uV and its return to the plain level. It then trims once more, drops ena, and checks that the supply current is i_sleep, that the bus holds and then takes the level that another driver sets, and that trim_en is low and cmp high. After ena rises the bus and the supply current must not move before t_wake, and the bus must return within 10 uV of its trimmed level. Last, a wake-up interrupted by a second fall of ena must not wake the buffer. The reference sequence follows ena, so the trace is checked throughout. With the sign of the chop phase reversed in the model, the testbench before the power-down sequences failed 16 checks on tests/cases/model_params.txt.

## 6. Wrong models

The tests of tests/test_model.py run the model on the parameters of the tt run (tests/cases/model_params_tt.txt) with one entry changed at both inputs, and compare it with the transistor figures of the same run (tests/cases/model_transistors_tt.txt) against the model rows of signoff/arbquad.toml. Each wrong model must miss a row. The table gives the figures of those cases, printed on 2026-12-25 by the functions that the tests call; the unchanged model is in the first line.

| Model | UGF error (%) | Gain error (dB) | Margin error (deg) | Slew rise error (%) | Slew fall error (%) | Rows missed |
|---|---|---|---|---|---|---|
| as measured | 0.74 | 0.01 | 0.56 | 4.0 | 9.1 | none |
| gm_s2 = 0, four-stage path removed | 3.40 | 17.65 | 1.21 | 6.6 | 6.4 | model_gain_error |
| c_bus = 1 fF | 4.95 | 0.01 | 11.76 | 16.4 | 3.5 | model_pm_error, model_slew_rise_error |
| c_miller 12 % high | 11.37 | 0.01 | 3.78 | 16.7 | 5.0 | model_pm_error, model_slew_rise_error |
| gm_n2h negated, positive feedback at DC | | | | | | the bench stops: loop phase -180 deg at 10 mHz |

Two cases change the power-down and chop entries, which in the tt case come from the schematic run of section 5.1 (tests/cases/model_params_tt.txt gives the command). A model without the wait, whose drivers return when the bias starts (t_wake = 0.35 us, the time that the tail current took to reach a quarter of its final value at tt before the wait was added), wakes in 0.651 us against 2.295 us for the transistors, an error of 71.6 %, and misses model_wake_error. With chop_ripple_share halved the model ripple is 0.134 mV against 0.268 mV, an error of 50.1 %, and the model misses model_chop_ripple_error. The unchanged case wakes in 2.201 us (4.1 %) with a ripple of 0.268 mV (0.27 %). The other figures of both cases are those of the unchanged model.

With gm_s2 = 0 the model gain is 103.6 dB against 121.2 dB on the transistors, and the unity-gain frequency row alone would pass it. The c_miller case is caught with little room, 0.8 deg beyond the margin row and 1.7 % beyond the slew row.

## 7. Limits of the model

The parameters are fitted at two inputs and interpolated between them. The comparator delay is the one measured at about two steps of overdrive and is used for every decision, whereas a smaller overdrive is slower in the transistors. The bus disturbance on entering and leaving trim mode (trim bench, up to 14.9 mV) is not modelled. Leakage of the held bus in trim mode is not modelled either, nor is the faster rising slew of the transistors. The model has no mismatch of its own beyond the input offset, the DAC units, the comparator threshold and the decision noise that a testbench sets.

The wake-up is a wait taken from one transistor run at each corner, the time until bias_wait falls, followed by the return of the drivers as at a trim exit. It is not a model of the bias start or of the wait's ramp, and the undershoot of under 1 mV and the overshoot of up to 2.5 mV that the transistors show around the return are not in it.

In chop mode the bus steps between two levels at each edge of chop_clk and follows each step through the network of section 2.3. The transistors' spikes at the edges are not modelled as such. Their share of the peak-to-peak ripple is folded into chop_ripple_share, so the model's ripple has the transistors' height but not their shape, and its step between the two levels is larger than the transistors'. The chop entries come from the same run that gives the transistor ripple, so model_chop_ripple_error checks that the model carries them through its network, its phase and its interpolation in vin to the bus, not that it predicts the ripple of another circuit. The entries are measured at one input (1.1 V) and at the corner's own temperature, and written at both inputs.
