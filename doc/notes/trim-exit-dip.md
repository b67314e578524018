# Bus dip at the end of trim

When trim_en falls the bus drivers return while the gain nodes still sit at the levels of the last comparator decision, and the bus moves before the loop takes it back. The exit row allows 20 mV.

Attempts, each on the trim bench with six mismatch samples:

1. Fast enables and 0.15 um driver switches: 91 mV to 123 mV at tt, up to 697 mV at fast_hot. At 125 C the leakage of the 0.15 um headers had moved the undriven bus from 1.10 V to 1.77 V during the search, so most of that figure was the return from the drift.
2. Weak enable drivers that return the footers over about 1 us and the headers after them: 75 mV at tt on the nominal sample, but 895 mV at slow_cold once the switches were lengthened, because the sinks returned well before the sources.
3. Both enables ramped together from trim_en: 56 mV to 143 mV over tt, slow_cold and fast_hot.
4. Fast enables with 0.5 um driver switches, which hold the bus within 5 mV through the search at fast_hot: 65 mV to 130 mV over tt, slow_cold and fast_hot.
5. A switch between n1 and the XMf1 gate that opens in trim mode, so XMf1 returns at its working gate voltage: 28 mV to 94 mV over every corner.

The fifth is kept. What remains comes from n2 and n3 sitting at a rail when S4 and the n2 branch return, so the next step is a return state in the trim logic that brings back the fast path before S4 and the n2 branch. The row stays on the pending list.
