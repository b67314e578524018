# Power-down in the trim logic

## 1. Rule

The trim logic stays powered while the buffer is powered down, and it keeps its code. ena enters rtl/arbquad_trim.sv through a two-flop synchroniser, like cmp, whose flops reset low. The logic takes the power-down state on the third rising clock edge after ena falls, the first edge on which the synchronised ena is low. trim_en and park fall on that edge, so the drivers of the core may go off, although the analog blocks have already turned them off from ena itself.

The table below gives what the logic does in each case.

| Case | code | trim_en, park | trim_done | After ena rises |
|---|---|---|---|---|
| Power-down with no search running | held | low | held | nothing runs |
| Power-down during a search (wait, trials or the settling cycle) | 10000 | low | low | the search runs again from its start |
| trim_start rises while ena is low | held | low | held until the search starts | the search runs |

A search cut by power-down is therefore kept pending, as is a start that comes during power-down, and only one search runs after wake-up however many starts arrived. The reset code is left by a cut search because the search had already cleared the code it started from. trim_done stays low until the search that runs after wake-up ends. A reset clears a pending search. A trim_start that is simply held high through a power-down starts nothing.

## 2. Timing after wake-up

The bias restarts at wake-up, so the first search after a wake-up waits the six cycles of the first search after reset (START_WAIT_RESET), whether it was pending or requested later. The wake-up bench puts the bus within 1 mV of its final value 2.2 us to 3.6 us after ena rises over the five corners, of which 1.8 us to 3.0 us is the wait of the analog blocks for their bias (doc/notes/wake-dip.md), so the 30 us wait leaves a margin of more than eight.

With a search pending, trim_en rises and the code goes to 00000 on the third rising edge after ena rises, and trim_done rises on the 30th. The table below gives the edges, counted from the first rising clock edge after ena rises, at 200 kHz.

| Step | Edges | Time |
|---|---|---|
| ena synchroniser, then the start of the wait | 3 | 15 us |
| Wait for the bias | 6 | 30 us |
| Five trials of four cycles | 20 | 100 us |
| Settling cycle, trim_done rises | 1 | 5 us |
| Wake-up with a search pending | 30 | 150 us |

A pending search was run once on transistors, outside CI, at tt on the schematic with the trim logic in d_cosim (the deck of benches/wake_trim.py with trim_start lowered at 195 us and raised at 210 us, inside a power-down from 200 us to 230 us, 2026-12-25, 51 s of CPU). The first rising clock edge after ena rose was at 231 us, trim_en rose at 241 us, on the third edge, and trim_done at 376 us, on the 30th. The search ended on code 16, the code of the trim from reset, and the offset at 1.1 V was 0.400 mV after it against 0.401 mV before the power-down.

The drivers run for the first two edges after wake-up and are off from the third until trim_en falls, like a trim from reset, so a wake-up with a search pending does not meet the wake-up settling row. That row is judged with no search pending.

## 3. Verification

tests/logic/tb_arbquad_trim.sv and tests/logic/tb_arbquad_model.sv cut a search by power-down at each edge from the one after the start to the one on which trim_done would rise, raise trim_start during power-down after each, and check the code every cycle against a reference trace (the model testbench) or the edge counts of the table above. tests/logic/tb_arbquad_trim_reset.sv drives ena at random with the other inputs, unknown during reset, and prints how often ena fell during a search and trim_start rose with ena low. benches/logic.py fails if either count is zero. Four slips of the power-down rule (a one-flop synchroniser on ena, the cut search keeping its partial code, no pending search at all, and the short wait after wake-up) each failed both testbenches when planted in a copy on 2026-12-25. Two slips are kept in tests/logic/slips/ and must fail the model testbench in tests/test_logic_slips.py: ena_one_flop.patch and sleep_drops_search.patch, in which a cut search is not kept pending.

`vvp` of tests/logic/tb_arbquad_trim.sv gave 2147 checks passed and none failed, and the model testbench on tests/cases/model_params.txt gave 25480 checks with no failure (Icarus Verilog 13.0, 2026-12-25). The reset test met 62 cuts and 76 starts in power-down with no unknown output. `signoff sim signoff/arbquad.toml logic --corner tt --schematic -j 1` (2026-12-25, 11:42 UTC, 1 min 18 s of CPU) gave failures = 0 of 25474 checks around the model with the parameters of that run, and reset_unknowns = 0.

The flow adds three flops (the ena synchroniser and the pending flag). `make flow` (2026-12-25, 11:43 UTC to 11:45 UTC) gave a setup slack of 3997.87 ns at the slow corner, a hold slack of 0.084 ns at the fast corner (0.112 ns before), and 0 route violations.
