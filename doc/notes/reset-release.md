# Reset release of the trim logic

rst_n cleared every flop of rtl/arbquad_trim.sv directly, so its release reached the search flops at any point of the clock cycle, while flow/arbquad_trim.sdc gives rst_n an input budget against clk as if it were synchronous. A release near a rising edge could leave part of the sequencer in reset for one more cycle than the rest.

Fix: rst_n now clears a two-flop reset synchroniser, whose output is the asynchronous reset of every other flop. Reset is still asserted at once, and it is released on the second rising edge of clk after rst_n rises, so a trim from reset release takes 27 rising edges (135 us at 200 kHz) instead of 25. trim_en is high for 22 cycles as before. The SDC budget on rst_n now covers the recovery and removal of the two synchroniser flops, and the path from the synchroniser to the other flops is timed from clk.

`make flow FLOW_WORK=/tmp/wtm/flow` (2026-12-25, 68.6 s) gave setup slack 3997.89 ns at the slow corner, hold slack 0.114 ns at the fast corner and 0 route violations; its report lists recovery checks on both synchroniser flops from rst_n and from the synchroniser output. `make logic-test` passed (1654 checks of tests/logic/tb_arbquad_trim.sv, reset_unknowns = 0, both d_cosim cases), and `signoff sim signoff/arbquad.toml trim --corner tt --out /tmp/wtm/trim-tt -j 1` (2026-12-25, 06:50:55 UTC to 06:54:29 UTC) gave offset_after_mv from 0.042 mV to 0.566 mV over the six samples and trim_us = 110.
